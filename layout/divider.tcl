# CMFB divider xr1/xr2 with its MIM shunts xc1/xc2

namespace eval div {}

# A met4 path of the divider: drawn, and kept by the router as an obstacle of its net.
proc div::m4 {net x0 y0 x1 y1} {
    lay::rect m4 $x0 $y0 $x1 $y1
    lay::obstacle m4 $net [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
}

proc div::build {sizes x y} {
    set r1 [dict get $sizes xr1]
    set r2 [dict get $sizes xr2]
    set c1 [dict get $sizes xc1]
    set c2 [dict get $sizes xc2]
    set nseg [dict get $r1 nseg]
    if {[dict get $r2 nseg] != $nseg || [dict get $r2 l] != [dict get $r1 l] \
            || [dict get $r2 w] != [dict get $r1 w]} {
        error "div::build: xr1 and xr2 differ; the divider draws equal halves"
    }
    if {$nseg % 2 != 0} {error "div::build: nseg $nseg is odd; the chains need an even count"}
    set lseg [expr {double([dict get $r1 l]) / $nseg}]
    dev::res rseg [dict get $r1 model] [dict get $r1 w] $lseg
    set cell $dev::cells(rseg)
    lassign [dict get $cell bbox] bx0 by0 bx1 by1
    lassign [dict get $cell m1] mx0 my0 mx1 my1
    # body end (unturned y) from the poly resistor layer
    lassign [dict get $cell body] rx0 ry0 rx1 ry1
    set hb [expr {$ry1 + 0.03}]
    set wc [expr {$bx1 - $bx0}]
    set hc [expr {$by1 - $by0}]
    # segment spacing of the kit generator
    set pitch [expr {$wc + 0.48}]
    set margin 4.0
    set X [expr {$x + $margin}]
    set n2 [expr {2 * $nseg}]
    # head met1, turned: x ranges of the left and right heads, y range within a segment
    set lh0 [expr {$X + (-$my1) - $by0}]
    set lh1 [expr {$X + (-$hb) - $by0}]
    set rh0 [expr {$X + $hb - $by0}]
    set rh1 [expr {$X + $my1 - $by0}]
    set hy0 [expr {$mx0 - $bx0}]
    set hy1 [expr {$mx1 - $bx0}]
    # segments
    for {set k 0} {$k < $n2} {incr k} {
        dev::place rseg $X [expr {$y + $k * $pitch}] 90
    }
    # jumpers
    for {set k 0} {$k < $n2 - 1} {incr k} {
        if {$k == $nseg - 1} {
            set side left
        } else {
            set j [expr {$k < $nseg ? $k : $k - $nseg}]
            set side [expr {$j % 2 == 0 ? "right" : "left"}]
        }
        set ya [expr {$y + $k * $pitch + $hy0}]
        set yb [expr {$y + ($k + 1) * $pitch + $hy1}]
        if {$side eq "left"} {
            lay::rect m1 $lh0 $ya $lh1 $yb
        } else {
            lay::rect m1 $rh0 $ya $rh1 $yb
        }
    }
    # stacks and pins
    set xs [expr {($lh0 + $lh1) / 2.0}]
    set term [dict create outp 0 tap $nseg outn [expr {$n2 - 1}]]
    set ys [dict create]
    foreach net {outp tap outn} {
        set k [dict get $term $net]
        set yc [expr {$y + $k * $pitch + ($hy0 + $hy1) / 2.0}]
        dict set ys $net $yc
        lay::via1 $xs $yc
        lay::via2 $xs $yc
        lay::via3 $xs $yc
        # met3 pad 0.42 um x 0.60 um: met3 minimum area 0.24 um2
        lay::rect m3 [expr {$xs-0.21}] [expr {$yc-0.3}] [expr {$xs+0.21}] [expr {$yc+0.3}]
        lay::obstacle m3 $net [expr {$xs-0.21}] [expr {$yc-0.3}] [expr {$xs+0.21}] [expr {$yc+0.3}]
        lay::rect m2 $x [expr {$yc-0.2}] $xs [expr {$yc+0.2}]
        lay::pin $net $x [expr {$yc-0.2}] [expr {$xs-0.6}] [expr {$yc+0.2}]
    }
    # MIMs
    dev::mim cmim [dict get $c1 model] [dict get $c1 w] [dict get $c1 l]
    if {[dict get $c2 w] != [dict get $c1 w] || [dict get $c2 l] != [dict get $c1 l]} {
        error "div::build: xc1 and xc2 differ; the divider draws equal shunts"
    }
    set mc $dev::cells(cmim)
    lassign [dict get $mc bbox] cx0 cy0 cx1 cy1
    lassign [dict get $mc top] tx0 ty0 tx1 ty1
    lassign [dict get $mc m4] qx0 qy0 qx1 qy1
    set mw [expr {$cx1 - $cx0}]
    set mh [expr {$cy1 - $cy0}]
    set ym [dict get $ys tap]
    set mxl [expr {$lh1 + 4.0}]
    set y1 [expr {$ym - 1.5 - $mh}]
    set y2 [expr {$ym + 1.5}]
    if {$y1 < [dict get $ys outp] + 1.0 || $y2 + $mh > [dict get $ys outn] - 1.0} {
        error "div::build: the MIMs do not fit between the divider's terminal rows"
    }
    set o1 [dev::place cmim $mxl $y1]
    set o2 [dev::place cmim $mxl $y2]
    # router keep-out round each MIM
    foreach o [list $o1 $o2] {
        lassign $o dx dy
        foreach layer {m3 m4} {
            lay::obstacle $layer mim [expr {$cx0+$dx-1.5}] [expr {$cy0+$dy-1.5}] \
                [expr {$cx1+$dx+1.5}] [expr {$cy1+$dy+1.5}]
        }
    }
    # bottom plate strip (met4 at the cell's right edge) and top plate centre
    lassign $o1 dx1 dy1
    lassign $o2 dx2 dy2
    set sx [expr {$qx1 - 0.24 + $dx1}]
    set tcx [expr {($tx0 + $tx1) / 2.0 + $dx1}]
    set h 0.25
    # outp: along the bottom row, up into xc1's strip
    set yo [dict get $ys outp]
    div::m4 outp $xs [expr {$yo-$h}] [expr {$sx+$h}] [expr {$yo+$h}]
    div::m4 outp [expr {$sx-0.24}] [expr {$yo-$h}] [expr {$sx+0.24}] [expr {$qy0+$dy1+0.6}]
    # outn: along the top row, down into xc2's strip
    set yn [dict get $ys outn]
    div::m4 outn $xs [expr {$yn-$h}] [expr {$sx+$h}] [expr {$yn+$h}]
    div::m4 outn [expr {$sx-0.24}] [expr {$qy1+$dy2-0.6}] [expr {$sx+0.24}] [expr {$yn+$h}]
    # tap: along the tap row, down into xc1's and up into xc2's top plate
    div::m4 tap $xs [expr {$ym-$h}] [expr {$tcx+$h}] [expr {$ym+$h}]
    div::m4 tap [expr {$tcx-$h}] [expr {$ty1+$dy1-0.6}] [expr {$tcx+$h}] [expr {$ty0+$dy2+0.6}]
    set xr [expr {$X + $hc}]
    return [list $x $y $xr [expr {$y + $n2 * $pitch - 0.48}]]
}
