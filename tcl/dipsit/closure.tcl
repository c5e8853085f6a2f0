# Closure of the modulator: design points of both realisations against rows 2, 4, 5 and 6

namespace eval dipsit::closure {
    namespace export template points evaluate choose run

    # the loops of a run by their options, and the folder of the package's parent
    variable loops [dict create]
    variable library [file dirname [file dirname [file normalize [info script]]]]

    # The OTA that a design point would have: each role at a gm/ID set at tt and 27 C,
    # its L from today's sizes, and its current density kept at every other point. The
    # folding sources carry fold times the tail, so the slew current is (2 fold - 1)
    # times the tail. The cascodes sit at the gm/ID of the device under them.
    variable roles {
        pair        {model nfet_01v8_lvt gmid 18 vds 0.3 vsb 0.2}
        fold_source {model pfet_01v8_lvt gmid 14 vds 0.3 vsb 0}
        pcascode    {model pfet_01v8_lvt gmid 14 vds 0.3 vsb 0.3}
        sink        {model nfet_01v8_lvt gmid 14 vds 0.3 vsb 0}
    }
    variable fold 1

    # the output's own capacitance, a target for the OTA sizing (design review F4)
    variable cout 0.3e-12

    # The input's and the reference's common mode, mid-supply at 1.2 V. With one input
    # set they must be equal, or each phase A puts Cin times their difference on the
    # summing nodes (design description, section The one-set variant and its common mode).
    variable common_mode 0.6

    # Current outside the OTA's core: today's bias, CMFB and replica branches (design
    # review F4), the bias current fed in, and about C V f of 3 pF of gates and wires at
    # 1.2 V and 1 MHz for the comparator, the flip-flops, the phase logic and the switch
    # drivers.
    variable overhead 12e-6
    variable ibias 1e-6
    variable logic 4e-6

    # Area beside the capacitors: today's dipsit_ota (design review, run A) and as much
    # again for the switches, the comparator, the flip-flops and the wiring. A unit's pitch
    # in the array is its side and 2 um for the MIM spacing and the top plate's wiring.
    variable ota_area 11885
    variable other_area 11885
    variable pitch 2

    # the phase integrates for 475 ns of its 500 ns, 25 ns kept for the non-overlap
    variable phase_time 475e-9

    # the settling search and the table: the model's step count, the current's range and
    # resolution; the chosen point is checked again with the model's own count
    variable search_steps 200
    variable current_range {2e-6 400e-6}
    variable resolution 1.01

    # row 4 by budget: no point under 85 dB at the worst corner point, about two of one
    # record's 2.7 dB scatters over row 4's 80 dB, where the design aims at a mean of
    # 88 dB (design description, section How SNDR is measured)
    variable sndr_floor 85

    # the signal of row 4, and the OTA gains the loop runs at: today's at its worst
    # point (datasheet, run C) and a lower one for the gain target
    variable level -6
    variable gains {59.7 50}
}

proc dipsit::closure::number {args} {
    dipsit::number closure {*}$args
}

# role_devices FILE: the first device of each role of dipsit_ota in its sizes file
proc dipsit::closure::role_devices {file} {
    set sizes [dipsit::sizes::load $file]
    set devices [dict create]
    dict for {name entry} $sizes {
        if {[dict exists $entry role] && [dict exists $entry l] && ![dict exists $devices [dict get $entry role]]} {
            dict set devices [dict get $entry role] $entry
        }
    }
    return $devices
}

# corner_points ROOT: the fifteen points of row 2, each with its table
proc dipsit::closure::corner_points {root tables} {
    set points {}
    foreach {name point} [dipsit::settling::points $root] {
        set file [file join $tables [lindex [split $name /] 0].tcl]
        if {![file readable $file]} {
            error "closure: no table $file"
        }
        lappend points $name $point
    }
    return $points
}

# template ROOT TABLES ?OTA_SIZES? ?RUN?: the roles' current densities set at tt and
# 27 C, and at each corner point their gm/ID and fT at that density, the OTA's
# differential swing, 2 (VDD/2 - 2 * 2/(gm/ID)) of the weaker stack, and the second
# pole's delays from one operating point of the devices run in the folder RUN
proc dipsit::closure::template {root tables {ota_sizes ""} {run build/closure}} {
    variable roles
    if {$ota_sizes eq ""} {
        set ota_sizes [file join $root design ota.sizes.tcl]
    }
    set devices [role_devices $ota_sizes]
    set loaded [dict create]
    set points [corner_points $root $tables]
    foreach {name point} $points {
        set corner [lindex [split $name /] 0]
        if {![dict exists $loaded $corner]} {
            dict set loaded $corner [dipsit::tables::load [file join $tables $corner.tcl]]
        }
    }
    if {![dict exists $loaded tt]} {
        error "closure: the roles are set at tt, and there is no table of tt"
    }
    set density [dict create]
    set roles_l [dict create]
    dict for {role r} $roles {
        if {![dict exists $devices $role]} {
            error "closure: $ota_sizes has no device of role $role"
        }
        dict set r l [dict get $devices $role l]
        dict set roles_l $role $r
        dict with r {
            set found [dipsit::tables::lookup [dict get $loaded tt] $model $l $vds $vsb 27 $gmid]
        }
        dict set density $role [dict get $found idw]
    }
    set result [dict create]
    foreach {name point} $points {
        set table [dict get $loaded [lindex [split $name /] 0]]
        set temp [dict get $point temp]
        set p [dict create point $point]
        dict for {role r} $roles_l {
            dict with r {
                set at [dipsit::tables::at_idw $table $model $l $vds $vsb $temp [dict get $density $role]]
            }
            dict set p $role [dict create gmid [dict get $at gmid] ft [dict get $at ft] vgs [dict get $at vgs] \
                                   idw [dict get $density $role] model [dict get $r model] l [dict get $r l] \
                                   vds [dict get $r vds] vsb [dict get $r vsb] \
                                   n [slope $table [dict get $r model] [dict get $r l] [dict get $r vds] $temp]]
        }
        set vdd [dict get $point vdd]
        set stack [expr {2 * 2.0 / min([dict get $p sink gmid], [dict get $p fold_source gmid])}]
        dict set p swing [expr {2 * ($vdd / 2 - $stack)}]
        dict set result $name $p
    }
    delays $root $result $devices [file normalize [file join $root $run poles]]
}

# delays ROOT TEMPLATE DEVICES RUN: each corner point of TEMPLATE with the figures per
# ampere of the devices at the folding node, from one ngspice operating point of the
# pair, a folding source and a cascode at their densities. Each device takes today's
# width and fingers of its role in DEVICES, as a capacitance per ampere at a density
# hardly depends on the width.
proc dipsit::closure::delays {root template devices run} {
    set runs {}
    set names {}
    dict for {name p} $template {
        set point [dict get $p point]
        set vdd [dict get $point vdd]
        set lines [dipsit::spice::header $point]
        lappend lines "vdd vdd 0 $vdd"
        set controls {}
        foreach role {pair fold_source pcascode} {
            set r [dict get $p $role]
            dict with r {}
            set device [dict get $devices $role]
            set size "w=[dict get $device w] l=[dict get $device l] nf=[dict get $device nf]"
            if {[string match nfet* $model]} {
                set source $vsb
                set gate [expr {$vsb + $vgs}]
                set drain [expr {$vsb + $vds}]
                set body 0
            } else {
                set source [expr {$vdd - $vsb}]
                set gate [expr {$source - $vgs}]
                set drain [expr {$source - $vds}]
                set body vdd
            }
            lappend lines "vs_$role s_$role 0 $source" "vg_$role g_$role 0 $gate" "vd_$role d_$role 0 $drain" \
                "x_$role d_$role g_$role s_$role $body sky130_fd_pr__$model $size"
            foreach q {id gm gmbs cdd capbd css capbs cds cdg} {
                lappend controls "let ${role}_$q = abs(@m.x_$role.msky130_fd_pr__$model\[$q\])" "print ${role}_$q"
            }
        }
        lappend lines ".control" "op" {*}$controls ".endc" ".end" ""
        lappend runs [file join $run [string map {/ _} $name]] [join $lines \n]
        lappend names $name
    }
    set results [dipsit::spice::batch $runs]
    foreach name $names figures $results {
        set per [dict create]
        foreach role {pair fold_source pcascode} {
            set id [dict get $figures ${role}_id]
            if {$id <= 0} {
                error "closure: the $role carried no current at $name"
            }
            foreach q {gm gmbs cdd capbd css capbs cds cdg} {
                dict set per $role $q [expr {[dict get $figures ${role}_$q] / $id}]
            }
        }
        dict set template $name delays $per
    }
    return $template
}

# pole P FOLD: the second pole in rad/s of the template at a corner point, its folding
# sources carrying FOLD times the tail, from the delays of its devices per ampere of
# the tail. At a fixed density each term scales with the current, so the pole does not
# depend on the tail.
proc dipsit::closure::pole {p fold} {
    if {$fold <= 0.5} {
        error "closure: a folding current of $fold of the tail leaves the cascodes no current"
    }
    dict with p delays {}
    set cascode [expr {$fold - 0.5}]
    set node [expr {$fold * ([dict get $fold_source cdd] + [dict get $fold_source capbd]) \
                        + 0.5 * ([dict get $pair cdd] + [dict get $pair capbd]) \
                        + $cascode * ([dict get $pcascode css] + [dict get $pcascode capbs])}]
    dipsit::settling::delay_pole $node [expr {$cascode * [dict get $pcascode cds]}] \
        [expr {$cascode * ([dict get $pcascode gm] + [dict get $pcascode gmbs])}] \
        [expr {0.5 * [dict get $pair cdg]}] [expr {0.5 * [dict get $pair gm]}]
}

# slope TABLE MODEL L VDS TEMP: the slope factor n from the table's largest gm/ID, which
# is 1/(n kT/q) in weak inversion
proc dipsit::closure::slope {table model l vds temp} {
    set peak 0.0
    foreach vgs {0.08 0.16 0.24 0.32} {
        set peak [expr {max($peak, [dict get [dipsit::tables::at_vgs $table $model $l $vds 0 $temp $vgs] gmid])}]
    }
    expr {$dipsit::noise::charge / ([dipsit::noise::kt $temp] * $peak)}
}

# ota P TAIL COUT CUNIT FOLD: the OTA of a design point at one corner point for a tail
# current, its folding sources carrying FOLD times the tail, with its second pole
proc dipsit::closure::ota {p tail cout cunit fold} {
    set pair [dict get $p pair]
    set gm [expr {[dict get $pair gmid] * $tail / 2}]
    set fold_current [expr {$fold * $tail}]
    set sink_current [expr {$fold_current - $tail / 2}]
    set gm_fold [expr {[dict get $p fold_source gmid] * $fold_current}]
    set gm_sink [expr {[dict get $p sink gmid] * $sink_current}]
    dict create gm $gm slew [expr {(2 * $fold - 1) * $tail}] tail $tail pole [pole $p $fold] \
        cin [expr {$gm / (2 * acos(-1) * [dict get $pair ft])}] cout $cout cunit $cunit \
        nf [expr {1 + ($gm_fold + $gm_sink) / $gm}] \
        currents [dict create pair [expr {$tail / 2}] fold_source $fold_current sink $sink_current] \
        gms [dict create pair $gm fold_source $gm_fold sink $gm_sink]
}

# sizes POINT: the capacitor network of a design point in units, as a sizes file holds it
proc dipsit::closure::sizes {point} {
    set c [dict get $point c]
    set m1 [expr {$c - 2}]
    set m2 [expr {1 - $c}]
    set cin [dict get $point cin]
    set k [dict get $point k]
    set b [expr {1.0 / $k}]
    set ci [expr {$cin * $k}]
    if {[dict get $point realisation] eq "resampled"} {
        return [dict create \
            ci        [dict create model cap_mim_m3_1 units $ci role integrating] \
            input_0   [dict create model cap_mim_m3_1 units $cin role input on even] \
            input_1   [dict create model cap_mim_m3_1 units $cin role input on odd] \
            dac_1     [dict create model cap_mim_m3_1 units [expr {$b * abs($m1) * $ci}] role dac on {even odd}] \
            dac_2     [dict create model cap_mim_m3_1 units [expr {$b * abs($m2) * $ci}] role dac on {even odd}] \
            shaping_0 [dict create model cap_mim_m3_1 units $ci role shaping on {even odd}] \
            shaping_1 [dict create model cap_mim_m3_1 units $ci role shaping on {even odd}]]
    }
    set c2 [expr {[dict get $point c2] * $ci}]
    set g [dict get $point g]
    set sizes [dict create c1 [dict create model cap_mim_m3_1 units $ci role integrating phase a]]
    if {[dict get $point sets] == 1} {
        dict set sizes input [dict create model cap_mim_m3_1 units $cin role input phase a]
    } else {
        dict set sizes input_0 [dict create model cap_mim_m3_1 units $cin role input phase a on even]
        dict set sizes input_1 [dict create model cap_mim_m3_1 units $cin role input phase a on odd]
        dict set sizes dac_a2 [dict create model cap_mim_m3_1 units [expr {$b * abs($m1 + $m2) * $ci}] role dac phase a]
    }
    dict merge $sizes [dict create \
        c2      [dict create model cap_mim_m3_1 units $c2 role integrating phase b] \
        sample  [dict create model cap_mim_m3_1 units [expr {$g * $c2}] role sample phase b loads a] \
        dac_b   [dict create model cap_mim_m3_1 units [expr {$g * $b * abs($m1) * $c2}] role dac phase b]]
}

# draw SIZES SIDE: the capacitors of SIZES as they are drawn with a square unit of SIDE
# um: the whole units of each, and what is left of a unit as one square plate of its own
# whose capacitance at the kit's nominal setting comes nearest to it
proc dipsit::closure::draw {sizes side} {
    set unit [dipsit::kit::mim $side $side nominal]
    dict map {name entry} $sizes {
        set units [dict get $entry units]
        set count [expr {round($units)}]
        if {abs($units - $count) > 1e-9 * max(1, $count)} {
            set count [expr {int(floor($units))}]
        }
        set drawn [dict create model [dict get $entry model]]
        if {$count >= 1} {
            dict set drawn units $count
        }
        set rest [expr {$units - $count}]
        if {$rest > 1e-9 * max(1, $count)} {
            if {[catch {dipsit::kit::mim_side [expr {$rest * $unit}] nominal} plate]} {
                error "closure: $name of [format %g $units] units: $plate"
            }
            dict set drawn w $plate
            dict set drawn l $plate
        }
        dict merge $drawn [dict remove $entry model units]
    }
}

# network POINT ?CAP?: the phases' networks of a design point as drawn, in units at the
# kit's capacitor setting CAP, as settling reads them, with the loop rebuilt from them
proc dipsit::closure::network {point {cap nominal}} {
    set side [dict get $point unit]
    set drawn [draw [sizes $point] $side]
    set label "design point [dict get $point name]"
    set units [dipsit::settling::units $label $drawn [list $side $side] $cap]
    if {[dict get $point realisation] eq "resampled"} {
        set net [dipsit::settling::resampled_design $label $drawn $units]
    } else {
        set net [dipsit::settling::shared_design $label $drawn $units]
    }
    dict merge [dict create realisation [dict get $point realisation]] $net \
        [dict create full_scale [dict get $point fs] units $units drawn $drawn]
}

# networks POINT SETTINGS: the networks of a design point at each capacitor setting
proc dipsit::closure::networks {point settings} {
    set nets [dict create]
    foreach cap $settings {
        dict set nets $cap [network $point $cap]
    }
    return $nets
}

# settings TEMPLATE: the kit's capacitor settings of the corner points, in their order
proc dipsit::closure::settings {template} {
    set settings {}
    dict for {name p} $template {
        if {[dict get $p point cap] ni $settings} {
            lappend settings [dict get $p point cap]
        }
    }
    return $settings
}

# loop_options NET GAIN: the behavioural loop's options for a network at an OTA gain in dB
proc dipsit::closure::loop_options {net gain} {
    variable level
    concat [dipsit::settling::loop_options $net] -gain $gain -level $level
}

# loop NET GAIN: the behavioural loop of a network at an OTA gain, over seeds 1 to 20,
# kept for the run
proc dipsit::closure::loop {net gain} {
    variable loops
    set options [loop_options $net $gain]
    if {![dict exists $loops $options]} {
        dict set loops $options [dipsit::dsm::seeds $dipsit::dsm::count {*}$options]
    }
    dict get $loops $options
}

# prepare_loops LIST: the loops of a list of option sets, each in a tclsh of its own
# side by side, as they take most of the closure's time
proc dipsit::closure::prepare_loops {list} {
    variable loops
    variable library
    set channels {}
    foreach options [lsort -unique $list] {
        if {[dict exists $loops $options]} {
            continue
        }
        set script [list apply {{library count options} {
            lappend ::auto_path $library
            package require dipsit
            puts [list [dipsit::dsm::seeds $count {*}$options]]
        }} $library $dipsit::dsm::count $options]
        lappend channels $options [open |[list [info nameofexecutable] << $script 2>@1] r]
    }
    foreach {options channel} $channels {
        set text [read $channel]
        if {[catch {close $channel} message]} {
            error "closure: the loop with $options failed: $message"
        }
        if {[catch {lindex $text 0} result] || [catch {dict get $result median}]} {
            error "closure: the loop with $options printed no figures: [string range $text 0 200]"
        }
        dict set loops $options $result
    }
}

# state_swing LOOP: the largest swing of any state of the loop, in units of the full scale
proc dipsit::closure::state_swing {loop} {
    set swing [dict get $loop swing]
    if {[dict exists $loop phases]} {
        dict for {phase f} [dict get $loop phases] {
            set swing [expr {max($swing, [dict get $f swing])}]
        }
    }
    return $swing
}

# settle POINTS NETS LOOPS TAIL COUT FOLD LIMIT PHASES ORDER: whether every corner point's
# phases meet row 2's limit at a tail current, each point with the network and loop of
# its capacitor setting, the corner points taken in ORDER so that the last failure is
# tried first; returns {ok first_failure errors}, errors the {point phase error} that
# were found
proc dipsit::closure::settle {points nets loops tail cout fold limit phases order} {
    variable search_steps
    set errors {}
    foreach name $order {
        set p [dict get $points $name]
        set cap [dict get $p point cap]
        set ota [ota $p $tail $cout [dict get $p cunit] $fold]
        set cases [dipsit::settling::cases [dict get $nets $cap] [dict get $loops $cap] $ota]
        foreach phase $phases {
            set m [dipsit::settling::model $ota [dict get $cases $phase] "" $search_steps]
            lappend errors [list $name $phase [dict get $m error_pct]]
            if {[dict get $m error_pct] > $limit} {
                return [list 0 $name $errors]
            }
        }
    }
    return [list 1 "" $errors]
}

# needed POINTS NETS LOOPS COUT FOLD LIMIT PHASES: the least tail current at which the PHASES
# meet row 2's limit at every corner point, by bisection in ln of the current; Inf if
# the range's top does not. The bisection holds only if each error falls as the current
# rises, so a point and phase whose error rises between two currents tried is refused.
# A rise that stays under a tenth of the limit cannot move the crossing and passes: a
# second pole near the crossover rings, and the error read at one instant then wobbles
# with the current far under the limit.
proc dipsit::closure::needed {points nets loops cout fold limit phases} {
    variable current_range
    variable resolution
    lassign $current_range low high
    set order [dict keys $points]
    set tried [dict create]
    lassign [settle $points $nets $loops $high $cout $fold $limit $phases $order] ok failed errors
    if {!$ok} {
        return Inf
    }
    set tried [record $tried $high $errors]
    while {$high / $low > $resolution} {
        set mid [expr {sqrt($low * $high)}]
        lassign [settle $points $nets $loops $mid $cout $fold $limit $phases $order] ok failed errors
        set tried [record $tried $mid $errors]
        if {$ok} {
            set high $mid
        } else {
            set low $mid
            set order [concat [list $failed] [lsearch -all -inline -not -exact $order $failed]]
        }
    }
    monotone $tried [expr {$limit / 10}]
    return $high
}

# record TRIED CURRENT ERRORS: TRIED with the errors found at a current, by point and phase
proc dipsit::closure::record {tried current errors} {
    foreach e $errors {
        lassign $e name phase error
        dict lappend tried [list $name $phase] [list $current $error]
    }
    return $tried
}

# monotone TRIED FLOOR: an error naming the first point and phase whose error rises with
# the current among the currents tried, to FLOOR or more
proc dipsit::closure::monotone {tried floor} {
    dict for {key list} $tried {
        lassign $key name phase
        set previous ""
        foreach pair [lsort -real -index 0 $list] {
            lassign $pair current error
            if {$previous ne ""} {
                lassign $previous low_current low_error
                if {$error > $low_error * (1 + 1e-6) && $error >= $floor} {
                    return -code error -errorcode {DIPSIT CLOSURE MONOTONE} \
                        [format "the error of phase %s at %s rises from %.4g %% at %.4g uA to %.4g %% at %.4g uA" \
                             [string toupper $phase] $name $low_error [expr {1e6 * $low_current}] $error \
                             [expr {1e6 * $current}]]
                }
            }
            set previous $pair
        }
    }
}

# the design points: one axis changed at a time from each realisation's base, and the
# variant with one input set, which also gives phase A's DAC tap
proc dipsit::closure::points {} {
    set shared {realisation shared fs 0.9 unit 16 cin 2 k 8 g 0.25 c2 0.5 c 0.375 fold 1 sets 2}
    set resampled {realisation resampled fs 0.6 unit 16 cin 1 k 8 g 1 c2 1 c 0.375 fold 1 sets 2}
    set points [list S0 $shared]
    set i 0
    foreach {key values} {fs {0.6 0.75} cin {1 3} k {4} g {0.5} c2 {0.25} c {0.25 0.5} unit {12 20} fold {0.75}} {
        foreach value $values {
            lappend points S[incr i] [dict replace $shared $key $value]
        }
    }
    set i -1
    foreach change {{} {cin 1} {unit 20 cin 1} {unit 12 cin 2}} {
        lappend points V[incr i] [dict merge $shared {sets 1} $change]
    }
    set i -1
    foreach change {{} {cin 2} {cin 4} {fs 0.9 cin 2}} {
        lappend points P[incr i] [dict merge $resampled $change]
    }
    return $points
}

# caps NET CUNIT CIN_PAIR: one half's capacitances in F at a corner point, for noise,
# with the summing nodes' capacitance beside the integrating capacitor, the pair's gate
# included
proc dipsit::closure::caps {net cunit cin_pair} {
    set caps [dict create]
    dict for {name value} [dict get $net units] {
        dict set caps $name [expr {$value * $cunit}]
    }
    if {![dict exists $caps input]} {
        dict set caps input [dict get $caps input_0]
    }
    dict for {phase network} [dict get $net phases] {
        set key [expr {$phase eq "integrating" ? "sum" : "sum_$phase"}]
        dict set caps $key [expr {[dict get $network cs] * $cunit + $cin_pair}]
    }
    return $caps
}

# noise_phases NET OTA CUNIT: each phase's feedback factor and noise load, the modulator's
# own loads without row 2's 2 pF
proc dipsit::closure::noise_phases {net ota cunit} {
    set phases [dict create]
    dict for {phase network} [dict get $net phases] {
        set n [dipsit::settling::network -ci [expr {[dict get $network ci] * $cunit}] \
                   -cs [expr {[dict get $network cs] * $cunit + [dict get $ota cin]}] \
                   -cload [expr {[dict get $network loads] * $cunit + [dict get $ota cout]}]]
        dict set phases $phase [dict create beta [dict get $n beta] load [dict get $n load]]
    }
    return $phases
}

# template_devices P OTA: the OTA's pair, folding sources and sinks at one corner point,
# each with its width from its current and density, for the flicker noise
proc dipsit::closure::template_devices {p ota} {
    set devices [dict create]
    foreach role {pair fold_source sink} {
        set r [dict get $p $role]
        set w [expr {[dict get $ota currents $role] / [dict get $r idw]}]
        set nf [expr {max(1, int(ceil($w / 10.0)))}]
        foreach side {p n} {
            dict set devices ${role}_$side [dict create model [dict get $r model] w $w l [dict get $r l] nf $nf \
                                                 gmid [dict get $r gmid] gm [dict get $ota gms $role] n [dict get $r n]]
        }
    }
    return $devices
}

# lines POINT NET LOOP P OTA CASES: the four budget lines of a design point at one corner point
# in dBFS, with the terms behind them
proc dipsit::closure::lines {point net loop p ota cases} {
    variable phase_time
    variable level
    set temp [dict get $p point temp]
    set cunit [dict get $p cunit]
    set fs [dict get $point fs]
    set realisation [dict get $point realisation]
    set caps [caps $net $cunit [dict get $ota cin]]
    set ktc [dipsit::noise::capacitors $realisation $caps $temp [dict get $net sets]]
    set white [dipsit::noise::phase_white $realisation $caps [noise_phases $net $ota $cunit] [dict get $ota nf] $temp]
    set thermal [expr {[dipsit::noise::inband $ktc] + [dipsit::noise::inband $white]}]

    # flicker and the error left at each phase's end, counted as white at the phase's
    # largest step every clock, along each phase's path to the input
    set paths [dipsit::noise::referral $realisation $caps]
    set devices [template_devices $p $ota]
    set plain [dipsit::noise::flicker $devices [dict get $ota gm] $temp]
    set flicker_ota [tcl::mathop::+ {*}[dict values $plain]]
    set flicker 0.0
    set settling 0.0
    dict for {phase path} $paths {
        set per_device [expr {[dict get $path shaped] ? [dipsit::noise::flicker $devices [dict get $ota gm] $temp 1] : $plain}]
        set flicker [expr {$flicker + [tcl::mathop::+ {*}[dict values $per_device]] * pow([dict get $path node], 2)}]
        set m [dipsit::settling::model $ota [dict get $cases $phase] $phase_time $dipsit::closure::search_steps]
        set error [expr {[dict get $m error_pct] / 100 * [dict get $cases $phase step] * [dict get $path output]}]
        set settling [expr {$settling + $error * $error * [dipsit::noise::band [dict get $path shaped]]}]
    }
    set gain_a [dict get [lindex [dict values $paths] 0] node]

    set lines [dict create thermal [dipsit::noise::dbfs $thermal $fs] flicker [dipsit::noise::dbfs $flicker $fs] \
                   quantisation [expr {$level - [dict get $loop median]}] settling [dipsit::noise::dbfs $settling $fs]]
    set sum [dipsit::noise::budget $lines]
    set rms [expr {sqrt($thermal + $flicker)}]
    dict create lines $lines sum $sum sndr [expr {$level - $sum}] rms $rms \
        ktc [dipsit::noise::dbfs [dipsit::noise::inband $ktc] $fs] white [dipsit::noise::dbfs [dipsit::noise::inband $white] $fs] \
        flicker_ota $flicker_ota noise_gain $gain_a devices $plain
}

# area DRAWN POINT: the MIM area of both halves and the core's estimate in um2, a plate
# of its own in a cell of its own
proc dipsit::closure::area {drawn point} {
    variable pitch
    variable ota_area
    variable other_area
    set side [expr {[dict get $point unit] + $pitch}]
    set half 0.0
    dict for {name entry} $drawn {
        if {[dict exists $entry units]} {
            set half [expr {$half + [dict get $entry units] * $side * $side}]
        }
        if {[dict exists $entry w]} {
            set half [expr {$half + ([dict get $entry w] + $pitch) * ([dict get $entry l] + $pitch)}]
        }
    }
    set mim [expr {2 * $half}]
    dict create mim $mim core [expr {$mim + $ota_area + $other_area}]
}

# with_unit TEMPLATE SIDE: each corner point with the capacitance of a square MIM unit
proc dipsit::closure::with_unit {template side} {
    dict map {name p} $template {
        dict set p cunit [dipsit::kit::mim $side $side [dict get $p point cap]]
    }
}

# row_points LIMITS ROW: the corner points at which a row is judged, as corner/temp
proc dipsit::closure::row_points {limits row} {
    set temps [dict get [dipsit::spec::row $limits $row] temps]
    set names {}
    dict for {name corner} [dipsit::spec::corners $limits] {
        foreach temp [expr {[llength $temps] ? $temps : [list [dict get $corner temp]]}] {
            lappend names $name/$temp
        }
    }
    return $names
}

# evaluate ROOT TEMPLATE NAME POINT: one design point at every corner point
proc dipsit::closure::evaluate {root template name point} {
    variable cout
    variable overhead
    variable ibias
    variable logic
    variable gains
    set point [dict merge [dict create name $name fold $dipsit::closure::fold] $point]
    set fold [dict get $point fold]
    set limits [file join $root signoff dipsit.limits.toml]
    set settle_limit [dict get [dipsit::spec::row $limits settling] max]
    set current_limit [dict get [dipsit::spec::row $limits total_current] max]
    set area_limit [dict get [dipsit::spec::row $limits core_area] max]
    set sndr_limit [dict get [dipsit::spec::row $limits sndr] min]

    foreach key {fs unit cin k} {
        number $key [dict get $point $key] 0
    }
    lassign $dipsit::kit::mim_range low high
    if {[dict get $point unit] < $low || [dict get $point unit] > $high} {
        error "closure: design point $name: a MIM unit of [dict get $point unit] um lies outside $low to $high um"
    }

    # the drawn network and its loop at nominal and at each capacitor setting
    set net [network $point]
    set loop [loop $net [lindex $gains 0]]
    set nets [networks $point [settings $template]]
    set loops [dict map {cap at} $nets {loop $at [lindex $gains 0]}]

    set points [with_unit $template [dict get $point unit]]

    # row 2: each phase's current, then the OTA's
    set phase_names [dict keys [dict get $net phases]]
    set per_phase [dict create]
    set refused ""
    foreach phase $phase_names {
        try {
            dict set per_phase $phase [needed $points $nets $loops $cout $fold $settle_limit [list $phase]]
        } trap {DIPSIT CLOSURE MONOTONE} message {
            dict set per_phase $phase Inf
            lappend refused $message
        }
    }
    set tail [tcl::mathfunc::max {*}[dict values $per_phase]]
    set result [dict create point $point net $net loop $loop nets $nets loops $loops per_phase $per_phase tail $tail \
                    refused $refused]
    if {$tail == Inf} {
        return [dict merge $result [dict create meets {2 0 4 0 5 0 6 0}]]
    }

    # every corner point at that current
    set rows [dict create]
    dict for {pname p} $points {
        set cap [dict get $p point cap]
        set at [dict get $nets $cap]
        set at_loop [dict get $loops $cap]
        set ota [ota $p $tail $cout [dict get $p cunit] $fold]
        set cases [dipsit::settling::cases $at $at_loop $ota]
        set errors [dict create]
        dict for {phase case} $cases {
            dict set errors $phase [dict get [dipsit::settling::model $ota $case "" $dipsit::closure::search_steps] error_pct]
        }
        set l [lines $point $at $at_loop $p $ota $cases]
        dict set rows $pname [dict merge $l [dict create errors $errors ota $ota cases $cases \
                                                  swing_ok [expr {[state_swing $at_loop] * [dict get $point fs] <= [dict get $p swing]}]]]
    }

    set total [expr {2 * $fold * $tail + $overhead + $ibias + $logic}]
    set area [area [dict get $net drawn] $point]
    set sndr [lmap pname [row_points $limits sndr] {list $pname [dict get $rows $pname sndr]}]
    set pick [dipsit::worst::pick min [concat {*}$sndr]]
    set errors [concat {*}[lmap {pname row} $rows {list $pname [tcl::mathfunc::max {*}[dict values [dict get $row errors]]]}]]
    set settle_pick [dipsit::worst::pick max $errors]
    set swing_ok [expr {[lsearch -exact [lmap {pname row} $rows {dict get $row swing_ok}] 0] < 0}]
    set meets [dict create \
        2 [expr {[dict get $settle_pick worst_value] <= $settle_limit && $swing_ok}] \
        4 [expr {[dict get $pick worst_value] >= $dipsit::closure::sndr_floor && $swing_ok}] \
        5 [expr {$total <= $current_limit * 1e-6}] \
        6 [expr {[dict get $area core] <= $area_limit}]]
    dict merge $result [dict create rows $rows total $total area $area sndr_pick $pick settle_pick $settle_pick \
                            swing_ok $swing_ok meets $meets \
                            margins [dict create 2 [expr {$settle_limit - [dict get $settle_pick worst_value]}] \
                                         4 [expr {[dict get $pick worst_value] - $sndr_limit}] \
                                         5 [expr {$current_limit - 1e6 * $total}] \
                                         6 [expr {$area_limit - [dict get $area core]}]]]
}

# choose RESULTS: the best design point, by the rows it meets, then by its SNDR by budget
# at its worst corner point, then by the least current
proc dipsit::closure::choose {results} {
    set best ""
    set best_key ""
    dict for {name r} $results {
        set met [tcl::mathop::+ {*}[dict values [dict get $r meets]]]
        set sndr [expr {[dict exists $r sndr_pick] ? [dict get $r sndr_pick worst_value] : -Inf}]
        set key [list $met $sndr [expr {-[dict get $r tail]}]]
        if {$best eq "" || [better $key $best_key]} {
            set best $name
            set best_key $key
        }
    }
    if {$best eq ""} {
        error "closure: no design point to choose from"
    }
    return $best
}

proc dipsit::closure::better {a b} {
    foreach x $a y $b {
        if {$x > $y} {
            return 1
        }
        if {$x < $y} {
            return 0
        }
    }
    return 0
}

# requote LINES QUANTISATION: a row's SNDR by budget with another quantisation line
proc dipsit::closure::requote {lines quantisation} {
    variable level
    dict set lines quantisation $quantisation
    expr {$level - [dipsit::noise::budget $lines]}
}

# allowed_cout TEMPLATE RESULT LIMIT: the largest output capacitance of the OTA at which
# the chosen tail current still meets row 2 at every corner point
proc dipsit::closure::allowed_cout {template result limit} {
    set point [dict get $result point]
    set nets [dict get $result nets]
    set loops [dict get $result loops]
    set points [with_unit $template [dict get $point unit]]
    set phases [dict keys [dict get $result net phases]]
    set low 0.0
    set high 5e-12
    if {[lindex [settle $points $nets $loops [dict get $result tail] $high [dict get $point fold] $limit $phases [dict keys $points]] 0]} {
        return $high
    }
    for {set n 0} {$n < 12} {incr n} {
        set mid [expr {0.5 * ($low + $high)}]
        if {[lindex [settle $points $nets $loops [dict get $result tail] $mid [dict get $point fold] $limit $phases [dict keys $points]] 0]} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return $low
}

# run ROOT ?-tables DIR? ?-ota FILE?: every design point, the chosen one and its targets.
# Returns the lines to print and the figures.
proc dipsit::closure::run {root args} {
    variable gains
    variable level
    variable ibias
    variable logic
    set o [dict merge [dict create -tables [file join $root tables] -ota [file join $root design ota.sizes.tcl]] $args]
    set limits [file join $root signoff dipsit.limits.toml]
    set settle_limit [dict get [dipsit::spec::row $limits settling] max]
    set current_limit [dict get [dipsit::spec::row $limits total_current] max]
    set template [template $root [dict get $o -tables] [dict get $o -ota]]

    # the loops side by side, then every point
    set points [points]
    set options {}
    foreach {name point} $points {
        set nets [networks [dict merge [dict create name $name] $point] [concat nominal [settings $template]]]
        foreach net [dict values $nets] {
            lappend options [loop_options $net [lindex $gains 0]]
        }
    }
    prepare_loops $options
    set results [dict create]
    foreach {name point} $points {
        dict set results $name [evaluate $root $template $name $point]
    }

    # the built point among the main ones, the paper's best among its own
    set main [dict filter $results key S* P*]
    set chosen [choose $main]
    set paper [choose [dict filter $results key P*]]
    set r [dict get $results $chosen]
    set point [dict get $r point]

    # the chosen point's gain: the least of the gains at which row 4 still holds by budget,
    # its worst point's loop at each
    set worst [dict get $r sndr_pick worst]
    set net [dict get $r nets [dict get $template $worst point cap]]
    prepare_loops [lmap gain $gains {loop_options $net $gain}]
    set gain_rows {}
    foreach gain $gains {
        set quantisation [expr {$level - [dict get [loop $net $gain] median]}]
        lappend gain_rows $gain [requote [dict get $r rows $worst lines] $quantisation]
    }
    set gain_target [lindex $gains 0]
    foreach {gain sndr} $gain_rows {
        if {$sndr >= $dipsit::closure::sndr_floor && $gain < $gain_target} {
            set gain_target $gain
        }
    }

    # the chosen point at the model's own step count
    set full [dict create]
    dict for {pname row} [dict get $r rows] {
        dict for {phase case} [dict get $row cases] {
            dict set full $pname $phase [dict create error_pct [dict get [dipsit::settling::model [dict get $row ota] $case] error_pct]]
        }
    }
    lassign [dipsit::settling::worst max $full] full_pick

    # targets at the worst corner point of row 4
    set row [dict get $r rows $worst]
    set ota [dict get $row ota]
    set temp [dict get $template $worst point temp]
    set white_density [expr {sqrt(8 * [dipsit::noise::kt $temp] * $dipsit::noise::gamma * [dict get $ota nf] / [dict get $ota gm])}]
    set flicker_budget [dict get $dipsit::noise::lines_budget flicker]
    set gain_a [tcl::mathfunc::max {*}[lmap {pname row} [dict get $r rows] {dict get $row noise_gain}]]
    set flicker_target [expr {sqrt(pow(10, $flicker_budget / 10.0) * pow([dict get $point fs], 2) / 2) / $gain_a}]
    set flicker_ota [tcl::mathfunc::max {*}[lmap {pname row} [dict get $r rows] {dict get $row flicker_ota}]]
    set tail [dict get $r tail]
    set core [expr {2 * [dict get $point fold] * $tail}]
    set allowed [allowed_cout $template $r $settle_limit]
    set targets [dict create gain $gain_target white_nv [expr {1e9 * $white_density}] \
                     flicker_uv [expr {1e6 * $flicker_target}] flicker_now_uv [expr {1e6 * sqrt($flicker_ota)}] \
                     slew_ua [expr {1e6 * (2 * [dict get $point fold] - 1) * $tail}] tail_ua [expr {1e6 * $tail}] \
                     core_ua [expr {1e6 * $core}] cout_pf [expr {1e12 * $allowed}] \
                     overhead_ua [expr {$current_limit - 1e6 * ($core + $ibias + $logic)}]]
    foreach phase [dict keys [dict get $net phases]] {
        dict set targets gm_$phase [expr {1e6 * [least_gm $template [dict get $r per_phase $phase]]}]
    }

    set figures [dict create results $results chosen $chosen paper $paper targets $targets gain_rows $gain_rows \
                     full_pick $full_pick template $template]
    return [list [report_lines $figures $limits] $figures]
}

# least_gm TEMPLATE TAIL: the pair's least gm over the corner points at a tail current
proc dipsit::closure::least_gm {template tail} {
    set least Inf
    dict for {pname p} $template {
        set least [expr {min($least, [dict get $p pair gmid] * $tail / 2)}]
    }
    return $least
}

# describe POINT: a design point's axes in a few words
proc dipsit::closure::describe {point} {
    if {[dict get $point realisation] eq "resampled"} {
        return [format "resampled, FS %g V, unit %g um, Cin %g, Ci %g Cin" [dict get $point fs] \
                    [dict get $point unit] [dict get $point cin] [dict get $point k]]
    }
    format "shared%s, FS %g V, unit %g um, Cin %g, C1 %g Cin, C2 %g C1, g %g, c %g, fold %g" \
        [expr {[dict get $point sets] == 1 ? " with one input set" : ""}] [dict get $point fs] \
        [dict get $point unit] [dict get $point cin] [dict get $point k] [dict get $point c2] \
        [dict get $point g] [dict get $point c] [dict get $point fold]
}

# point_row NAME R: one line of the table of design points
proc dipsit::closure::point_row {name r} {
    set point [dict get $r point]
    set met [join [lmap {row ok} [dict get $r meets] {expr {$ok ? $row : "-"}}] " "]
    set per [lmap phase {a b} {
        expr {[dict exists $r per_phase $phase] ? [format %.1f [expr {1e6 * [dict get $r per_phase $phase]}]] :
              ($phase eq "a" ? [format %.1f [expr {1e6 * [dict get $r per_phase integrating]}]] : "")}
    }]
    if {![dict exists $r rows]} {
        return [format "  %-3s %-9s %4s %5s %4s %6s %6s %7s %7s %6s %7s %7s %-13s %6s %6s %6s %6s  %s" $name \
                    [dict get $point realisation] [dict get $point fs] [dict get $point unit] [dict get $point cin] \
                    - - {*}$per - - - - - - - - $met]
    }
    set worst [dict get $r sndr_pick worst]
    set row [dict get $r rows $worst]
    set ss [dict get $r rows ss/125]
    set betas [lmap {phase b} [dict get $ss cases] {
        set n [dipsit::settling::network -ci [dict get $b ci] -cs [expr {[dict get $b cs] + [dict get $ss ota cin]}] \
                   -cload [expr {[dict get $b cload] + [dict get $ss ota cout]}]]
        format %.3f [dict get $n beta]
    }]
    lassign [concat $betas {""}] beta_a beta_b
    format "  %-3s %-9s %4s %5s %4s %6.3f %6s %7s %7s %6.1f %7.0f %7.1f %-13s %6.1f %6.1f %6.1f %6.1f  %s" $name \
        [dict get $point realisation] [dict get $point fs] [dict get $point unit] [dict get $point cin] \
        [expr {1e12 * [dict get $point cin] * [dipsit::kit::mim [dict get $point unit] [dict get $point unit] nominal]}] \
        "$beta_a[expr {$beta_b ne "" ? "/$beta_b" : ""}]" {*}$per [expr {1e6 * [dict get $r total]}] \
        [dict get $r area core] [dict get $r sndr_pick worst_value] $worst \
        {*}[lmap key {thermal flicker quantisation settling} {expr {max(-999.9, [dict get $row lines $key])}}] $met
}

# drawn_lines R: a design point's capacitors as drawn, and the loop rebuilt from them at
# each capacitor setting
proc dipsit::closure::drawn_lines {r} {
    set parts {}
    dict for {name entry} [dict get $r net drawn] {
        if {![dict exists $entry w]} {
            lappend parts "$name [dict get $entry units]"
        } else {
            set count [expr {[dict exists $entry units] ? "[dict get $entry units] and a" : "a"}]
            lappend parts [format "%s %s plate of %s by %s um (%.5f)" $name $count [dict get $entry w] \
                               [dict get $entry l] [dict get $r net units $name]]
        }
    }
    set lines [list "  drawn, in units: [join $parts {, }]" \
                   [format "  %-8s %9s %9s %8s %8s %8s %8s %8s %6s" setting m1 m2 c radius b b1 g SQNR]]
    dict for {cap net} [dict get $r nets] {
        lassign [dict get $net m] m1 m2
        set g -
        if {[dict exists $net g]} {
            set g [format %.5f [dict get $net g]]
        }
        lappend lines [format "  %-8s %9.5f %9.5f %8.5f %8.5f %8.5f %8.5f %8s %6.1f" $cap $m1 $m2 [dict get $net c] \
                           [expr {sqrt([dict get $net c])}] [dict get $net b] [dict get $net b1] $g \
                           [dict get $r loops $cap median]]
    }
    return $lines
}

# report_lines FIGURES LIMITS: the closure's printout
proc dipsit::closure::report_lines {figures limits} {
    variable roles
    variable cout
    variable overhead
    variable ibias
    variable logic
    variable gains
    set results [dict get $figures results]
    set template [dict get $figures template]
    set tt [dict get $template tt/27]
    set poles {}
    foreach fold {1 0.75} {
        set list [lmap p [dict values $template] {expr {[pole $p $fold] / (2e6 * acos(-1))}}]
        lappend poles [format "%.0f to %.0f MHz at a folding current of %g tail" \
                           [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] $fold]
    }
    set lines [list "Closure of dipsit_dsm at the fifteen corner points" "" \
        [format "OTA of a design point: the pair %s at gm/ID %g and L %g um, the folding sources and cascodes %s and the sinks %s" \
             [dict get $roles pair model] [dict get $roles pair gmid] [dict get $tt pair l] \
             [dict get $roles fold_source model] [dict get $roles sink model]] \
        [format "at gm/ID %g, %g and %g and L %g, %g and %g um, set at tt and 27 C and kept at their densities. The second" \
             [dict get $roles fold_source gmid] [dict get $roles pcascode gmid] [dict get $roles sink gmid] \
             [dict get $tt fold_source l] [dict get $tt pcascode l] [dict get $tt sink l]] \
        "pole comes from one operating point of the pair, a folding source and a cascode at each corner point:" \
        "[join $poles { and }]. [format %g [expr {1e12 * $cout}]] pF of output capacitance." \
        [format "Beside the core: %g uA of overhead, %g uA of bias and" [expr {1e6 * $overhead}] [expr {1e6 * $ibias}]] \
        [format "%g uA for the comparator, the flip-flops and the phase logic. The loop runs at %g dB of OTA gain." \
             [expr {1e6 * $logic}] [lindex $gains 0]] \
        "" \
        [format "  %-3s %-9s %4s %5s %4s %6s %6s %7s %7s %6s %7s %7s %-13s %6s %6s %6s %6s  %s" point real FS unit Cin Cin \
             beta "tail A" "tail B" total area SNDR "worst point" thermal flicker quant settle rows] \
        [format "  %-3s %-9s %4s %5s %4s %6s %6s %7s %7s %6s %7s %7s %-13s %6s %6s %6s %6s  %s" "" "" V um units pF \
             "ss 125" uA uA uA um2 dB "of row 4" dBFS dBFS dBFS dBFS met]]
    dict for {name r} $results {
        lappend lines [point_row $name $r]
    }
    dict for {name r} $results {
        foreach message [dict get $r refused] {
            lappend lines "  $name refused: $message"
        }
    }
    lappend lines "" \
        "  Cin is in units and in pF at tt, beta each phase's feedback factor at ss and 125 C with the pair's gate," \
        "  tail A and tail B the OTA's tail current that row 2 needs in each phase at every corner point, total the" \
        "  block's current, area the MIM array of both halves with the OTA and as much again for the rest. SNDR is" \
        "  the budget's at -6 dBFS at the worst corner point of row 4, with its four lines there. rows met lists the" \
        "  rows of 2, 4, 5 and 6 that the point meets; row 4 counts as met at 85 dB by budget, the closure's floor for" \
        "  one record's scatter, and rows 2 and 4 ask the loop's swing to fit the OTA's at every point." \
        "  Each capacitor is drawn as whole units and, for what is left of a unit, one square plate of its" \
        "  own, valued by the kit's MIM equation at each capacitor setting of the corners. Each corner point" \
        "  takes the loop rebuilt from the drawn values at its setting, and the chosen point below gives its" \
        "  m, c, the poles' radius sqrt(c), b, b1, g and the loop's median SQNR over seeds 1 to 20 at each."

    foreach {label key} {"Chosen point" chosen "The paper's realisation, best point" paper} {
        set name [dict get $figures $key]
        set r [dict get $results $name]
        lappend lines "" "$label $name: [describe [dict get $r point]]"
        lappend lines [format "  rows met: %s%s" [join [lmap {row ok} [dict get $r meets] {
            format "%s %s (margin %s)" $row [expr {$ok ? "yes" : "no"}] [margin $row [dict get $r margins $row]]
        }] ", "] [expr {[dict get $r swing_ok] ? "" : "; the loop's swing does not fit the OTA's"}]] \
            {*}[drawn_lines $r]
        if {![dict exists $r rows]} {
            continue
        }
        lappend lines [format "  SNDR by budget %.1f dB at %s, at best %.1f dB at %s; row 2's worst error %.4f %% at %s" \
                           [dict get $r sndr_pick worst_value] [dict get $r sndr_pick worst] \
                           [dict get $r sndr_pick best_value] [dict get $r sndr_pick best] \
                           [dict get $r settle_pick worst_value] [dict get $r settle_pick worst]]
        lappend lines [format "  %-8s %7s %7s %7s %7s %7s %7s %7s %8s %6s" point thermal kT/C white flicker quant settle SNDR "rms in" pole]
        lappend lines [format "  %-8s %7s %7s %7s %7s %7s %7s %7s %8s %6s" "" dBFS dBFS dBFS dBFS dBFS dBFS dB uV MHz]
        dict for {pname row} [dict get $r rows] {
            lappend lines [format "  %-8s %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %8.2f %6.0f" $pname \
                               [dict get $row lines thermal] [dict get $row ktc] [dict get $row white] \
                               [dict get $row lines flicker] [dict get $row lines quantisation] \
                               [expr {max(-999.9, [dict get $row lines settling])}] [dict get $row sndr] \
                               [expr {1e6 * [dict get $row rms]}] [expr {[dict get $row ota pole] / (2e6 * acos(-1))}]]
        }
    }

    set t [dict get $figures targets]
    set r [dict get $results [dict get $figures chosen]]
    set full [dict get $figures full_pick]
    lappend lines "" "Targets of the OTA sizing at the chosen point [dict get $figures chosen]:" \
        [format "  gain at least %g dB (SNDR by budget at the worst point: %s)" [dict get $t gain] \
             [join [lmap {gain sndr} [dict get $figures gain_rows] {format "%.1f dB at %g dB" $sndr $gain}] ", "]] \
        [format "  white noise at most %.1f nV/rtHz at the input, the template's noise factor at the worst point" [dict get $t white_nv]] \
        [format "  flicker noise at most %.2f uV rms in bins 2 to 8 at the input, to keep its line at %g dBFS (the template gives %.2f uV)" \
             [dict get $t flicker_uv] [dict get $dipsit::noise::lines_budget flicker] [dict get $t flicker_now_uv]] \
        [format "  gm of the pair at least %.0f uS for phase A and %.0f uS for phase B at every corner point" \
             [dict get $t gm_a] [expr {[dict exists $t gm_b] ? [dict get $t gm_b] : 0}]] \
        [format "  tail %.1f uA, slew current %.1f uA, core current %.1f uA from vdd" \
             [dict get $t tail_ua] [dict get $t slew_ua] [dict get $t core_ua]] \
        [format "  output capacitance at most %.2f pF, and at most %.1f uA of overhead in row 5's %s uA" \
             [dict get $t cout_pf] [dict get $t overhead_ua] [dict get [dipsit::spec::row $limits total_current] max]] \
        [format "  row 2 with the model's own step count: %.4f %% at %s in phase %s" [dict get $full worst_value] \
             [dict get $full worst] [string toupper [dict get $full phase]]]
    return $lines
}

# margin ROW VALUE: a row's margin with its unit
proc dipsit::closure::margin {row value} {
    switch -- $row {
        2 {format "%.4f %%" $value}
        4 {format "%.1f dB" $value}
        5 {format "%.1f uA" $value}
        6 {format "%.0f um2" $value}
    }
}

# sizes_text COMMAND FIGURES: the chosen point as a sizes file, with the input-referred
# noise of each corner point for the benches
proc dipsit::closure::sizes_text {command figures} {
    variable common_mode
    set r [dict get $figures results [dict get $figures chosen]]
    set point [dict get $r point]
    set unit [dict get $point unit]
    set lines [list "# Written by `$command` (tcl/dipsit/closure.tcl): dipsit_dsm's capacitors in each half at point [dict get $figures chosen]" \
        "" "# the loop's realisation, the unit capacitor, and the differential full scale Vrefp - Vrefn in V" \
        "set realisation [dict get $point realisation]" "set unit {model cap_mim_m3_1 w $unit l $unit}" \
        "set full_scale [dict get $point fs]" "" \
        "# the common mode in V of the input and of the reference that the benches apply" \
        "set common_mode $common_mode" "" \
        "# Each capacitor is a whole count of units, one plate of its own of w by l um, or both" \
        "# in parallel. phase names the integrating phase whose summing node a capacitor sits on," \
        "# or which it serves as the integrating capacitor; on names the clocks of an alternating" \
        "# set, and loads the phase whose output a capacitor loads while it samples." "set sizes \{"]
    set sizes [dict get $r net drawn]
    set width [tcl::mathfunc::max {*}[lmap name [dict keys $sizes] {string length $name}]]
    dict for {name entry} $sizes {
        lappend lines [format "    %-*s {%s}" $width $name [join $entry " "]]
    }
    lappend lines "\}" "" \
        "# rms in V of a white source at the input, one value a clock, that gives the in-band" \
        "# thermal and flicker noise of the closure at each corner point" "set noise_rms \{"
    dict for {pname row} [dict get $r rows] {
        set rms [expr {[dict get $row rms] / sqrt([dipsit::noise::band 0])}]
        lappend lines [format "    %-7s %.4g" $pname $rms]
    }
    lappend lines "\}" ""
    join $lines \n
}

# report_text COMMAND LINES FIGURES: the closure's report in Markdown
proc dipsit::closure::report_text {command lines figures} {
    set results [dict get $figures results]
    set chosen [dict get $figures chosen]
    set r [dict get $results $chosen]
    set paper [dict get $figures paper]
    set all [dict filter $results script {name result} {
        expr {[tcl::mathop::+ {*}[dict values [dict get $result meets]]] == 4}
    }]
    set unmet [lmap {row ok} [dict get $r meets] {expr {$ok ? [continue] : $row}}]
    set text [list "<!-- Written by `$command` (tcl/dipsit/closure.tcl) -->" \
        "# dipsit_dsm: the closure" "" \
        "The closure sizes the modulator's capacitors and the OTA's current in both realisations at" \
        "the fifteen corner points (design description, section How the tool sizes the readout)." \
        "Each design point changes one axis from its realisation's base. The printout below is" \
        "the tool's own, and the verdict under it is drawn from the same figures." "" \
        "## Verdict" ""]
    if {[dict size $all]} {
        lappend text "Points [join [dict keys $all] {, }] meet rows 2, 4, 5 and 6 together."
    } else {
        lappend text "No design point meets rows 2, 4, 5 and 6 together."
    }
    lappend text "The chosen point $chosen is [describe [dict get $r point]]." \
        [format "It meets %s and misses %s. Its SNDR by budget is %.1f dB at %s, its block current %.1f uA." \
             [join [lmap {row ok} [dict get $r meets] {expr {$ok ? "row $row" : [continue]}}] ", "] \
             [expr {[llength $unmet] ? [join [lmap row $unmet {string cat "row " $row}] ", "] : "no row"}] \
             [dict get $r sndr_pick worst_value] [dict get $r sndr_pick worst] [expr {1e6 * [dict get $r total]}]] \
        "" [format "The paper's realisation at its best point, %s, reads %.1f dB by budget at %s. This is the" \
                $paper [dict get $results $paper sndr_pick worst_value] [dict get $results $paper sndr_pick worst]] \
        "second attempt of row 4's route in that realisation, after its first cut's 69.6 dB SQNR alone" \
        "(Study of the reference paper's loop, section Row 4's route in the paper's realisation)." \
        "" "## Printout" "" "```" {*}$lines "```" ""
    join $text \n
}
