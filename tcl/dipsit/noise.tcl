# Noise of the modulator referred to its input: kT/C, the OTA's white and flicker noise

namespace eval dipsit::noise {
    namespace export kt band capacitors white referral phase_white flicker_density flicker budget dbfs inband

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # the long-channel channel-noise factor; weak inversion gives n/2, about the same
    variable gamma [expr {2.0 / 3}]

    # the band of row 4's measure: bins 2 to 8 of a 4096-point record at fs
    variable fs 1e6

    # the budget lines of the design description, section Noise and gain budget, in dBFS
    variable lines_budget {thermal -97 flicker -103 quantisation -103 settling -103}
}

proc dipsit::noise::number {args} {
    dipsit::number noise {*}$args
}

# kt TEMP: kT in J at TEMP in C
proc dipsit::noise::kt {temp} {
    variable boltzmann
    number temperature $temp -273.15
    expr {$boltzmann * ($temp + 273.15)}
}

# band SHAPED: the share of a white per-clock variance that row 4 counts as noise in its
# bins 2 to 8, plain or seen through the first integrator's 1 - z^-1. The signal's bins
# are left out and the rest scaled by 7 over the bins used, so the count is seven bins
# of 2/N each.
proc dipsit::noise::band {shaped} {
    set n $dipsit::spectrum::points
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k $dipsit::spectrum::first} {$k <= $dipsit::spectrum::edge} {incr k} {
        set h [expr {$shaped ? pow(2 * sin($pi * $k / $n), 2) : 1.0}]
        set sum [expr {$sum + 2.0 / $n * $h}]
    }
    return $sum
}

# farads CAPS NAMES: the capacitances of CAPS named, each checked
proc dipsit::noise::farads {caps names} {
    set values {}
    foreach name $names {
        if {![dict exists $caps $name]} {
            error "noise: no capacitance $name"
        }
        lappend values [number "capacitance $name" [dict get $caps $name] 0]
    }
    foreach name $names value $values {
        if {$value == 0 && $name in {input c1 c2 ci sample}} {
            error "noise: capacitance $name must be more than 0"
        }
    }
    return $values
}

# capacitors REALISATION CAPS TEMP ?SETS?: each switched capacitor's kT/C referred to the
# differential input, as {name {variance V2 shaped 0|1}}. CAPS holds one half's
# capacitances in F. A capacitor is charged and emptied through switches once each a
# clock, kT/C each time, in both halves, so it puts 4 kT C of charge variance into its
# integrator a clock. Phase A's charge meets C1 as the input's does and is referred by
# Cin^2. Phase B's reaches v through C2 as g b1 times the input does, one clock of e
# later, so it is referred by (g b1 C2)^2 and shaped by the first integrator. With one
# input set (SETS 1) the input capacitor is phase A's DAC tap too, and there is no
# dac_a2. The paper's B3 needs a fresh sample of v for each tap (design review F3), so
# both sets count in full and unshaped.
proc dipsit::noise::capacitors {realisation caps temp {sets 2}} {
    set kt [kt $temp]
    set result [dict create]
    if {$sets ni {1 2} || ($sets == 1 && $realisation ne "shared")} {
        error "noise: sets '$sets' does not go with the $realisation realisation"
    }
    switch -- $realisation {
        shared {
            if {$sets == 1} {
                if {[dict exists $caps dac_a2]} {
                    error "noise: dac_a2 goes with two input sets"
                }
                lassign [farads $caps {input c1 c2 sample dac_b}] cin c1 c2 sample dac_b
                set phase_a [list input $cin]
            } else {
                lassign [farads $caps {input dac_a2 c1 c2 sample dac_b}] cin dac_a2 c1 c2 sample dac_b
                set phase_a [list input $cin dac_a2 $dac_a2]
            }
            set b1 [expr {$cin / $c1}]
            set g [expr {$sample / $c2}]
            foreach {name c} $phase_a {
                dict set result $name [dict create variance [expr {4 * $kt * $c / ($cin * $cin)}] shaped 0]
            }
            foreach {name c} [list sample $sample dac_b $dac_b] {
                dict set result $name [dict create variance [expr {4 * $kt * $c / pow($g * $b1 * $c2, 2)}] shaped 1]
            }
        }
        resampled {
            lassign [farads $caps {input dac_1 dac_2 shaping_0 shaping_1}] cin
            foreach name {input dac_1 dac_2 shaping_0 shaping_1} {
                set c [dict get $caps $name]
                dict set result $name [dict create variance [expr {4 * $kt * $c / ($cin * $cin)}] shaped 0]
            }
        }
        default {
            error "noise: realisation '$realisation' is neither resampled nor shared"
        }
    }
    return $result
}

# white -beta B -load F -nf F -temp C: the variance of the OTA's white noise, both halves,
# at the summing node when the phase ends. The input-referred density 8 kT gamma nf/gm
# passes the closed loop's bandwidth beta gm/load, a noise bandwidth of beta gm/(4 load),
# so gm cancels: 2 kT gamma nf beta/load. This is beta^2 times the output's kT/(beta C_L)
# form; the integrating capacitor keeps the summing node's share.
proc dipsit::noise::white {args} {
    variable gamma
    set o [dipsit::settling::options $args {-beta -load -nf -temp} {}]
    set beta [number "feedback factor" [dict get $o -beta] 0 1]
    set load [number load [dict get $o -load] 0]
    set nf [number "noise factor" [dict get $o -nf] 1]
    if {$beta == 0 || $load == 0} {
        error "noise: the feedback factor and the load must be more than 0"
    }
    expr {2 * [kt [dict get $o -temp]] * $gamma * $nf * $beta / $load}
}

# referral REALISATION CAPS: for each phase, what a voltage on its summing node and one on
# its integrator's output are worth at the differential input, and whether the first
# integrator shapes them. CAPS holds the summing nodes' capacitance beside the
# integrating capacitor (sum_a, sum_b or sum, the pair's gate included). An error v_x
# left on a summing node stays on the integrating capacitor as sum v_x. Phase A's output
# is e, worth 1/b1 of the input; phase B's is v, worth g b1 of it one clock of e later.
proc dipsit::noise::referral {realisation caps} {
    switch -- $realisation {
        shared {
            lassign [farads $caps {input c1 c2 sample sum_a sum_b}] cin c1 c2 sample sum_a sum_b
            set gb1 [expr {$sample / $c2 * $cin / $c1}]
            return [dict create \
                a [dict create node [expr {$sum_a / $cin}] output [expr {$c1 / $cin}] shaped 0] \
                b [dict create node [expr {$sum_b / $c2 / $gb1}] output [expr {1 / $gb1}] shaped 1]]
        }
        resampled {
            lassign [farads $caps {input ci sum}] cin ci sum
            return [dict create integrating [dict create node [expr {$sum / $cin}] output [expr {$ci / $cin}] shaped 0]]
        }
        default {
            error "noise: realisation '$realisation' is neither resampled nor shared"
        }
    }
}

# phase_white REALISATION CAPS PHASES NF TEMP: the OTA's white noise referred to the
# input, as {name {variance V2 shaped 0|1}}. PHASES gives each phase's feedback factor
# beta and noise load. Each phase's summing-node error is referred by referral, and in
# the shared realisation C2's input capacitor also takes phase A's v_x into v, g times.
proc dipsit::noise::phase_white {realisation caps phases nf temp} {
    set result [dict create]
    set paths [referral $realisation $caps]
    dict for {phase path} $paths {
        set p [dict get $phases $phase]
        set variance [white -beta [dict get $p beta] -load [dict get $p load] -nf $nf -temp $temp]
        dict set result ota_$phase [dict create variance [expr {pow([dict get $path node], 2) * $variance}] \
                                        shaped [dict get $path shaped]]
        if {$phase eq "a"} {
            set g [expr {[dict get $caps sample] / [dict get $caps c2]}]
            dict set result ota_a_sampled [dict create variance [expr {pow($g * [dict get $paths b output], 2) * $variance}] shaped 1]
        }
    }
    return $result
}

# flicker_density DEVICE -w UM -l UM -gmid G -temp C -n N -noia X -ef E -toxe M:
# the gate-referred flicker density of one device at 1 Hz, in V2/Hz, to be divided by
# f^ef. It is the kit's BSIM4 weak-inversion term (fnoimod 1), NOIA kT ID^2/(W L f^EF
# N*^2 1e10) with N* = n kT Coxe/q^2, over gm^2. The full model holds the strong-inversion
# term in parallel, so this bounds the kit's figure from above.
proc dipsit::noise::flicker_density {args} {
    variable charge
    set o [dipsit::settling::options $args {-w -l -gmid -temp -n -noia -ef -toxe} {}]
    foreach {key name} {-w W -l L -gmid gm/ID -n "slope factor" -noia NOIA -toxe TOXE} {
        if {[number $name [dict get $o $key] 0] == 0} {
            error "noise: $name must be more than 0"
        }
    }
    set kt [kt [dict get $o -temp]]
    set coxe [expr {3.9 * 8.8541878128e-12 / [dict get $o -toxe]}]
    set nstar [expr {[dict get $o -n] * $kt * $coxe / ($charge * $charge)}]
    set area [expr {[dict get $o -w] * [dict get $o -l] * 1e-12}]
    expr {[dict get $o -noia] * $kt / ($area * $nstar * $nstar * 1e10 * pow([dict get $o -gmid], 2))}
}

# inband_flicker DENSITY EF SHAPED: the power in row 4's bins of a density DENSITY/f^EF
proc dipsit::noise::inband_flicker {density ef shaped} {
    variable fs
    set n $dipsit::spectrum::points
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k $dipsit::spectrum::first} {$k <= $dipsit::spectrum::edge} {incr k} {
        set f [expr {$k * $fs / $n}]
        set h [expr {$shaped ? pow(2 * sin($pi * $k / $n), 2) : 1.0}]
        set sum [expr {$sum + $density / pow($f, $ef) * $h * $fs / $n}]
    }
    return $sum
}

# flicker DEVICES GM TEMP ?SHAPED?: each device's in-band flicker noise at the OTA's
# input, V2, as {name power}, plain or through 1 - z^-1. DEVICES holds {name {model w l
# nf gmid gm n}} with W and L in um; a device's gate noise reaches the input by its gm
# over the pair's GM. The pair's two halves and each mirrored pair are listed device
# by device.
proc dipsit::noise::flicker {devices gm temp {shaped 0}} {
    number "pair gm" $gm 0
    if {$gm == 0} {
        error "noise: the pair's gm must be more than 0"
    }
    set result [dict create]
    dict for {name d} $devices {
        set finger [expr {[dict get $d w] / [dict get $d nf]}]
        set card [dipsit::kit::card_values [dict get $d model] $finger [dict get $d l] {noia ef toxe}]
        set density [flicker_density -w [dict get $d w] -l [dict get $d l] -gmid [dict get $d gmid] \
                         -temp $temp -n [dict get $d n] -noia [dict get $card noia] -ef [dict get $card ef] \
                         -toxe [dict get $card toxe]]
        set power [inband_flicker $density [dict get $card ef] $shaped]
        dict set result $name [expr {$power * pow([dict get $d gm] / $gm, 2)}]
    }
    return $result
}

# dbfs POWER FULL_SCALE: a power in V2 against a sine of peak FULL_SCALE
proc dipsit::noise::dbfs {power full_scale} {
    if {$power <= 0} {
        return -Inf
    }
    expr {10 * log10($power / ($full_scale * $full_scale / 2.0))}
}

# budget LINES: the sum of lines given in dBFS, in dBFS
proc dipsit::noise::budget {lines} {
    set sum 0.0
    dict for {name value} $lines {
        number "line $name" $value -Inf 0
        if {$value > -Inf} {
            set sum [expr {$sum + pow(10, $value / 10.0)}]
        }
    }
    if {$sum == 0} {
        return -Inf
    }
    expr {10 * log10($sum)}
}

# inband TERMS: the in-band power of {name {variance shaped}} terms, V2
proc dipsit::noise::inband {terms} {
    set sum 0.0
    dict for {name term} $terms {
        set sum [expr {$sum + [dict get $term variance] * [band [dict get $term shaped]]}]
    }
    return $sum
}
