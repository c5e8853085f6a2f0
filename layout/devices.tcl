# Single devices from the kit generators, with their straps and pins

namespace eval dev {
    variable cells
    array set cells {}   ;# cell -> {bbox {x0 y0 x1 y1} pins {S r D r G r}}
}

# Run a kit generator: it reads the box in internal units.
proc dev::gen_draw {gen p} {
    set u [units]
    units internal
    set r [catch {${gen}_draw $p} err]
    units {*}$u
    if {$r} {error "$gen: $err"}
}

# Bounding box (um) of one layer, or of the whole cell with layer "".
proc dev::bbox {{layer ""}} {
    if {$layer eq ""} {
        select top cell
        set b [box values]
        select clear
        return $b
    }
    box values -10000um -10000um 10000um 10000um
    select area $layer
    set b [select bbox]
    select clear
    return $b
}

# A MOS device cell of model nfet_01v8_lvt or pfet_01v8_lvt; returns its name.
proc dev::mos {cell model w l nf} {
    variable cells
    set wf [expr {double($w) / $nf}]
    set gen sky130::sky130_fd_pr__${model}
    set p [dict merge [${gen}_defaults] [dict create w $wf l $l nf $nf guard 0 \
            topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 full_metal 1]]
    cellname create $cell
    pushstack $cell
    gen_draw $gen $p
    if {[string match n* $model]} {set dl ndiff} else {set dl pdiff}
    lassign [bbox $dl] dx0 dy0 dx1 dy1
    lassign [bbox metal1] mx0 my0 mx1 my1
    # stripe pitch of the kit generator
    set pitch [expr {$l + 0.29}]
    # stripe centres
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$dx0 + 0.145 + $k * $pitch}]
    }
    # gate bar: from the gate pads' bottom (top met1 minus 0.23 um) up 0.40 um
    set gy0 [expr {$my1 - 0.23}]
    set gy1 [expr {$gy0 + 0.40}]
    set gx0 [expr {[lindex $xs 0] + 0.145 + 0.02}]
    set gx1 [expr {[lindex $xs end] - 0.145 - 0.02}]
    lay::rect m1 $gx0 $gy0 $gx1 $gy1
    lay::rect m2 $gx0 $gy0 $gx1 $gy1
    for {set k 0} {$k < $nf} {incr k} {
        set cx [expr {([lindex $xs $k] + [lindex $xs [expr {$k+1}]]) / 2.0}]
        lay::via1 $cx [expr {($gy0 + $gy1) / 2.0}]
    }
    set gc {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gc [expr {([lindex $xs $k] + [lindex $xs [expr {$k+1}]]) / 2.0}]
    }
    set pins [dict create G [list $gx0 $gy0 $gx1 $gy1 $gc]]
    if {$nf == 1 && $wf < 1.1} {
        # narrow single finger: pads on the stripes at mid height
        set yc [expr {($dy0 + $dy1) / 2.0}]
        foreach t {S D} x $xs {
            lay::via1 $x $yc
            lay::rect m2 [expr {$x-0.2}] [expr {$yc-0.2}] [expr {$x+0.2}] [expr {$yc+0.2}]
            dict set pins $t [list [expr {$x-0.2}] [expr {$yc-0.2}] [expr {$x+0.2}] [expr {$yc+0.2}] [list $x]]
        }
    } else {
        # straps across the whole device: S along the top, D along the bottom
        set ys [expr {$dy1 - 0.25}]
        set yd [expr {$dy0 + 0.25}]
        set xa [expr {[lindex $xs 0] - 0.2}]
        set xb [expr {[lindex $xs end] + 0.2}]
        foreach t {S D} yc [list $ys $yd] first {0 1} {
            set px {}
            for {set k $first} {$k <= $nf} {incr k 2} {
                lay::via1 [lindex $xs $k] $yc
                lappend px [lindex $xs $k]
            }
            lay::rect m2 $xa [expr {$yc-0.2}] $xb [expr {$yc+0.2}]
            dict set pins $t [list $xa [expr {$yc-0.2}] $xb [expr {$yc+0.2}] $px]
        }
    }
    set bb [bbox]
    popstack
    set cells($cell) [dict create bbox $bb pins $pins]
    return $cell
}

# Run a kit generator into a new cell; returns a dict: bbox (whole cell, um) and the
# bbox of each layer named in layers. Used for single devices other than MOS.
proc dev::generate {cell model params layers} {
    set gen sky130::sky130_fd_pr__${model}
    set p [dict merge [${gen}_defaults] $params]
    cellname create $cell
    pushstack $cell
    gen_draw $gen $p
    set r [dict create bbox [bbox]]
    foreach layer $layers {dict set r $layer [bbox $layer]}
    popstack
    return $r
}

# One divider segment: the kit's xhigh_po generator, one body of length l (um), no guard.
# Returns the cell name; dev::cells keeps its bbox, the met1 of its two heads and the
# body's poly resistor (xpolyres).
proc dev::res {cell model w l} {
    variable cells
    set r [generate $cell $model [dict create w $w l $l nx 1 m 1 guard 0] {metal1 xpolyres}]
    set cells($cell) [dict create bbox [dict get $r bbox] m1 [dict get $r metal1] \
            body [dict get $r xpolyres]]
    return $cell
}

# One MIM capacitor: the kit's cap_mim_m3_1 generator, w x l (um). dev::cells keeps its
# bbox, the capacitor, the top-plate contact and the met4 of its bottom-plate strip.
proc dev::mim {cell model w l} {
    variable cells
    set r [generate $cell $model [dict create w $w l $l nx 1 ny 1 guard 0] \
            {mimcap mimcapcontact metal4}]
    set cells($cell) [dict create bbox [dict get $r bbox] cap [dict get $r mimcap] \
            top [dict get $r mimcapcontact] m4 [dict get $r metal4]]
    return $cell
}

# Place a cell with its bbox lower-left at (x, y) um, orientation 0 or 90.
# Returns the offset {dx dy} that maps cell coordinates (orientation 0) to the top cell.
proc dev::place {cell x y {orient 0}} {
    variable cells
    box values [lay::um $x] [lay::um $y] [lay::um $x] [lay::um $y]
    getcell $cell $orient
    lassign [dict get $cells($cell) bbox] bx0 by0 bx1 by1
    return [list [expr {$x - $bx0}] [expr {$y - $by0}]]
}

proc dev::width {cell} {
    variable cells
    lassign [dict get $cells($cell) bbox] bx0 by0 bx1 by1
    return [expr {$bx1 - $bx0}]
}
proc dev::height {cell} {
    variable cells
    lassign [dict get $cells($cell) bbox] bx0 by0 bx1 by1
    return [expr {$by1 - $by0}]
}

# Register the pins of a placed MOS cell: terms is {S net D net G net}.
proc dev::pins {cell off terms} {
    variable cells
    lassign $off dx dy
    set pins [dict get $cells($cell) pins]
    foreach {t net} $terms {
        lassign [dict get $pins $t] x0 y0 x1 y1 px
        set q {}
        foreach v $px {lappend q [expr {$v + $dx}]}
        lay::pin $net [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}] $q
    }
}
