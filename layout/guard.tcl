# Guard rings GR_<name> round a device region

namespace eval gr {}

# A kind n ring needs the n-well that the builder paints round its region.
proc gr::ring {name kind net x0 y0 x1 y1 {pinx {}}} {
    if {$kind eq "p"} {
        set diff psubstratepdiff
        set cont psubstratepcontact
    } else {
        set diff nsubstratendiff
        set cont nsubstratencontact
    }
    set w 0.50
    set c [expr {$w / 2.0}]
    # centre lines of the four sides
    set xl [expr {$x0 + $c}]
    set xr [expr {$x1 - $c}]
    set yb [expr {$y0 + $c}]
    set yt [expr {$y1 - $c}]
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 [expr {$y0+$w}] \
                               $x0 [expr {$y1-$w}] $x1 $y1 \
                               $x0 $y0 [expr {$x0+$w}] $y1 \
                               [expr {$x1-$w}] $y0 $x1 $y1] {
        lay::rect $diff $a0 $b0 $a1 $b1
    }
    foreach {layer hw} {locali 0.165 metal1 0.165 $cont 0.085 viali 0.085} {
        set layer [subst $layer]
        set e [expr {($layer eq "locali" || $layer eq "metal1") ? 0.0 : 0.08}]
        lay::rect $layer [expr {$xl-$hw}] [expr {$yb-$hw+$e}] [expr {$xl+$hw}] [expr {$yt+$hw-$e}]
        lay::rect $layer [expr {$xr-$hw}] [expr {$yb-$hw+$e}] [expr {$xr+$hw}] [expr {$yt+$hw-$e}]
        lay::rect $layer [expr {$xl-$hw+$e}] [expr {$yb-$hw}] [expr {$xr+$hw-$e}] [expr {$yb+$hw}]
        lay::rect $layer [expr {$xl-$hw+$e}] [expr {$yt-$hw}] [expr {$xr+$hw-$e}] [expr {$yt+$hw}]
    }
    # label on the ring's met1 (left side, middle)
    set ym [expr {($yb + $yt) / 2.0}]
    box values [lay::um [expr {$xl-0.1}]] [lay::um [expr {$ym-0.1}]] [lay::um [expr {$xl+0.1}]] [lay::um [expr {$ym+0.1}]]
    label GR_$name c metal1
    # pins on the top and bottom sides
    if {$pinx eq {}} {set pinx [list [expr {($x0 + $x1) / 2.0}]]}
    foreach xm $pinx {
        foreach y [list $yb $yt] {
            lay::via1 $xm $y
            lay::rect m2 [expr {$xm-0.6}] [expr {$y-0.2}] [expr {$xm+0.6}] [expr {$y+0.2}]
            lay::pin $net [expr {$xm-0.6}] [expr {$y-0.2}] [expr {$xm+0.6}] [expr {$y+0.2}]
        }
    }
}
