# Floorplan, rings and routing of the OTA cell

namespace eval ota {
    variable term   ;# device -> {D net G net S net}
    array set term {}
    variable ports {}
}

# Read the connections of every MOS from the hand netlist.
proc ota::read_netlist {path} {
    variable term
    variable ports
    set f [open $path]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\.subckt\s+dipsit_ota\s+(.*)$} $line -> p]} {set ports $p}
        if {[regexp -nocase {^(xm\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> n d g s b m]} {
            set term($n) [list D $d G $g S $s]
        }
    }
}

# A device of the sizes file as `split` equal cells in parallel; returns their names.
proc ota::mos {sizes name {split 1}} {
    set d [dict get $sizes $name]
    set nf [dict get $d nf]
    if {$nf % $split != 0} {error "ota::mos: $name has nf $nf, not a multiple of $split"}
    set w [expr {double([dict get $d w]) / $split}]
    set cells {}
    for {set k 0} {$k < $split} {incr k} {
        set c [expr {$split == 1 ? $name : "${name}_$k"}]
        dev::mos $c [dict get $d model] $w [dict get $d l] [expr {$nf / $split}]
        lappend cells $c
    }
    return $cells
}

# A dummy with the finger width and length of device `name`; net is vss or vdd.
proc ota::dummy {sizes name cell} {
    set d [dict get $sizes $name]
    dum::mos $cell [dict get $d model] [expr {double([dict get $d w]) / [dict get $d nf]}] [dict get $d l]
    return $cell
}

# Place a row of cells from (x, y), bottoms aligned; returns its bbox.
proc ota::row {cells x y gap dummynet} {
    variable term
    set xc $x
    set h 0
    foreach c $cells {
        set off [dev::place $c $xc $y]
        if {[string match dum* $c]} {
            dev::pins $c $off [list T $dummynet]
        } else {
            regsub {_[0-9]+$} $c {} dname
            dev::pins $c $off $term($dname)
        }
        set xc [expr {$xc + [dev::width $c] + $gap}]
        set h [expr {max($h, [dev::height $c])}]
    }
    return [list $x $y [expr {$xc - $gap}] [expr {$y + $h}]]
}

proc ota::build {sizes netlist} {
    variable ports
    read_netlist $netlist
    set gap 1.5
    set rgap 2.5
    set clr 1.0
    set ring 0.5
    set reg 2.5
    cellname create dipsit_ota_h
    load dipsit_ota_h
    # divider
    lassign [div::build $sizes 0.0 0.0] dx0 dy0 dx1 dy1
    # NMOS region
    set ny0 [expr {$dy1 + $reg}]
    set in0 [expr {$ny0 + $ring + $clr}]
    set nx0 0.0
    lassign [cc::pair $sizes [expr {$nx0 + $ring + $clr}] $in0] px0 py0 px1 py1
    set rows [list]
    set sink [concat [ota::dummy $sizes xmn1 dum_n1] [mos $sizes xmn1] [mos $sizes xmn2] dum_n1 \
                  [ota::dummy $sizes xmn3 dum_n3] [mos $sizes xmn3] [mos $sizes xmn4] dum_n3]
    set cmfb [concat [mos $sizes xmct] [ota::dummy $sizes xmca dum_ca] [mos $sizes xmca] \
                  [mos $sizes xmcb] dum_ca [mos $sizes xmcnd] \
                  [mos $sizes xmcne] [mos $sizes xmnr] [mos $sizes xmcn]]
    set bias [concat [mos $sizes xmb0] [mos $sizes xmb1] [mos $sizes xmb3] [mos $sizes xmncb] \
                  [mos $sizes xm0 2]]
    set rx [expr {$px1 + $gap}]
    set yr $in0
    set nx1 $px1
    set ntop $py1
    foreach r [list $bias $cmfb $sink] {
        lassign [row $r $rx $yr $gap vss] a0 b0 a1 b1
        set yr [expr {$b1 + $rgap}]
        set nx1 [expr {max($nx1, $a1)}]
        set ntop [expr {max($ntop, $b1)}]
    }
    set nx1 [expr {$nx1 + $clr + $ring}]
    set ny1 [expr {$ntop + $clr + $ring}]
    # PMOS region
    set py0r [expr {$ny1 + $reg + 0.5}]
    set ip0 [expr {$py0r + $ring + $clr}]
    set pa [concat [ota::dummy $sizes xmp3 dum_p3] [mos $sizes xmp3] [mos $sizes xmp4] dum_p3 [mos $sizes xmpr] [mos $sizes xmpb] \
                [mos $sizes xmpb2] [mos $sizes xmpcb] [ota::dummy $sizes xmcpa dum_cpa] [mos $sizes xmcpa] [mos $sizes xmcpb] dum_cpa \
                [mos $sizes xmcpc] [mos $sizes xmcpd]]
    lassign [mos $sizes xmp1 2] p1a p1b
    lassign [mos $sizes xmp2 2] p2a p2b
    set pb [list [ota::dummy $sizes xmp1 dum_p1] $p1a $p2a $p2b $p1b dum_p1]
    lassign [row $pa [expr {$ring + $clr}] $ip0 $gap vdd] a0 b0 a1 b1
    lassign [row $pb [expr {$ring + $clr}] [expr {$b1 + $rgap}] $gap vdd] c0 c1 c2 c3
    set px1r [expr {max($a1, $c2) + $clr + $ring}]
    set py1r [expr {$c3 + $clr + $ring}]
    # one width for both regions
    set xr [expr {max($nx1, $px1r, $dx1)}]
    gr::ring nmos p vss 0.0 $ny0 $xr $ny1
    gr::ring pmos n vdd 0.0 $py0r $xr $py1r
    lay::rect nwell -0.4 [expr {$py0r - 0.4}] [expr {$xr + 0.4}] [expr {$py1r + 0.4}]
    # route and label
    lay::route [expr {$dy1 + 0.5}] $py1r {ncas}
    set i 1
    foreach p $ports {
        lay::port $p $i
        incr i
    }
    # flatten
    select clear
    flatten dipsit_ota
    load dipsit_ota
    return [list -0.4 0.0 [expr {$xr + 0.4}] [expr {$py1r + 0.4}]]
}
