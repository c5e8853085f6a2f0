# Behavioural loop of the single-op-amp modulator, capacitor by capacitor

namespace eval dipsit::dsm {
    namespace export capacitors run record statistics sweep

    # record of row 4
    variable warmup 96
    variable bin 5

    # The seed also draws the comparator's input noise, in units of the reference. It
    # is shaped like the quantisation error, so it only keeps seeds from repeating.
    variable dither 1e-3

    # the own m and input ratio of each order, from the equations
    variable own {}

    # sweeps of the study, each point over seeds 1 to 20
    variable count 20
    variable sigmas {0 0.001 0.002 0.005 0.01 0.02}
    variable ratios {0.98 0.99 0.995 1 1.005 1.01 1.02}
    variable levels {-40 -30 -20 -15 -10 -6 -3 -1 0}
    variable steps {0.125 0.25 0.375 0.5 0.625 0.75 0.875}

    # B3 taps of a held sample of v, paper eqs. (4) and (5)
    variable shaping_taps {2 {1 -1} 3 {2 -3 1}}

    # options that only one realisation takes
    variable own_options {resampled {-a3 -scheme} shared {-g -split -c2 -short -sets}}

    # ratio errors of g in the shared loop's mismatch sweep
    variable g_errors {-0.02 -0.01 -0.005 0 0.005 0.01 0.02}
}

# Capacitors of each branch tap, used in turn clock by clock. B1 holds the input for n
# clocks, so it needs n alternating sets. B2 has one capacitor a tap, fed by the delayed
# bits of the flip-flops. For order 2 each B3 set samples v once and gives that one
# charge through both taps, as the design description's section Switches, capacitors
# and phases has it; order 3 weighs its taps 2, -3 and 1, so each set has a capacitor
# a tap. The paper's scheme instead holds the bit of B2's last tap on two alternating
# sets and takes B3's last tap from two alternating sets of its own.
proc dipsit::dsm::capacitors {order scheme} {
    dipsit::ntf::order $order
    if {$scheme ni {own paper}} {
        error "dsm: scheme '$scheme' is neither own nor paper"
    }
    if {$scheme eq "paper" && $order != 2} {
        error "dsm: the paper's scheme is modelled for order 2 only"
    }
    set sets {}
    for {set s 0} {$s < $order} {incr s} {
        lappend sets input_$s
    }
    set taps [dict create input $sets]
    for {set t 1} {$t <= $order} {incr t} {
        if {$scheme eq "paper" && $t == $order} {
            dict set taps dac_$t [list dac_${t}_0 dac_${t}_1]
            dict set taps shaping_$t [list shaping_${t}_0 shaping_${t}_1]
            continue
        }
        dict set taps dac_$t [list dac_$t]
        if {$scheme eq "paper"} {
            dict set taps shaping_$t [list shaping_$t]
            continue
        }
        set sets {}
        for {set s 0} {$s < $order} {incr s} {
            lappend sets [expr {$order == 2 ? "shaping_$s" : "shaping_${s}_$t"}]
        }
        dict set taps shaping_$t $sets
    }
    return $taps
}

proc dipsit::dsm::gauss {} {
    set pi [expr {acos(-1)}]
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2 * $pi * rand())}
}

proc dipsit::dsm::number {args} {
    dipsit::number dsm {*}$args
}

# the own m and b1 of an order as dipsit ntf chooses them, worked out once
proc dipsit::dsm::own {order} {
    variable own
    if {![dict exists $own $order]} {
        set chosen [dict get [dipsit::ntf::own $order] chosen]
        dict set own $order [dict create m [dict get $chosen m] b1 [dict get $chosen b1]]
    }
    return [dict get $own $order]
}

# the options of a run with their defaults, the own m of the order and its split filled
# in, and the other realisation's options left out
proc dipsit::dsm::resolve {args} {
    variable own_options
    set o [dict create -realisation resampled -order 2 -m "" -b1 "" -b 1 -level -6 -swing Inf -seed 1 \
        -sigma 0 -errors {} -leak 0 -gain Inf -cp 0 -a3 1 -scheme own -g 1 -split "" -c2 1 -short 1 -sets 2]
    if {[llength $args] % 2} {
        error "dsm: options come in pairs: $args"
    }
    foreach {key value} $args {
        if {![dict exists $o $key]} {
            error "dsm: unknown option $key"
        }
        dict set o $key $value
    }
    set realisation [dict get $o -realisation]
    if {![dict exists $own_options $realisation]} {
        error "dsm: realisation '$realisation' is neither resampled nor shared"
    }
    dict for {other keys} $own_options {
        if {$other eq $realisation} {
            continue
        }
        foreach key $keys {
            if {$key in [dict keys $args]} {
                error "dsm: $key goes with the $other realisation"
            }
            dict unset o $key
        }
    }
    set order [dict get $o -order]
    dipsit::ntf::order $order
    if {$realisation eq "shared" && $order != 2} {
        error "dsm: the shared realisation is modelled for order 2 only"
    }
    foreach {name key} {m m b1 b1} {
        if {[dict get $o -$name] eq ""} {
            dict set o -$name [dict get [own $order] $key]
        }
    }
    if {$realisation eq "shared" && [dict get $o -split] eq ""} {
        dict set o -split [lindex [dict get $o -m] 0]
    }
    if {$realisation eq "shared"} {
        set o [one_set $o [dict exists $args -b1]]
    }
    return $o
}

# The variant with one input set per half: its capacitor samples u in phase B and gives
# Cin (u[n-1] - Vref y[n-2]) in phase A, so it is phase A's DAC tap too. That fixes b1 at
# -b (m1 + m2) and the split at m1. GIVEN says whether -b1 was given.
proc dipsit::dsm::one_set {o given} {
    set sets [dict get $o -sets]
    if {$sets ni {1 2}} {
        error "dsm: sets '$sets' is neither 1 nor 2"
    }
    if {$sets == 2} {
        return $o
    }
    lassign [dict get $o -m] m1 m2
    foreach x [list $m1 $m2 [dict get $o -b] [dict get $o -split]] name {"weight m" "weight m" b split} {
        number $name $x
    }
    dict set o -b1 [dipsit::ntf::one_set_b1 dsm [dict get $o -m] [dict get $o -b] [dict get $o -split] \
                        [expr {$given ? [dict get $o -b1] : ""}]]
    return $o
}

# one line of a run's options, the seed left out
proc dipsit::dsm::describe {args} {
    set o [dict remove [resolve {*}$args] -seed]
    if {![dict size [dict get $o -errors]]} {
        set o [dict remove $o -errors]
    }
    join [lmap {key value} $o {
        expr {[llength $value] > 1 ? "[string range $key 1 end] ([join $value {, }])" : "[string range $key 1 end] $value"}
    }] ", "
}

# the capacitors of a shared loop over C1, with the sign of the charge that each gives.
# A tap of weight 0 has no capacitor. The one-set variant's input capacitor gives u with
# the sign 1 and y[n-2] with the sign -1.
proc dipsit::dsm::shared_network {o} {
    lassign [dict get $o -m] m1 m2
    set b [dict get $o -b]
    set g [dict get $o -g]
    set s [dict get $o -split]
    set c2 [dict get $o -c2]
    set network [dict create c1 {1.0 1} c2 [list $c2 1] sample [list [expr {$g * $c2}] 1]]
    if {[dict get $o -sets] == 1} {
        dict set network input [list [dict get $o -b1] 1]
        set taps [list dac_b [expr {$g * $c2 * $b * $s}]]
    } else {
        dict set network input_0 [list [dict get $o -b1] 1]
        dict set network input_1 [list [dict get $o -b1] 1]
        set taps [list dac_a1 [expr {$b * ($m1 - $s)}] dac_a2 [expr {$b * ($m2 + $s)}] dac_b [expr {$g * $c2 * $b * $s}]]
    }
    foreach {name weight} $taps {
        if {$weight != 0} {
            dict set network $name [list [expr {abs($weight)}] [expr {$weight > 0 ? 1 : -1}]]
        }
    }
    return $network
}

# One integrating phase, settled. The OTA of gain A closes the loop round CF, which
# holds the charge HELD. The inputs bring the capacitance INPUTS with the charge
# CHARGE, and the OTA's input node, of capacitance CP, starts at X0. Returns the
# output, the input node and whether the output was held at SWING, where the input
# node takes what the output cannot.
proc dipsit::dsm::integrate {cf held inputs charge cp x0 a swing} {
    if {$a == Inf} {
        set x 0.0
        set out [expr {($held + $charge - $cp * $x0) / $cf}]
    } else {
        set x [expr {-($held + $charge - $cp * $x0) / ($cf * (1 + $a) + $inputs + $cp)}]
        set out [expr {-$a * $x}]
    }
    if {abs($out) <= $swing} {
        return [list $out $x 0]
    }
    set out [expr {$out > 0 ? $swing : -$swing}]
    list $out [expr {($cf * $out - $held - $charge + $cp * $x0) / ($cf + $inputs + $cp)}] 1
}

# one run: 96 warm-up clocks, then the record of 4096 bits
proc dipsit::dsm::run {args} {
    set o [resolve {*}$args]
    set order [dict get $o -order]
    set m [dict get $o -m]
    if {[llength $m] != $order} {
        error "dsm: order $order takes $order weights m, not '$m'"
    }
    foreach x $m {
        number "weight m" $x
    }
    foreach {key name low high} {-b1 b1 -Inf Inf -b b -Inf Inf -level "input level" -Inf 0 -swing swing 0 Inf
        -sigma "mismatch sigma" 0 0.5 -leak leak 0 1 -gain "OTA gain in dB" 0 Inf
        -cp "input node capacitance" 0 Inf -a3 a3 -Inf Inf -g g 0 Inf -split split -Inf Inf
        -c2 "C2 over C1" 0 Inf -short short 0 1} {
        if {[dict exists $o $key]} {
            number $name [dict get $o $key] $low $high
        }
    }
    foreach {key name} {-g g -c2 "C2 over C1"} {
        if {[dict exists $o $key] && [dict get $o $key] == 0} {
            error "dsm: $name must be more than 0"
        }
    }
    if {[dict exists $o -short] && [dict get $o -short] ni {0 1}} {
        error "dsm: short '[dict get $o -short]' is neither 0 nor 1"
    }
    set seed [dict get $o -seed]
    if {![string is integer -strict $seed] || $seed < 1} {
        error "dsm: seed '$seed' is not a whole number of 1 or more"
    }
    if {[dict get $o -realisation] eq "shared"} {
        set names [lsort -dictionary [dict keys [shared_network $o]]]
    } else {
        set taps [capacitors $order [dict get $o -scheme]]
        set names [lsort -unique -dictionary [concat integrating {*}[dict values $taps]]]
    }

    # The seed draws the sine's phase and the comparator's noise first and the
    # capacitor errors last, so that both realisations see the same record.
    lassign [stimulus $seed [dict get $o -level]] phase u noise
    set errors [dict create]
    foreach name $names {
        dict set errors $name [expr {[dict get $o -sigma] * [gauss]}]
    }
    dict for {name value} [dict get $o -errors] {
        if {$name ni $names} {
            error "dsm: no capacitor '$name' in the loop of order $order ([join $names {, }])"
        }
        dict set errors $name [number "error of $name" $value -0.5 0.5]
    }

    set gain [dict get $o -gain]
    set a [expr {$gain == Inf ? Inf : pow(10, $gain / 20.0)}]
    if {[dict get $o -realisation] eq "shared"} {
        set result [shared $o $errors $u $noise $a]
    } else {
        set result [resampled $o $taps $errors $u $noise $a]
    }
    dict set result phase $phase
    return $result
}

# stimulus SEED LEVEL: the sine's phase, the input of every clock at LEVEL in dBFS and
# the comparator's noise, drawn from the seed, which is left to draw the capacitor errors
proc dipsit::dsm::stimulus {seed level} {
    variable warmup
    variable bin
    variable dither
    set points $dipsit::spectrum::points
    set pi [expr {acos(-1)}]
    set total [expr {$warmup + $points}]
    expr {srand($seed)}
    set phase [expr {2 * $pi * rand()}]
    set noise {}
    for {set n 0} {$n < $total} {incr n} {
        lappend noise [expr {$dither * [gauss]}]
    }
    set amplitude [expr {pow(10, $level / 20.0)}]
    set u {}
    for {set n 0} {$n < $total} {incr n} {
        lappend u [expr {$amplitude * sin(2 * $pi * $bin * ($n - $warmup) / $points + $phase)}]
    }
    list $phase $u $noise
}

# the paper's realisation: one integrator sums B1, B2 and B3 every clock
proc dipsit::dsm::resampled {o taps errors u noise a} {
    variable warmup
    variable shaping_taps
    dict with o {}
    set order ${-order}
    set p $errors

    # each tap's weight over Ci, one a capacitor in turn
    set ci [expr {1 + [dict get $p integrating]}]
    set weight(input) [lmap name [dict get $taps input] {
        expr {${-b1} * (1 + [dict get $p $name]) / $ci}
    }]
    for {set t 1} {$t <= $order} {incr t} {
        set mt [lindex ${-m} [expr {$t - 1}]]
        set at [lindex [dict get $shaping_taps $order] [expr {$t - 1}]]
        set weight(dac_$t) [lmap name [dict get $taps dac_$t] {
            expr {${-b} * $mt * (1 + [dict get $p $name]) / $ci}
        }]
        set weight(shaping_$t) [lmap name [dict get $taps shaping_$t] {
            expr {${-a3} * $at * (1 + [dict get $p $name]) / $ci}
        }]
    }

    # Ci, the unit of the weights, holds the charge q. The summing node is always this
    # integrator's, so its input node carries its voltage x from clock to clock.
    set cp [expr {${-cp} / $ci}]
    set forget [expr {1 - ${-leak}}]
    set q 0.0
    set x 0.0
    for {set k -$order} {$k < 0} {incr k} {
        set v($k) 0.0
        set y($k) 0.0
    }
    set bits {}
    set integrator {}
    set vv 0.0
    set yv 0.0
    set high 0.0
    set step 0.0
    set clipped 0
    set total [llength $u]
    for {set n 0} {$n < $total} {incr n} {
        # B1, the input of n clocks ago, sampled on the set of its clock
        set k [expr {$n - $order}]
        set w [lindex $weight(input) [expr {$k % [llength $weight(input)]}]]
        set sum [expr {$k < 0 ? 0.0 : $w * [lindex $u $k]}]
        set r [expr {abs($w)}]

        # B2, the delayed bits, and B3, the held samples of v
        for {set t 1} {$t <= $order} {incr t} {
            set k [expr {$n - $t}]
            set w [lindex $weight(dac_$t) [expr {$k % [llength $weight(dac_$t)]}]]
            set sum [expr {$sum + $w * $y($k)}]
            set r [expr {$r + abs($w)}]
            set w [lindex $weight(shaping_$t) [expr {$k % [llength $weight(shaping_$t)]}]]
            set sum [expr {$sum + $w * $v($k)}]
            set r [expr {$r + abs($w)}]
        }

        # integrator and OTA swing
        lassign [integrate 1.0 [expr {$forget * $q}] $r $sum $cp $x $a ${-swing}] out x clip
        incr clipped $clip
        set q [expr {$out - $x}]
        set v($n) $out
        set high [expr {max($high, abs($out))}]
        set step [expr {max($step, abs($out - $v([expr {$n - 1}])))}]

        # comparator
        set y($n) [expr {$out + [lindex $noise $n] >= 0 ? 1.0 : -1.0}]
        lappend integrator $out
        if {$n >= $warmup} {
            lappend bits $y($n)
            set vv [expr {$vv + $out * $out}]
            set yv [expr {$yv + $out * $y($n)}]
        }
        unset v([expr {$n - $order}]) y([expr {$n - $order}])
    }

    # quantizer gain seen by the loop, <y v>/<v^2>
    set gain [expr {$vv > 0 ? $yv / $vv : Inf}]
    return [dict create bits $bits integrator $integrator swing $high step $step clipped $clipped gain $gain]
}

# The shared realisation: one OTA integrates e on C1 in phase A and v on C2 in phase B.
#   e[n] = e[n-1] + b1 u[n-2] + b ((m1 - s) y[n-1] + (m2 + s) y[n-2])
#   v[n] = v[n-1] + g e[n] + g b s y[n-1]
# With one input set, phase A takes b1 (u[n-1] - y[n-2]) instead.
# C1 floats holding its charge while the OTA serves C2, and the other way round. Unless
# the OTA's input is shorted in the non-overlap, its node carries its voltage from one
# phase into the next. Each phase's output starts from the level that the OTA held at
# the end of the phase before, or from the common mode when its output is shorted too.
proc dipsit::dsm::shared {o errors u noise a} {
    variable warmup
    dict with o {}
    set network [shared_network $o]
    dict for {name entry} $network {
        lassign $entry c sign
        set cap($name) [expr {$c * (1 + [dict get $errors $name])}]
        set sense($name) $sign
    }
    set inputs_b [expr {$cap(sample) + ([info exists cap(dac_b)] ? $cap(dac_b) : 0.0)}]
    set g ${-g}
    set forget [expr {1 - ${-leak}}]

    foreach k {-2 -1} {
        set y($k) 0.0
    }
    foreach phase {a b} {
        set held($phase) 0.0
        set state($phase) 0.0
        foreach name {swing step held cm} {
            set most($phase,$name) 0.0
        }
    }
    set capacitor {a c1 b c2}
    set x 0.0
    set level 0.0
    set bits {}
    set integrator {}
    set first {}
    set vv 0.0
    set yv 0.0
    set clipped 0
    set total [llength $u]
    for {set n 0} {$n < $total} {incr n} {
        foreach phase {a b} {
            if {$phase eq "a" && ${-sets} == 1} {
                # the input of one clock ago and the bit of two on the one input set
                set k [expr {$n - 1}]
                set inputs $cap(input)
                set charge [expr {$k < 0 ? 0.0 : $cap(input) * [lindex $u $k]}]
                set charge [expr {$charge - $cap(input) * $y([expr {$n - 2}])}]
            } elseif {$phase eq "a"} {
                # the input of two clocks ago on the set of its clock, and B2's phase-A taps
                set k [expr {$n - 2}]
                set set_name input_[expr {$k % 2}]
                set inputs $cap($set_name)
                set charge [expr {$k < 0 ? 0.0 : $cap($set_name) * [lindex $u $k]}]
                foreach {name delay} {dac_a1 1 dac_a2 2} {
                    if {[info exists cap($name)]} {
                        set inputs [expr {$inputs + $cap($name)}]
                        set charge [expr {$charge + $sense($name) * $cap($name) * $y([expr {$n - $delay}])}]
                    }
                }
            } else {
                # C2's input capacitor gives the e it sampled at the end of phase A
                set inputs $inputs_b
                set charge [expr {$cap(sample) * $state(a)}]
                if {[info exists cap(dac_b)]} {
                    set charge [expr {$charge + $sense(dac_b) * $cap(dac_b) * $y([expr {$n - 1}])}]
                }
            }
            set cf $cap([dict get $capacitor $phase])
            lassign [integrate $cf [expr {$forget * $held($phase)}] $inputs $charge ${-cp} \
                         [expr {${-short} ? 0.0 : $x}] $a ${-swing}] out x clip
            incr clipped $clip
            set held($phase) [expr {$cf * ($out - $x)}]
            set step [expr {abs($out - $state($phase))}]
            set from [expr {abs($out - $level)}]
            set size [expr {abs($out)}]
            if {$size > $most($phase,swing)} {
                set most($phase,swing) $size
                set most($phase,cm) $size
            }
            if {$step > $most($phase,step)} {
                set most($phase,step) $step
            }
            if {$from > $most($phase,held)} {
                set most($phase,held) $from
            }
            set state($phase) $out
            set level $out
        }
        set v $state(b)
        lappend first $state(a)

        # The comparator sees only the sign of v, so its noise is taken in units of v/g:
        # then g does not change the record.
        set y($n) [expr {$v + $g * [lindex $noise $n] >= 0 ? 1.0 : -1.0}]
        lappend integrator $v
        if {$n >= $warmup} {
            lappend bits $y($n)
            set vv [expr {$vv + $v * $v / ($g * $g)}]
            set yv [expr {$yv + $v / $g * $y($n)}]
        }
        unset y([expr {$n - 2}])
    }

    # quantizer gain seen by the loop, <y v/g>/<(v/g)^2>
    set gain [expr {$vv > 0 ? $yv / $vv : Inf}]
    # each phase's figures: its state's swing, its step from the state's last value, and
    # its step from where the OTA's output starts, the level held by the phase before or
    # the common mode when shorted
    set figures [dict create]
    foreach phase {a b} {
        foreach name {swing step held cm} {
            dict set figures $phase $name $most($phase,$name)
        }
    }
    set b [dict get $figures b]
    return [dict create bits $bits integrator $integrator first $first swing [dict get $b swing] \
        step [dict get $b step] phases $figures clipped $clipped gain $gain]
}

# one run measured: SQNR by the method of row 4
proc dipsit::dsm::record {args} {
    variable bin
    set result [run {*}$args]
    set measured [dipsit::spectrum::sndr [dict get $result bits] $bin]
    dict set result sqnr_db [dict get $measured sndr_db]
    return [dict remove $result bits integrator]
}

# median and 5th percentile of a list; the percentile by nearest rank, so for 20
# values it is the least
proc dipsit::dsm::statistics {values} {
    set n [llength $values]
    if {!$n} {
        error "dsm: no values to take a median of"
    }
    foreach x $values {
        number value $x
    }
    set sorted [lsort -real $values]
    set half [expr {$n / 2}]
    if {$n % 2} {
        set median [lindex $sorted $half]
    } else {
        set median [expr {([lindex $sorted [expr {$half - 1}]] + [lindex $sorted $half]) / 2.0}]
    }
    set rank [expr {int(ceil(0.05 * $n)) - 1}]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set squares 0.0
    foreach x $values {
        set squares [expr {$squares + ($x - $mean) ** 2}]
    }
    set spread [expr {$n > 1 ? sqrt($squares / ($n - 1)) : 0.0}]
    return [dict create median $median p5 [lindex $sorted $rank] least [lindex $sorted 0] \
        greatest [lindex $sorted end] spread $spread count $n]
}

# SEEDS runs from seed 1, their SQNR, swing and step summed up
proc dipsit::dsm::seeds {count args} {
    if {![string is integer -strict $count] || $count < 1} {
        error "dsm: seed count '$count' is not a whole number of 1 or more"
    }
    set sqnr {}
    set swing 0.0
    set step 0.0
    set clipped 0
    set gains {}
    set phases {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set r [record {*}$args -seed $seed]
        lappend sqnr [dict get $r sqnr_db]
        lappend gains [dict get $r gain]
        set swing [expr {max($swing, [dict get $r swing])}]
        set step [expr {max($step, [dict get $r step])}]
        incr clipped [dict get $r clipped]
        if {[dict exists $r phases]} {
            dict for {phase figures} [dict get $r phases] {
                dict for {name value} $figures {
                    if {[dict exists $phases $phase $name]} {
                        set value [expr {max($value, [dict get $phases $phase $name])}]
                    }
                    dict set phases $phase $name $value
                }
            }
        }
    }
    set result [dict merge [statistics $sqnr] [dict create values $sqnr swing $swing step $step clipped $clipped \
        gain [dict get [statistics $gains] median]]]
    if {[dict size $phases]} {
        dict set result phases $phases
    }
    return $result
}

# Report

proc dipsit::dsm::row {label s} {
    format "  %-8s %8.1f %8.1f %8.1f %7.1f %8.2f %8.2f %8.3f %7d" $label [dict get $s median] [dict get $s p5] \
        [dict get $s greatest] [dict get $s spread] [dict get $s swing] [dict get $s step] [dict get $s gain] \
        [dict get $s clipped]
}

proc dipsit::dsm::header {label} {
    format "  %-8s %8s %8s %8s %7s %8s %8s %8s %7s" $label median p5 greatest spread swing step gain clipped
}

# POINTS as {label options}, each over seeds 1 to COUNT; rows of lines and of numbers
proc dipsit::dsm::sweep {label points args} {
    variable count
    set lines [list [header $label]]
    set numbers {}
    foreach {name options} $points {
        set s [seeds $count {*}$args {*}$options]
        lappend lines [row $name $s]
        lappend numbers [list $name [dict get $s median] [dict get $s p5]]
    }
    return [list $lines $numbers]
}

proc dipsit::dsm::legend {} {
    variable count
    return [list "  SQNR in dB by the method of row 4 over seeds 1 to $count: median, 5th percentile" \
        "  (nearest rank, the least of $count), greatest and standard deviation (spread). swing is" \
        "  the largest |v| and step the largest change of v in one clock, both in units of the" \
        "  reference at b = 1. gain is the quantizer's <y v>/<v^2>, and clipped counts the" \
        "  clocks held at the swing limit."]
}

# the shared loop's phases: each state's swing and steps, greatest over the seeds
proc dipsit::dsm::phase_lines {s} {
    if {![dict exists $s phases]} {
        return {}
    }
    set lines [list "" [format "  %-26s %8s %8s %12s %12s" phase swing step "from held" "from CM"]]
    foreach {phase label} {a "A, e on C1" b "B, v on C2"} {
        set f [dict get $s phases $phase]
        lappend lines [format "  %-26s %8.3f %8.3f %12.3f %12.3f" $label [dict get $f swing] [dict get $f step] \
            [dict get $f held] [dict get $f cm]]
    }
    lappend lines "  step is the largest change of the phase's own state in one clock; from held is the" \
        "  largest move from the level that the OTA's output held at the end of the phase before," \
        "  from CM the largest from the common mode, where the output starts when it is shorted" \
        "  in the non-overlap. The swing and step in the row above are v's."
    return $lines
}

# the floor: one design point over seeds 1 to COUNT
proc dipsit::dsm::floor {count args} {
    set s [seeds $count {*}$args]
    set lines [list "Behavioural loop: [describe {*}$args]" [header ""] [row "" $s] {*}[phase_lines $s] \
        {*}[legend]]
    return [list $lines $s]
}

proc dipsit::dsm::mismatch {args} {
    variable sigmas
    variable ratios
    set points {}
    foreach sigma $sigmas {
        lappend points [format %g [expr {100 * $sigma}]] [list -sigma $sigma]
    }
    lassign [sweep "sigma %" $points {*}$args] lines first
    set lines [concat [list "Behavioural loop: [describe {*}$args]" "" \
        "SQNR against capacitor mismatch sigma, every capacitor its own error:"] $lines]

    # the B3 ratio, or the shared loop's g alone off its DAC tap
    set points {}
    if {[dict get [resolve {*}$args] -realisation] eq "shared"} {
        variable g_errors
        foreach error $g_errors {
            lappend points [format %g [expr {100 * $error}]] [list -errors [list sample $error]]
        }
        lassign [sweep "g off %" $points {*}$args] more second
        lappend lines "" "SQNR against an error of g alone (C2's input capacitor), no other mismatch:" {*}$more \
            {*}[legend]
        return [list $lines [dict create mismatch $first g $second]]
    }
    foreach a3 $ratios {
        lappend points $a3 [list -a3 $a3]
    }
    lassign [sweep a3 $points {*}$args] more second
    lappend lines "" "SQNR against the B3 ratio a3, no mismatch:" {*}$more {*}[legend]
    return [list $lines [dict create mismatch $first b3 $second]]
}

proc dipsit::dsm::levels {args} {
    variable levels
    set points {}
    foreach level $levels {
        lappend points $level [list -level $level]
    }
    lassign [sweep dBFS $points {*}$args] lines numbers
    return [list [concat [list "Behavioural loop: [describe {*}$args]" "" "SQNR against input level:"] \
        $lines [legend]] [dict create levels $numbers]]
}

# c = 2 + m1 in eighths with sum(m) = -1
proc dipsit::dsm::choices {args} {
    variable steps
    set points {}
    foreach c $steps {
        lappend points $c [list -m [list [expr {$c - 2}] [expr {1 - $c}]]]
    }
    lassign [sweep c $points {*}$args] lines numbers
    return [list [concat [list "Behavioural loop: [describe {*}$args]" "" \
        "SQNR of each c, m = (c - 2, 1 - c):"] $lines [legend]] \
        [dict create choices $numbers]]
}

# a PNG of one sweep by gnuplot; the title names the command that made it
proc dipsit::dsm::plot {file command xlabel numbers {logx 0}} {
    if {[auto_execok gnuplot] eq ""} {
        error "dsm: gnuplot is not on PATH, so $file cannot be drawn"
    }
    file mkdir [file dirname $file]
    set data [file rootname $file].dat
    set fh [open $data w]
    puts $fh "# made by $command"
    foreach row $numbers {
        puts $fh [join $row " "]
    }
    close $fh
    set script [join [list \
        "set terminal pngcairo size 720,480 font 'sans,11'" \
        "set output '$file'" \
        "set title 'Made by $command' noenhanced" \
        "set xlabel '$xlabel' noenhanced" \
        "set ylabel 'SQNR (dB), 20 seeds'" \
        "set grid" \
        "set key bottom left" \
        [expr {$logx ? "set logscale x" : "unset logscale x"}] \
        "plot '$data' using 1:2 with linespoints title 'median', '' using 1:3 with linespoints title '5th percentile'"] \
        \n]
    if {[catch {exec gnuplot << $script} message]} {
        error "dsm: gnuplot failed on $file: $message"
    }
    file delete $data
    if {![file exists $file] || [file size $file] == 0} {
        error "dsm: gnuplot wrote no $file"
    }
}
