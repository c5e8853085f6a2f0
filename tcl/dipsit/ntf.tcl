# The single-op-amp loop of the reference paper: D, NTF, STF, poles and the choice of m

namespace eval dipsit::ntf {
    namespace export derive paper differences roots companion durand_kerner study check own report \
        derive_shared derive_leaky shared_check shared_study shared_report

    # clock and oversampling ratio of the specification
    variable fs 1e6
    variable osr 256

    # Roots come out to about 1e-12, so a pole on the unit circle may read just under 1.
    # Inside means a radius under 1 - inside_margin.
    variable inside_margin 1e-9

    # tolerance on sum(m) = -1
    variable sum_margin 1e-9

    # peak search
    variable peak_points 2049
    variable peak_steps 60

    # in-band Simpson intervals
    variable band_intervals 256

    # root finders
    variable qr_steps 60
    variable dk_steps 500
    variable root_agreement 1e-6

    # bisection steps
    variable pole_steps 100
    variable tolerance_steps 40

    # the paper's m and B3, section II
    variable paper_m {2 {-1 0} 3 {-2 2 -1}}
    variable paper_b3 {2 {0 1 -1} 3 {0 2 -3 1}}
    variable paper_eqs {2 {D 8 NTF 6 STF 7} 3 {D 14 NTF 12 STF 13}}
}

# Complex numbers as {re im}

proc dipsit::ntf::c_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc dipsit::ntf::c_sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc dipsit::ntf::c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc dipsit::ntf::c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc dipsit::ntf::c_abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc dipsit::ntf::c_conj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc dipsit::ntf::c_scale {a x} {
    list [expr {[lindex $a 0] * $x}] [expr {[lindex $a 1] * $x}]
}

proc dipsit::ntf::c_sqrt {a} {
    lassign $a re im
    set r [expr {hypot($re, $im)}]
    set x [expr {sqrt(($r + $re) / 2.0)}]
    set y [expr {sqrt(($r - $re) / 2.0)}]
    list $x [expr {$im < 0 ? -$y : $y}]
}

# sum of c_k z^-k at a complex z
proc dipsit::ntf::evaluate {coefficients z} {
    set w [c_div {1.0 0.0} $z]
    set value {0.0 0.0}
    foreach c [lreverse $coefficients] {
        set value [c_add [c_mul $value $w] [list $c 0.0]]
    }
    return $value
}

# Symbolic loop

proc dipsit::ntf::order {n} {
    if {$n ni {2 3}} {
        error "order '$n': the loop is derived for order 2 or 3"
    }
}

# m1 z^-1 + ... + mn z^-n
proc dipsit::ntf::bit_weights {n} {
    set terms {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend terms [list $i m$i]
    }
    return [dipsit::poly::collect $terms]
}

# loop of eqs. (1) to (3) closed with y = v + q
proc dipsit::ntf::derive {n} {
    order $n
    set step [dipsit::poly::polynomial {1 -1}]
    set b3 [dipsit::poly::sub $step [dipsit::poly::power $step $n]]
    set weights [bit_weights $n]

    # branches on u, y and q
    set branches [dict create \
        u [dipsit::poly::zpow $n b1] \
        y [dipsit::poly::add [dipsit::poly::scale $weights b] [dipsit::poly::scale $b3 a3]] \
        q [dipsit::poly::scale $b3 {a3 -1}]]
    set integrator [dict create y $step q [dipsit::poly::scale $step -1]]

    # y terms left, u and q right
    return [dict create order $n b3 $b3 weights $weights \
        D [dipsit::poly::sub [dict get $integrator y] [dict get $branches y]] \
        NTF [dipsit::poly::sub [dict get $branches q] [dict get $integrator q]] \
        STF [dict get $branches u]]
}

# the paper's equations as printed
proc dipsit::ntf::paper {n} {
    variable paper_b3
    order $n
    set step [dipsit::poly::polynomial {1 -1}]
    set weights [bit_weights $n]
    set b3 [dipsit::poly::polynomial [dict get $paper_b3 $n]]
    return [dict create order $n b3 $b3 weights $weights \
        D [dipsit::poly::scale [dipsit::poly::sub [dipsit::poly::sub $step $weights] $b3] a0] \
        NTF [dipsit::poly::scale [dipsit::poly::power $step $n] a0] \
        STF [dipsit::poly::zpow $n a0]]
}

# coefficients that differ, a0 divided out
proc dipsit::ntf::differences {n} {
    set derived [derive $n]
    set printed [paper $n]
    set result {}
    foreach part {D NTF STF} {
        set d [dict get $derived $part]
        set p [dipsit::poly::substitute [dict get $printed $part] {a0 1}]
        set difference [dipsit::poly::sub $d $p]
        for {set k 0} {$k < [llength $difference]} {incr k} {
            set delta [lindex $difference $k]
            if {![dict size $delta]} {
                continue
            }
            set ones {}
            foreach name {a3 b b1} {
                if {$name in [dipsit::poly::symbols [list $delta]]} {
                    dict set ones $name 1
                }
            }
            set vanishes [expr {![dict size [lindex [dipsit::poly::substitute [list $delta] $ones] 0]]}]
            lappend result [dict create part $part power $k derived [dipsit::poly::coefficient $d $k] \
                paper [dipsit::poly::coefficient $p $k] difference $delta at_one $ones vanishes $vanishes]
        }
    }
    return $result
}

# Roots

proc dipsit::ntf::monic {coefficients} {
    foreach c $coefficients {
        if {![string is double -strict $c]} {
            error "roots: coefficient '$c' is not a number"
        }
    }
    set lead [lindex $coefficients 0]
    if {[llength $coefficients] < 2 || $lead == 0} {
        error "roots: '$coefficients' has no z^0 term or no higher term"
    }
    return [lmap c [lrange $coefficients 1 end] {expr {double($c) / $lead}}]
}

# roots as companion-matrix eigenvalues, complex shifted QR
proc dipsit::ntf::companion {coefficients {limit ""}} {
    variable qr_steps
    if {$limit eq ""} {
        set limit $qr_steps
    }
    set a [monic $coefficients]
    set n [llength $a]
    set eps 2.220446049250313e-16

    # first row -a1 .. -an, ones below the diagonal
    set norm 0.0
    for {set i 1} {$i <= $n} {incr i} {
        for {set j 1} {$j <= $n} {incr j} {
            set H($i,$j) {0.0 0.0}
        }
        set H(1,$i) [list [expr {-[lindex $a [expr {$i - 1}]]}] 0.0]
        set norm [expr {$norm + abs([lindex $a [expr {$i - 1}]]) + 1}]
        if {$i > 1} {
            set H($i,[expr {$i - 1}]) {1.0 0.0}
        }
    }

    set roots {}
    set hi $n
    set steps 0
    while {$hi > 1} {
        # active block
        set lo $hi
        while {$lo > 1} {
            set below [expr {$lo - 1}]
            set s [expr {[c_abs $H($below,$below)] + [c_abs $H($lo,$lo)]}]
            if {$s == 0} {
                set s $norm
            }
            if {[c_abs $H($lo,$below)] <= $eps * $s} {
                set H($lo,$below) {0.0 0.0}
                break
            }
            incr lo -1
        }
        if {$lo == $hi} {
            lappend roots $H($hi,$hi)
            incr hi -1
            set steps 0
            continue
        }
        if {$steps >= $limit} {
            error "roots: the QR steps did not converge in $limit steps on '$coefficients'"
        }
        incr steps

        # Wilkinson shift, ad hoc every tenth step
        set k [expr {$hi - 1}]
        set d $H($hi,$hi)
        if {$steps % 10 == 0} {
            set mu [c_add $d [list [expr {0.75 * [c_abs $H($hi,$k)]}] 0.0]]
        } else {
            set half [c_scale [c_sub $H($k,$k) $d] 0.5]
            set bc [c_mul $H($k,$hi) $H($hi,$k)]
            set root [c_sqrt [c_add [c_mul $half $half] $bc]]
            set plus [c_add $half $root]
            set minus [c_sub $half $root]
            set big [expr {[c_abs $plus] >= [c_abs $minus] ? $plus : $minus}]
            set mu [expr {[c_abs $big] == 0 ? $d : [c_sub $d [c_div $bc $big]]}]
        }

        # QR step by Givens rotations
        for {set i $lo} {$i <= $hi} {incr i} {
            set H($i,$i) [c_sub $H($i,$i) $mu]
        }
        set rotations {}
        for {set k $lo} {$k < $hi} {incr k} {
            set k1 [expr {$k + 1}]
            set x $H($k,$k)
            set y $H($k1,$k)
            set r [expr {hypot([c_abs $x], [c_abs $y])}]
            if {$r == 0} {
                set c {1.0 0.0}
                set s {0.0 0.0}
            } else {
                set c [c_scale $x [expr {1.0 / $r}]]
                set s [c_scale $y [expr {1.0 / $r}]]
            }
            for {set j $k} {$j <= $hi} {incr j} {
                set top $H($k,$j)
                set bottom $H($k1,$j)
                set H($k,$j) [c_add [c_mul [c_conj $c] $top] [c_mul [c_conj $s] $bottom]]
                set H($k1,$j) [c_sub [c_mul $c $bottom] [c_mul $s $top]]
            }
            lappend rotations $c $s
        }
        set k $lo
        foreach {c s} $rotations {
            set k1 [expr {$k + 1}]
            for {set i $lo} {$i <= $k1} {incr i} {
                set left $H($i,$k)
                set right $H($i,$k1)
                set H($i,$k) [c_add [c_mul $left $c] [c_mul $right $s]]
                set H($i,$k1) [c_sub [c_mul $right [c_conj $c]] [c_mul $left [c_conj $s]]]
            }
            incr k
        }
        for {set i $lo} {$i <= $hi} {incr i} {
            set H($i,$i) [c_add $H($i,$i) $mu]
        }
    }
    lappend roots $H(1,1)
    return $roots
}

# roots by Durand-Kerner
proc dipsit::ntf::durand_kerner {coefficients {limit ""}} {
    variable dk_steps
    if {$limit eq ""} {
        set limit $dk_steps
    }
    set a [concat 1.0 [monic $coefficients]]
    set n [expr {[llength $a] - 1}]
    set eps 2.220446049250313e-16

    set z {}
    set seed {0.4 0.9}
    set power {1.0 0.0}
    for {set i 0} {$i < $n} {incr i} {
        lappend z $power
        set power [c_mul $power $seed]
    }

    for {set step 0} {$step <= $limit} {incr step} {
        # residuals at rounding level
        set done 1
        set values {}
        foreach zi $z {
            set value {0.0 0.0}
            set scale 0.0
            set r [c_abs $zi]
            foreach c $a {
                set value [c_add [c_mul $value $zi] [list $c 0.0]]
                set scale [expr {$scale * $r + abs($c)}]
            }
            if {[c_abs $value] > 64 * $eps * $scale} {
                set done 0
            }
            lappend values $value
        }
        if {$done} {
            return $z
        }
        if {$step == $limit} {
            break
        }
        for {set i 0} {$i < $n} {incr i} {
            set zi [lindex $z $i]
            set denominator {1.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $i} {
                    set denominator [c_mul $denominator [c_sub $zi [lindex $z $j]]]
                }
            }
            if {[c_abs $denominator] == 0} {
                error "roots: Durand-Kerner met two equal estimates on '$coefficients'"
            }
            lset z $i [c_sub $zi [c_div [lindex $values $i] $denominator]]
        }
    }
    error "roots: Durand-Kerner did not converge in $limit steps on '$coefficients'"
}

# roots by both methods, largest radius first
proc dipsit::ntf::roots {coefficients} {
    variable root_agreement
    set first [companion $coefficients]
    set second [durand_kerner $coefficients]
    foreach r $first {
        set best -1
        set distance Inf
        set i 0
        foreach s $second {
            set d [c_abs [c_sub $r $s]]
            if {$d < $distance} {
                set distance $d
                set best $i
            }
            incr i
        }
        if {$distance > $root_agreement * max(1.0, [c_abs $r])} {
            error "roots: the companion matrix and Durand-Kerner disagree on '$coefficients'\
                   ([format_complex $r] has no match within $root_agreement)"
        }
        set second [lreplace $second $best $best]
    }
    return [lsort -command [list apply {{a b} {
        set d [expr {hypot([lindex $b 0], [lindex $b 1]) - hypot([lindex $a 0], [lindex $a 1])}]
        if {abs($d) > 1e-12} {
            return [expr {$d > 0 ? 1 : -1}]
        }
        return [expr {[lindex $a 1] < [lindex $b 1] ? 1 : ([lindex $a 1] > [lindex $b 1] ? -1 : 0)}]
    }}] $first]
}

# The zero at z = 1 is divided out first and listed first. At a3 = 1 it is double or
# triple, and the root finders place such a root only to about 1e-5.
proc dipsit::ntf::zeros {numerator} {
    set rest {}
    set carry 0.0
    foreach c [lrange $numerator 0 end-1] {
        set carry [expr {$carry + $c}]
        lappend rest $carry
    }
    set remainder [expr {$carry + [lindex $numerator end]}]
    set scale [tcl::mathop::+ {*}[lmap c $numerator {expr {abs($c)}}]]
    if {abs($remainder) > 1e-12 * $scale} {
        error "zeros: the NTF numerator '$numerator' does not vanish at z = 1"
    }
    if {[llength $rest] < 2} {
        return [list {1.0 0.0}]
    }
    return [concat [list {1.0 0.0}] [roots $rest]]
}

# greatest value
proc dipsit::ntf::largest {values} {
    if {![llength $values]} {
        error "largest: no value"
    }
    return [tcl::mathfunc::max {*}$values]
}

# largest x in LO..HI with COMMAND x <= LIMIT, for COMMAND rising through LIMIT
proc dipsit::ntf::bisect {command lo hi limit steps} {
    for {set i 0} {$i < $steps} {incr i} {
        set x [expr {($lo + $hi) / 2}]
        if {[{*}$command $x] <= $limit} {
            set lo $x
        } else {
            set hi $x
        }
    }
    return $lo
}

# Response on the unit circle

proc dipsit::ntf::gain {numerator denominator w} {
    set z [list [expr {cos($w)}] [expr {sin($w)}]]
    set den [c_abs [evaluate $denominator $z]]
    if {$den == 0} {
        error "response: the denominator vanishes at w = $w"
    }
    expr {[c_abs [evaluate $numerator $z]] / $den}
}

# greatest |N/D| over 0 to pi, as {gain w}
proc dipsit::ntf::peak {numerator denominator} {
    variable peak_points
    variable peak_steps
    set pi [expr {acos(-1)}]
    set step [expr {$pi / ($peak_points - 1)}]
    set best -1.0
    set at 0
    for {set i 0} {$i < $peak_points} {incr i} {
        set g [gain $numerator $denominator [expr {$i * $step}]]
        if {$g > $best} {
            set best $g
            set at $i
        }
    }
    set w [expr {$at * $step}]

    # golden section round the best
    set lo [expr {max(0.0, $w - $step)}]
    set hi [expr {min($pi, $w + $step)}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set i 0} {$i < $peak_steps} {incr i} {
        set x1 [expr {$hi - $ratio * ($hi - $lo)}]
        set x2 [expr {$lo + $ratio * ($hi - $lo)}]
        if {[gain $numerator $denominator $x1] >= [gain $numerator $denominator $x2]} {
            set hi $x2
        } else {
            set lo $x1
        }
    }
    set middle [expr {($lo + $hi) / 2}]
    set g [gain $numerator $denominator $middle]
    if {$g > $best} {
        return [list $g $middle]
    }
    return [list $best $w]
}

# band-edge gain and in-band share of white noise, in dB
proc dipsit::ntf::inband {numerator denominator} {
    variable osr
    variable band_intervals
    set pi [expr {acos(-1)}]
    set edge [expr {$pi / $osr}]
    set h [expr {$edge / $band_intervals}]
    set sum 0.0
    for {set i 0} {$i <= $band_intervals} {incr i} {
        set weight [expr {$i == 0 || $i == $band_intervals ? 1 : ($i % 2 ? 4 : 2)}]
        set g [gain $numerator $denominator [expr {$i * $h}]]
        set sum [expr {$sum + $weight * $g * $g}]
    }
    set power [expr {$sum * $h / 3.0 / $pi}]
    return [dict create edge_db [expr {20 * log10([gain $numerator $denominator $edge])}] \
                power_db [expr {10 * log10($power)}]]
}

# A chosen m

# m as N numbers
proc dipsit::ntf::weights {n m} {
    if {[catch {llength $m} count]} {
        error "m '$m' is not a list of $n numbers"
    }
    if {$count != $n} {
        error "m '$m' is not a list of $n numbers"
    }
    foreach value $m {
        if {![string is double -strict $value]} {
            error "m '$m' is not a list of $n numbers ('$value')"
        }
    }
    return [lmap value $m {expr {double($value)}}]
}

proc dipsit::ntf::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name '$value' is not a positive number"
    }
    return [expr {double($value)}]
}

# Without an input ratio, order 2 must keep sum(m) = -1 (design review R1) and order 3
# takes b1 = D(1).
proc dipsit::ntf::study {n m args} {
    variable sum_margin
    variable inside_margin
    order $n
    set m [weights $n $m]
    set opts [dict merge {-b1 "" -a3 1} $args]
    if {[dict size $opts] != 2} {
        error "study: options are -b1 and -a3, not '$args'"
    }
    set a3 [positive "B3 ratio a3" [dict get $opts -a3]]

    set loop [derive $n]
    set bindings [dict create b 1 a3 $a3]
    set i 0
    foreach value $m {
        dict set bindings m[incr i] $value
    }
    set D [dipsit::poly::numbers [dipsit::poly::substitute [dict get $loop D] $bindings]]
    set N [dipsit::poly::numbers [dipsit::poly::substitute [dict get $loop NTF] $bindings]]
    set d1 [tcl::mathop::+ {*}$D]
    set total [tcl::mathop::+ {*}$m]

    # input ratio
    set b1 [dict get $opts -b1]
    if {$b1 ne ""} {
        set b1 [positive "input ratio b1" $b1]
    } elseif {$n == 2} {
        if {abs($total + 1) > $sum_margin} {
            error "order 2: sum(m) = [format %.6g $total], not -1, and no input ratio is given;\
                   STF(1) would be -1/sum(m) = [format %.4g [expr {$total == 0 ? Inf : -1.0 / $total}]] (design review R1)"
        }
        set b1 1.0
    } else {
        if {$d1 <= 0} {
            error "order 3: D(1) = [format %.6g $d1], so no positive input ratio b1 = D(1) exists"
        }
        set b1 $d1
    }
    dict set bindings b1 $b1
    set S [dipsit::poly::numbers [dipsit::poly::substitute [dict get $loop STF] $bindings]]

    set poles [roots $D]
    set radii [lmap p $poles {c_abs $p}]
    set radius [largest $radii]
    set result [dict create order $n m $m b1 $b1 a3 $a3 D $D NTF $N STF $S \
        poles $poles radii $radii radius $radius zeros [zeros $N] \
        inside [expr {$radius < 1 - $inside_margin}] \
        stf1 [expr {$d1 == 0 ? Inf : [tcl::mathop::+ {*}$S] / $d1}]]
    if {[dict get $result inside]} {
        lassign [peak $N $D] g w
        dict set result peak $g
        dict set result peak_w $w
        set result [dict merge $result [inband $N $D]]
    }
    return $result
}

# findings of one m
proc dipsit::ntf::check {study} {
    if {[dict get $study inside]} {
        return {}
    }
    return [list "poles not inside the unit circle: largest radius [format %.9f [dict get $study radius]]"]
}

# Own m

# Order 2 keeps sum(m) = -1 and steps c = 2 + m1, which leaves the in-band noise as it
# is; order 3 places flat poles at the peak bound
proc dipsit::ntf::own {n args} {
    order $n
    set defaults [expr {$n == 2 ? {-step 0.125} : {-bound 1.5}}]
    set opts [dict merge $defaults $args]
    if {[dict size $opts] != 1} {
        error "own: order $n takes [lindex $defaults 0] only, not '$args'"
    }
    if {$n == 2} {
        return [own_second [positive "step of c" [dict get $opts -step]]]
    }
    set bound [positive "peak bound" [dict get $opts -bound]]
    if {$bound <= 1} {
        error "peak bound $bound: an NTF with its zeros at z = 1 peaks above 1"
    }
    if {$bound >= 8} {
        error "peak bound $bound: (1 - z^-1)^3 with every pole at z = 0 peaks at 8, no higher"
    }
    return [own_third $bound]
}

proc dipsit::ntf::own_second {step} {
    if {$step >= 1} {
        error "step of c $step leaves no c in (0, 1)"
    }
    set candidates {}
    for {set k 1} {$k * $step < 1 - 1e-12} {incr k} {
        set c [expr {$k * $step}]
        set s [study 2 [list [expr {$c - 2}] [expr {1 - $c}]]]
        dict set s c $c
        lappend candidates $s
    }
    return [dict create order 2 step $step candidates $candidates chosen [least_peak $candidates]]
}

# least NTF peak, first of equals
proc dipsit::ntf::least_peak {studies} {
    set chosen {}
    foreach s $studies {
        if {![dict get $s inside]} {
            continue
        }
        if {$chosen eq "" || [dict get $s peak] < [dict get $chosen peak]} {
            set chosen $s
        }
    }
    if {$chosen eq ""} {
        error "own m: no candidate has its poles inside the unit circle"
    }
    return $chosen
}

# the poles for a size x: Butterworth poles of radius x^(1/n) in sT, mapped through
# (z + 1/z)/2 = 1 + (sT)^2/2, each taken inside the unit circle
proc dipsit::ntf::flat_poles {x n} {
    set pi [expr {acos(-1)}]
    set poles {}
    for {set k 1} {$k <= $n} {incr k} {
        set w [expr {(2 * $k - 1) * $pi / $n}]
        set size [expr {-0.5 * pow($x, 2.0 / $n)}]
        set mb [list [expr {1 + $size * cos($w)}] [expr {$size * sin($w)}]]
        set root [c_sqrt [c_sub [c_mul $mb $mb] {1.0 0.0}]]
        set p [c_sub $mb $root]
        if {[c_abs $p] > 1} {
            set p [c_add $mb $root]
        }
        lappend poles $p
    }
    return $poles
}

# product of (1 - p z^-1)
proc dipsit::ntf::from_poles {poles} {
    set product [list {1.0 0.0}]
    foreach p $poles {
        set next [concat $product [list {0.0 0.0}]]
        for {set k 1} {$k < [llength $next]} {incr k} {
            lset next $k [c_sub [lindex $next $k] [c_mul $p [lindex $product [expr {$k - 1}]]]]
        }
        set product $next
    }
    return [lmap c $product {lindex $c 0}]
}

proc dipsit::ntf::own_third {bound} {
    variable pole_steps
    set numerator [dipsit::poly::numbers [dipsit::poly::power [dipsit::poly::polynomial {1 -1}] 3]]
    set at_pi [list apply {{numerator x} {
        dipsit::ntf::gain $numerator [dipsit::ntf::from_poles [dipsit::ntf::flat_poles $x 3]] [expr {acos(-1)}]
    }} $numerator]

    # |NTF(-1)| grows from 1 at x = 0 towards 8
    set lo 0.0
    set hi 1.0
    set doublings 0
    while {[{*}$at_pi $hi] <= $bound} {
        set hi [expr {$hi * 2}]
        if {[incr doublings] > 60} {
            error "order 3: no pole size gives an NTF peak of $bound"
        }
    }
    set size [bisect $at_pi $lo $hi $bound $pole_steps]
    set D [from_poles [flat_poles $size 3]]

    # m from D
    set zero [dipsit::poly::numbers [dipsit::poly::substitute [dict get [derive 3] D] {b 1 a3 1 m1 0 m2 0 m3 0}]]
    set m [lmap t [lrange $zero 1 end] d [lrange $D 1 end] {expr {$t - $d}}]
    set chosen [study 3 $m]
    if {![dict get $chosen inside] || [dict get $chosen peak] > $bound * (1 + 1e-6)} {
        error "order 3: the flat poles peak at [format %.4f [dict get $chosen peak]], over $bound"
    }
    return [dict create order 3 bound $bound size $size chosen $chosen]
}

# a3 offsets that add DB of in-band noise
proc dipsit::ntf::a3_tolerance {study {db 3}} {
    variable tolerance_steps
    set n [dict get $study order]
    set m [dict get $study m]
    set b1 [dict get $study b1]
    set ideal [dict get [dipsit::ntf::study $n $m -b1 $b1 -a3 1] power_db]
    set result {}
    foreach {side sign} {below -1 above 1} {
        set excess [list apply {{n m b1 ideal sign d} {
            set s [dipsit::ntf::study $n $m -b1 $b1 -a3 [expr {1 + $sign * $d}]]
            expr {[dict get $s inside] ? [dict get $s power_db] - $ideal : Inf}
        }} $n $m $b1 $ideal $sign]
        if {[{*}$excess 0.5] <= $db} {
            error "a3 tolerance: the in-band noise stays within $db dB for a3 $side 1 up to 0.5"
        }
        dict set result $side [bisect $excess 0.0 0.5 $db $tolerance_steps]
    }
    return $result
}

# Report

proc dipsit::ntf::format_complex {z} {
    lassign [lmap part $z {expr {abs($part) < 5e-7 ? 0.0 : $part}}] re im
    if {abs($im) < 1e-12} {
        return [format %.6f $re]
    }
    return [format "%.6f %s %.6fj" $re [expr {$im < 0 ? "-" : "+"}] [expr {abs($im)}]]
}

proc dipsit::ntf::format_list {values {format %.6g}} {
    return "([join [lmap v $values {format $format $v}] {, }])"
}

# lines of one m
proc dipsit::ntf::figures {study} {
    variable fs
    variable osr
    set lines {}
    lappend lines "m = [format_list [dict get $study m]], b1 = [format %.6g [dict get $study b1]], a3 = [format %.6g [dict get $study a3]], b = 1"
    lappend lines "  D          [dipsit::poly::print [dipsit::poly::polynomial [dict get $study D]]]"
    lappend lines "  NTF        ([dipsit::poly::print [dipsit::poly::polynomial [dict get $study NTF]]]) / D"
    lappend lines "  poles      [join [lmap p [dict get $study poles] {format_complex $p}] {, }]"
    lappend lines "  radii      [join [lmap r [dict get $study radii] {format %.9f $r}] {, }]"
    lappend lines "  zeros      [join [lmap p [dict get $study zeros] {format_complex $p}] {, }]"
    set stf1 [dict get $study stf1]
    lappend lines "  STF(1)     [expr {$stf1 == Inf ? {unbounded} : [format %.6g $stf1]}]"
    if {[dict get $study inside]} {
        set pi [expr {acos(-1)}]
        lappend lines [format "  NTF peak   %.4f at %.1f kHz" [dict get $study peak] \
            [expr {[dict get $study peak_w] / (2 * $pi) * $fs / 1e3}]]
        lappend lines [format "  in band    %.2f dB at the band edge (%.0f Hz), %.2f dB of white noise power in band" \
            [dict get $study edge_db] [expr {$fs / (2.0 * $osr)}] [dict get $study power_db]]
    } else {
        lappend lines "  NTF peak   unbounded, poles not inside the unit circle"
    }
    return $lines
}

proc dipsit::ntf::symbolic_lines {n} {
    variable paper_eqs
    set loop [derive $n]
    set printed [paper $n]
    set weights [dipsit::poly::print [dict get $loop weights]]
    set lines [list "Loop of order $n: v (1 - z^-1) = B1 + B2 + B3, closed with y = v + q" \
        "  B1 = b1 z^-$n u" \
        "  B2 = b ($weights) y" \
        "  B3 = a3 ([dipsit::poly::print [dict get $loop b3]]) (y - q)" \
        "  symbols: b1 input ratio, b DAC scale, a3 B3 ratio, m1 to m$n B2 weights" \
        ""]
    foreach {part label} {D "D" NTF "NTF numerator" STF "STF numerator"} {
        lappend lines [format "  %-14s derived %s" $label [dipsit::poly::print [dict get $loop $part]]]
        lappend lines [format "  %-14s paper   %s   eq. (%s)" "" [dipsit::poly::print [dict get $printed $part]] \
            [dict get $paper_eqs $n $part]]
    }
    lappend lines "" "Terms that differ, the paper's a0 divided out (derived less paper):"
    foreach d [differences $n] {
        set ones [join [lmap {name value} [dict get $d at_one] {string cat "$name = 1"}] ", "]
        set where [expr {[dict get $d vanishes] ? "zero at $ones" : "not zero at $ones"}]
        lappend lines [format "  %-4s z^-%d  derived %s, paper %s, difference %s, %s" \
            [dict get $d part] [dict get $d power] [dipsit::poly::print_sum [dict get $d derived]] \
            [dipsit::poly::print_sum [dict get $d paper]] [dipsit::poly::print_sum [dict get $d difference]] $where]
    }

    # eq. (9) with a0 on every branch
    set all [dipsit::poly::substitute [dict get $loop NTF] {b1 a0 b a0 a3 a0}]
    set first [dipsit::poly::substitute $all {a0 {a0s 1 {a0s p1} 1 {a0s p2} -1}}]
    set rest [expr {$n == 2 ? {1 {a0 -1}} : {1 {a0 -2} a0}}]
    set factored [dipsit::poly::mul [dipsit::poly::polynomial {1 -1}] [dipsit::poly::polynomial $rest]]
    if {![dipsit::poly::equal $all $factored]} {
        error "ntf: the NTF numerator with a0 on every branch does not factor as expected"
    }
    lappend lines "" \
        "Eq. (9) in the circuit: every branch ratio is a0 = a0s (1 + p1)/(1 + p2), the integrator's" \
        "memory stays 1, so a0 does not cancel:" \
        "  NTF numerator  [dipsit::poly::print $all]" \
        "               = (1 - z^-1) ([dipsit::poly::print [dipsit::poly::polynomial $rest]])" \
        "  to first order in p1, p2:  [dipsit::poly::print $first]" \
        "The paper's form holds only at a3 = 1 (and b = b1 = 1): then NTF = (1 - z^-1)^$n / D."
    return $lines
}

# the whole study of one order
proc dipsit::ntf::report {n args} {
    variable paper_m
    order $n
    set lines [symbolic_lines $n]

    set paper [study $n [dict get $paper_m $n]]
    lappend lines "" "The paper's m (section II), for which it says \"the poles of NTF\[z\] all lies inside the unit circle\":"
    lappend lines {*}[figures $paper]
    set verdict [expr {[dict get $paper inside] ? "holds" : "false, the largest radius is [format %.9f [dict get $paper radius]]"}]
    lappend lines "  claim      inside; verdict: $verdict"

    set own [own $n {*}$args]
    set chosen [dict get $own chosen]
    if {$n == 2} {
        lappend lines "" "Own m: sum(m) = -1, c = 2 + m1 on steps of [dict get $own step], D = 1 - c z^-1 + c z^-2, radius sqrt(c);" \
            "the c of least NTF peak:" \
            [format "  %-6s %-9s %-9s %-9s %-7s %-8s %-9s %s" c m1 m2 radius STF(1) peak "edge dB" "band dB"]
        foreach s [dict get $own candidates] {
            set mark [expr {[dict get $s c] == [dict get $chosen c] ? "  chosen" : ""}]
            lappend lines [format "  %-6.4g %-9.4g %-9.4g %-9.6f %-7.4g %-8.4f %-9.2f %.2f%s" [dict get $s c] \
                {*}[dict get $s m] [dict get $s radius] [dict get $s stf1] [dict get $s peak] \
                [dict get $s edge_db] [dict get $s power_db] $mark]
        }
    } else {
        lappend lines "" "Own m: maximally flat poles with the NTF peak at [dict get $own bound], input ratio b1 = D(1):"
    }
    lappend lines {*}[figures $chosen]

    lappend lines "" "B3 ratio a3 from 0.98 to 1.02 at the own m:" \
        [format "  %-6s %-11s %-42s %s" a3 radius "zeros other than z = 1" "band dB"]
    foreach a3 {0.98 0.99 1 1.01 1.02} {
        set s [study $n [dict get $chosen m] -b1 [dict get $chosen b1] -a3 $a3]
        set others [lmap z [lrange [dict get $s zeros] 1 end] {format_complex $z}]
        if {[dict get $s inside]} {
            set band [format %.2f [dict get $s power_db]]
        } else {
            set band unstable
        }
        lappend lines [format "  %-6s %-11.6f %-42s %s" $a3 [dict get $s radius] [join $others ", "] $band]
    }
    set tolerance [a3_tolerance $chosen]
    lappend lines [format "  3 dB more in-band noise at a3 = 1 - %.3g and a3 = 1 + %.3g" \
        [dict get $tolerance below] [dict get $tolerance above]]
    return $lines
}

# Shared realisation

# One OTA integrates twice a clock: phase A on C1 takes the input and the bit taps, phase
# B on C2 takes phase A's output at the ratio g and its own share s of the m1 tap. Each
# equation is a linear form, a dict from signal to polynomial, whose terms add to zero.
# The one-set variant's input capacitor samples u in phase B and meets y[n-2]'s reference
# in phase A, so phase A takes u one clock earlier and only the tap b (m2 + s) y[n-2].
# It holds for s = m1, which leaves phase A no y[n-1].

proc dipsit::ntf::form_combine {first p second q} {
    set result {}
    foreach signal [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        set term {}
        if {[dict exists $first $signal]} {
            set term [dipsit::poly::mul $p [dict get $first $signal]]
        }
        if {[dict exists $second $signal]} {
            set term [dipsit::poly::add $term [dipsit::poly::mul $q [dict get $second $signal]]]
        }
        if {![dipsit::poly::equal $term {}]} {
            dict set result $signal $term
        }
    }
    return $result
}

# SIGNAL taken out of two forms by cross-multiplying
proc dipsit::ntf::eliminate {first second signal} {
    foreach form [list $first $second] {
        if {![dict exists $form $signal]} {
            error "ntf: '$signal' is not in the form '$form'"
        }
    }
    return [form_combine $first [dict get $second $signal] \
        $second [dipsit::poly::scale [dict get $first $signal] -1]]
}

# P with a factor NAME taken out, for P linear in NAME
proc dipsit::ntf::divide_out {p name} {
    set doubled [dipsit::poly::substitute $p [list $name [list $name 2]]]
    if {[dipsit::poly::equal $p {}] || ![dipsit::poly::equal $doubled [dipsit::poly::scale $p 2]]} {
        error "ntf: $name is not a factor of every term of '[dipsit::poly::print $p]'"
    }
    return [dipsit::poly::substitute $p [list $name 1]]
}

# 1 - (1 - e) z^-1, an integrator of memory 1 - e
proc dipsit::ntf::leaky_step {leak} {
    return [dipsit::poly::polynomial [list 1 [list {} -1 $leak 1]]]
}

# The comparator's decision does not change when v is scaled, so the model refers its
# error to v/g. Phase B's DAC tap is built g times so that g divides out; TAP is that
# tap's coefficient as built. SETS is 2, or 1 for the one-set variant.
proc dipsit::ntf::derive_shared {{sets 2} {tap {{b g s} 1}}} {
    if {$sets ni {1 2}} {
        error "ntf: sets '$sets' is neither 1 nor 2"
    }
    if {$sets == 1} {
        set input [dipsit::poly::zpow 1 {b1 -1}]
        set taps [dipsit::poly::collect {{2 {m2 1 s 1}}}]
    } else {
        set input [dipsit::poly::zpow 2 {b1 -1}]
        set taps [dipsit::poly::collect {{1 {m1 1 s -1}} {2 {m2 1 s 1}}}]
    }
    set first [leaky_step e1]
    set second [leaky_step e2]

    # phase A, phase B and the comparator times g
    set phase_a [dict create e $first u $input y [dipsit::poly::scale $taps {b -1}]]
    set phase_b [dict create v $second e [dipsit::poly::polynomial {{g -1}}] \
        y [dipsit::poly::scale [dipsit::poly::zpow 1 $tap] -1]]
    set comparator [dict create v [dipsit::poly::polynomial 1] y [dipsit::poly::polynomial {{g -1}}] \
        q [dipsit::poly::polynomial g]]

    # phase B times L1 with phase A put in, then v
    set loop [eliminate [eliminate $phase_b $phase_a e] $comparator v]
    if {[lsort [dict keys $loop]] ne {q u y}} {
        error "ntf: the shared loop leaves the signals [dict keys $loop], not q, u and y"
    }
    set result [dict create sets $sets phase_a $phase_a phase_b $phase_b comparator $comparator \
        D [dict get $loop y] \
        NTF [dipsit::poly::scale [dict get $loop q] -1] \
        STF [dipsit::poly::scale [dict get $loop u] -1]]

    # common factor, none for a tap built without g
    dict set result factor g
    foreach part {D NTF STF} {
        if {[catch {divide_out [dict get $result $part] g}]} {
            dict set result factor ""
        }
    }
    return $result
}

# The leak adds e z^-1 v to the integrator's left side, and v = y - q.
proc dipsit::ntf::derive_leaky {n} {
    set loop [derive $n]
    set leak [dipsit::poly::zpow 1 e]
    dict set loop D [dipsit::poly::add [dict get $loop D] $leak]
    dict set loop NTF [dipsit::poly::add [dict get $loop NTF] $leak]
    return $loop
}

proc dipsit::ntf::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# shared NTF and STF against the resampled ones at a3 = 1, e1 = e2 = 0, as
# {NTF equal STF equal}; SPLIT a number or a symbol. The one-set loop takes the split m1,
# so m1 is SPLIT in both loops there, and its STF is compared one clock later.
proc dipsit::ntf::shared_check {g split {loop ""}} {
    if {![finite $g] || $g <= 0} {
        error "shared: -g '$g' is not a positive number"
    }
    if {![finite $split] && ![regexp {^[a-z][a-z0-9]*$} $split]} {
        error "shared: -split '$split' is neither a number nor a symbol"
    }
    if {$loop eq ""} {
        set loop [derive_shared]
    }
    set bindings [dict create g $g s $split e1 0 e2 0]
    set fixed {a3 1}
    if {[dict get $loop sets] == 1} {
        dict set bindings m1 $split
        dict set fixed m1 $split
    }
    set shared [dict map {part p} [dict filter $loop key D NTF STF] {
        dipsit::poly::substitute $p $bindings
    }]
    set resampled [dict map {part p} [dict filter [derive 2] key D NTF STF] {
        dipsit::poly::substitute $p $fixed
    }]
    if {[dict get $loop sets] == 1} {
        dict set shared STF [dipsit::poly::mul [dict get $shared STF] [dipsit::poly::zpow 1]]
    }

    # no division, so N/D against N/D cross-multiplied
    set result {}
    foreach part {NTF STF} {
        dict set result $part [dipsit::poly::equal \
            [dipsit::poly::mul [dict get $shared $part] [dict get $resampled D]] \
            [dipsit::poly::mul [dict get $resampled $part] [dict get $shared D]]]
    }
    return $result
}

# one_set_b1 PREFIX M B SPLIT B1: the one-set variant's b1 = -b (m1 + m2), fixed by its
# one capacitor, with the errors' PREFIX. The variant takes the split m1, and B1, when
# given, must equal it.
proc dipsit::ntf::one_set_b1 {prefix m b split b1} {
    lassign $m m1 m2
    if {$split != $m1} {
        error "$prefix: the one-set variant takes the split m1 = $m1, not $split"
    }
    set fixed [expr {-$b * ($m1 + $m2)}]
    if {$fixed <= 0} {
        error "$prefix: the one-set variant needs b (m1 + m2) under 0, not [format %g [expr {-$fixed}]]"
    }
    if {$b1 ne "" && abs($b1 - $fixed) > 1e-12 * $fixed} {
        error "$prefix: the one-set variant's b1 is -b (m1 + m2) = [format %g $fixed], not $b1"
    }
    return $fixed
}

# numbers of the options, the split m1 unless given
proc dipsit::ntf::shared_options {arguments} {
    set names {-g -split -e1 -e2 -m -b -b1 -sets}
    if {[llength $arguments] % 2} {
        error "shared: options come in pairs, not '$arguments'"
    }
    set given {}
    foreach {name value} $arguments {
        if {$name ni $names} {
            error "shared: unknown option '$name', the options are [join [lrange $names 0 end-1] {, }] and [lindex $names end]"
        }
        dict set given $name $value
    }
    set opts [dict merge {-g 1 -e1 1e-3 -e2 1e-3 -b 1 -b1 1 -sets 2} $given]

    set g [dict get $opts -g]
    if {![finite $g] || $g <= 0} {
        error "shared: -g '$g' is not a positive number"
    }
    foreach name {-e1 -e2} {
        set leak [dict get $opts $name]
        if {![finite $leak] || $leak < 0 || $leak >= 1} {
            error "shared: $name '$leak' is not a leak from 0 to under 1"
        }
    }
    foreach name {-b -b1} {
        if {![finite [dict get $opts $name]]} {
            error "shared: $name '[dict get $opts $name]' is not a finite number"
        }
    }
    if {[dict exists $opts -m]} {
        set m [dict get $opts -m]
        if {[catch {llength $m} count] || $count != 2 || ![finite [lindex $m 0]] || ![finite [lindex $m 1]]} {
            error "shared: -m '$m' is not a list of 2 finite numbers"
        }
    } else {
        dict set opts -m [dict get [own 2] chosen m]
    }
    if {![dict exists $opts -split]} {
        dict set opts -split [lindex [dict get $opts -m] 0]
    }
    if {![finite [dict get $opts -split]]} {
        error "shared: -split '[dict get $opts -split]' is not a finite number"
    }

    # one set: the split m1 and b1 = -b (m1 + m2)
    set sets [dict get $opts -sets]
    if {$sets ni {1 2}} {
        error "shared: -sets '$sets' is neither 1 nor 2"
    }
    if {$sets == 1} {
        set b1 [expr {[dict exists $given -b1] ? [dict get $opts -b1] : ""}]
        dict set opts -b1 [one_set_b1 shared [dict get $opts -m] [dict get $opts -b] [dict get $opts -split] $b1]
    }
    return [dict map {name value} $opts {
        lmap v $value {expr {$name eq "-sets" ? $v : double($v)}}
    }]
}

# poles, zeros and in-band noise of one numeric loop
proc dipsit::ntf::loop_figures {D N} {
    variable inside_margin
    set poles [roots $D]
    set radii [lmap p $poles {c_abs $p}]
    set radius [largest $radii]
    set result [dict create D $D NTF $N poles $poles radii $radii radius $radius \
        zeros [roots $N] inside [expr {$radius < 1 - $inside_margin}]]
    if {[dict get $result inside]} {
        set result [dict merge $result [inband $N $D]]
    }
    return $result
}

# the shared loop with its leaks beside the resampled loop with one leak e = e1
proc dipsit::ntf::shared_study {args} {
    set opts [shared_options $args]
    lassign [dict get $opts -m] m1 m2
    set bindings [dict create g [dict get $opts -g] s [dict get $opts -split] \
        e1 [dict get $opts -e1] e2 [dict get $opts -e2] \
        m1 $m1 m2 $m2 b [dict get $opts -b] b1 [dict get $opts -b1]]
    set values [list apply {{p bindings} {
        dipsit::poly::numbers [dipsit::poly::substitute $p $bindings]
    }}]

    set loop [derive_shared [dict get $opts -sets]]
    set shared [loop_figures [{*}$values [divide_out [dict get $loop D] g] $bindings] \
        [{*}$values [divide_out [dict get $loop NTF] g] $bindings]]

    set leaky [derive_leaky 2]
    dict set bindings a3 1
    dict set bindings e [dict get $opts -e1]
    set resampled [loop_figures [{*}$values [dict get $leaky D] $bindings] \
        [{*}$values [dict get $leaky NTF] $bindings]]
    return [dict create options $opts shared $shared resampled $resampled]
}

# ADVANCED: the STF was compared one clock later
proc dipsit::ntf::verdict {check {advanced 0}} {
    return [join [lmap {part equal} $check {
        set text [string cat $part [expr {$equal ? " equal" : " not equal"}]]
        if {$part eq "STF" && $advanced} {
            append text " to the resampled STF advanced by one clock"
        }
        set text
    }] ", "]
}

# an equation's first signal left, the rest right
proc dipsit::ntf::equation {form} {
    set signals [dict keys $form]
    set left [lindex $signals 0]
    set right [lmap signal [lrange $signals 1 end] {
        string cat [bracket [dipsit::poly::scale [dict get $form $signal] -1]] " " $signal
    }]
    return "[bracket [dict get $form $left]] $left = [join $right { + }]"
}

# a sum in brackets, a single term as it is
proc dipsit::ntf::bracket {p} {
    set text [dipsit::poly::print $p]
    if {[regexp { [-+] } $text]} {
        return "($text)"
    }
    return $text
}

proc dipsit::ntf::shared_report {args} {
    variable fs
    variable osr
    set study [shared_study {*}$args]
    set opts [dict get $study options]
    set one [expr {[dict get $opts -sets] == 1}]
    set loop [derive_shared [dict get $opts -sets]]
    set resampled [derive 2]
    set pi [expr {acos(-1)}]

    lappend lines "Shared realisation of order 2: one OTA integrates on C1 in phase A and on C2 in phase B" \
        "  phase A     [equation [dict get $loop phase_a]]"
    if {$one} {
        lappend lines "              with s = m1 and b1 = -b (m1 + m2): e\[n\] = (1 - e1) e\[n-1\] + b1 (u\[n-1\] - y\[n-2\])"
    }
    lappend lines "  phase B     [equation [dict get $loop phase_b]]" \
        "  comparator  y = v/g + q" \
        "  symbols: g phase B's input ratio, s the share of m1 in phase B, e1 and e2 the leaks," \
        "  b1, b, m1 and m2 as in the resampled realisation"
    if {$one} {
        lappend lines "  one input set: its capacitor samples u in phase B and meets y\[n-2\]'s reference in phase A"
    }
    lappend lines "" \
        "Phase B times 1 - (1 - e1) z^-1 with phase A put in leaves the factor [dict get $loop factor] on D and both" \
        "numerators; divided out[expr {$one ? " at s = m1" : ""}], beside the resampled realisation at a3 = 1:"
    foreach {part label} {D "D" NTF "NTF numerator" STF "STF numerator"} {
        set shared [divide_out [dict get $loop $part] g]
        if {$one} {
            set shared [dipsit::poly::substitute $shared {s m1}]
        }
        lappend lines [format "  %-14s %-20s %s" $label shared [dipsit::poly::print $shared]] \
            [format "  %-14s %-20s %s" "" "shared, e1 = e2 = 0" [dipsit::poly::print [dipsit::poly::substitute $shared {e1 0 e2 0}]]] \
            [format "  %-14s %-20s %s" "" resampled [dipsit::poly::print [dipsit::poly::substitute [dict get $resampled $part] {a3 1}]]]
    }

    set g [dict get $opts -g]
    set split [dict get $opts -split]
    set symbol [expr {$one ? "m1" : "s"}]
    set named [expr {$one ? "s = m1" : "s"}]
    lappend lines "" "NTF and STF of the two against each other, cross-multiplied, at a3 = 1 and e1 = e2 = 0:" \
        [format "  %-28s %s" [format "g = %.6g, %s = %.6g" $g $named $split] [verdict [shared_check $g $split $loop] $one]] \
        [format "  %-28s %s" [format "g = %.6g, %s a symbol" $g $named] [verdict [shared_check $g $symbol $loop] $one]]

    lappend lines "" [format "At g = %.6g, s = %.6g, e1 = %.6g, e2 = %.6g, m = %s, b = %.6g, b1 = %.6g:" \
        $g $split [dict get $opts -e1] [dict get $opts -e2] [format_list [dict get $opts -m]] \
        [dict get $opts -b] [dict get $opts -b1]]
    foreach {key title} [list shared "shared realisation, g divided out" \
                             resampled [format "resampled realisation with one leak e = e1 = %.6g, a3 = 1" [dict get $opts -e1]]] {
        set s [dict get $study $key]
        lappend lines "  $title" \
            "    D          [dipsit::poly::print [dipsit::poly::polynomial [dict get $s D]]]" \
            "    poles      [join [lmap p [dict get $s poles] {format_complex $p}] {, }]" \
            "    radii      [join [lmap r [dict get $s radii] {format %.9f $r}] {, }]" \
            "    NTF zeros  [join [lmap z [dict get $s zeros] {format_complex $z}] {, }]"
        lassign [lindex [dict get $s zeros] 0] re im
        if {abs($im) >= 5e-7} {
            set angle [expr {abs(atan2($im, $re))}]
            lappend lines [format "    angles     +-%.6f rad, %.2f kHz" $angle [expr {$angle / (2 * $pi) * $fs / 1e3}]]
        }
        if {[dict get $s inside]} {
            lappend lines [format "    in band    %.2f dB at the band edge (%.0f Hz), %.2f dB of white noise power in band" \
                [dict get $s edge_db] [expr {$fs / (2.0 * $osr)}] [dict get $s power_db]]
        } else {
            lappend lines "    in band    unbounded, poles not inside the unit circle"
        }
    }
    return $lines
}
