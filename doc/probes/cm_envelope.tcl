# Probe of the CMFB line's step error: the envelope of the modes against the response

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require dipsit

# worst |error| of the outputs' CM step from T to 4 T, sampled every T/100, by the same
# modes as dipsit::overhead::cm_step
proc response {wc p2 tz tp t} {
    set c3 [expr {$wc * $wc * $tp / $p2}]
    set c2 [expr {$wc * (1.0 / $p2 + $tp)}]
    set c1 [expr {1 + $wc * $tz}]
    set parts {}
    foreach x [dipsit::overhead::roots $c3 $c2 $c1 1.0] {
        lassign $x re im
        set numerator [list [expr {1 + $wc * $tp * $re}] [expr {$wc * $tp * $im}]]
        set slope [dipsit::ntf::c_add [dipsit::ntf::c_add \
                       [dipsit::ntf::c_scale [dipsit::ntf::c_mul $x $x] [expr {3 * $c3}]] \
                       [dipsit::ntf::c_scale $x [expr {2 * $c2}]]] [list $c1 0.0]]
        lappend parts [dipsit::ntf::c_div $numerator [dipsit::ntf::c_mul $x $slope]] $x
    }
    set worst 0.0
    for {set k 0} {$k <= 300} {incr k} {
        set tau [expr {$t * (1 + $k / 100.0)}]
        set sum 0.0
        foreach {r x} $parts {
            lassign $r rr ri
            lassign $x xr xi
            set arg [expr {$xi * $wc * $tau}]
            set sum [expr {$sum + exp($xr * $wc * $tau) * ($rr * cos($arg) - $ri * sin($arg))}]
        }
        set worst [expr {max($worst, abs($sum))}]
    }
    return $worst
}

# the chosen point's CM loop of run AD: its loads, divider and tap, and the shunt's bound
set loop [dipsit::overhead::cm_loop -loads {2.80e-12 3.65e-12} -r 6.03e6 -tap 27.4e-15 -most 0.1368e-12 -time 475e-9]
dict with loop {}
foreach {load wc} [list largest $crossover_high least $crossover_low] {
    puts [format "%-8s load: envelope %.4f %%, response %.4f %%" $load \
              [expr {100 * [dipsit::overhead::cm_step $wc $pole $tz $tp 475e-9]}] \
              [expr {100 * [response $wc $pole $tz $tp 475e-9]}]]
}
