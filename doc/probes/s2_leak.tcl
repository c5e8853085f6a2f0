# Probe of second-review case S2: the own-m loop with a leaky integrator

proc sndr {eps seed} {
    set N 4096; set warm 96; set k 5
    set c 0.5; set m1 [expr {$c - 2.0}]; set m2 [expr {-1.0 - $m1}]; set a3 1.0
    set p [expr {1.0 - $eps}]
    expr {srand($seed)}
    set v1 0.0; set v2 0.0; set y1 0.0; set y2 0.0; set u1 0.0; set u2 0.0
    set pi [expr {acos(-1)}]
    set ys {}
    for {set n 0} {$n < $N + $warm} {incr n} {
        # dither of 1e-6 rms, so the seeds give different records
        set d [expr {1e-6 * sqrt(-2.0*log(rand())) * cos(2*$pi*rand())}]
        set u [expr {0.5 * sin(2*$pi*$k*($n - $warm)/double($N)) + $d}]
        # integrator pole p = 1 - eps, eps = sum(C)/(Ci A)
        set v [expr {$p*$v1 + $u2 + $m1*$y1 + $m2*$y2 + $a3*($v1 - $v2)}]
        set y [expr {$v >= 0 ? 1.0 : -1.0}]
        if {$n >= $warm} { lappend ys $y }
        set v2 $v1; set v1 $v; set y2 $y1; set y1 $y; set u2 $u1; set u1 $u
    }
    # direct DFT of bins 2..8 with a periodic Hann window
    set P {}
    for {set b 0} {$b <= 8} {incr b} {
        set re 0.0; set im 0.0; set n 0
        foreach y $ys {
            set w [expr {0.5*(1 - cos(2*$pi*$n/double($N)))}]
            set a [expr {2*$pi*$b*$n/double($N)}]
            set re [expr {$re + $y*$w*cos($a)}]
            set im [expr {$im - $y*$w*sin($a)}]
            incr n
        }
        lappend P [expr {$re*$re + $im*$im}]
    }
    set S [expr {[lindex $P 4] + [lindex $P 5] + [lindex $P 6]}]
    set Nz [expr {([lindex $P 2] + [lindex $P 3] + [lindex $P 7] + [lindex $P 8]) * 7.0/4.0}]
    return [expr {10*log10($S/$Nz)}]
}

proc median {l} { set l [lsort -real $l]; return [lindex $l [expr {[llength $l]/2}]] }

# eps for sum(C)/Ci = 1 (B3 alone, a3 = 1) at the OTA gains of interest
foreach {name gain_db} {ideal inf ota_worst 60.03 case 74 limit 55} {
    set eps [expr {$gain_db eq "inf" ? 0.0 : 1.0 / pow(10, $gain_db/20.0)}]
    set r {}
    foreach seed {1 2 3 4 5} { lappend r [sndr $eps $seed] }
    puts [format "sndr_%s_db = %.1f   (A = %s dB, eps = %.2e, median of 5 seeds, range %.1f to %.1f)" \
        $name [median $r] $gain_db $eps [tcl::mathfunc::min {*}$r] [tcl::mathfunc::max {*}$r]]
}
