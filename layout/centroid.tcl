# Common-centroid input pair xm1/xm2 in its own ring GR_pair

namespace eval cc {}

proc cc::pair {sizes x y} {
    set units 4
    set a [dict get $sizes xm1]
    set b [dict get $sizes xm2]
    set wa [expr {double([dict get $a w]) / $units}]
    set wb [expr {double([dict get $b w]) / $units}]
    dev::mos u_xm1 [dict get $a model] $wa [dict get $a l] 1
    dev::mos u_xm2 [dict get $b model] $wb [dict get $b l] 1
    dum::mos pair_dum [dict get $a model] $wa [dict get $a l]
    set gap 1.2
    set chan 3.0
    set clr 1.0
    set ring 0.5
    set x0 [expr {$x + $ring + $clr}]
    set y0 [expr {$y + $ring + $clr}]
    set h [expr {max([dev::height u_xm1], [dev::height u_xm2], [dev::height pair_dum])}]
    set term(u_xm1) {D fn G inp}
    set term(u_xm2) {D fp G inn}
    set rows [list {pair_dum u_xm1 u_xm2 u_xm2 u_xm1 pair_dum} \
                   {pair_dum u_xm2 u_xm1 u_xm1 u_xm2 pair_dum}]
    set xmax $x0
    for {set r 0} {$r < 2} {incr r} {
        set yr [expr {$y0 + $r * ($h + $chan)}]
        set xc $x0
        set sx {}
        foreach c [lindex $rows $r] {
            set off [dev::place $c $xc $yr]
            if {$c eq "pair_dum"} {
                dev::pins $c $off {T vss}
            } else {
                dev::pins $c $off $term($c)
                lassign [dict get [dict get $dev::cells($c) pins] S] s0 s1 s2 s3
                lassign $off dx dy
                lappend sx [list [expr {$s0+$dx}] [expr {$s1+$dy}] [expr {$s2+$dx}] [expr {$s3+$dy}]]
            }
            set xc [expr {$xc + [dev::width $c] + $gap}]
        }
        set xmax [expr {max($xmax, $xc - $gap)}]
        # one source strap per row
        lassign [lindex $sx 0] s0 s1
        lassign [lindex $sx end] e0 e1 e2 e3
        lay::rect m2 $s0 $s1 $e2 $e3
        lay::pin tail $s0 $s1 $e2 $e3
    }
    set ytop [expr {$y0 + 2 * $h + $chan}]
    set ymid [expr {$y0 + $h + $chan / 2.0}]
    foreach net {tail fn fp inp inn} {lay::hint $net $ymid}
    set rx1 [expr {$xmax + $clr + $ring}]
    set ry1 [expr {$ytop + $clr + $ring}]
    gr::ring pair p vss $x $y $rx1 $ry1
    return [list $x $y $rx1 $ry1]
}
