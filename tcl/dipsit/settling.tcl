# Settling of an integrating phase: a slew, then linear settling with the second pole

namespace eval dipsit::settling {
    namespace export network phase deck ota model measured design points corners
    # row 2 reads the error this far into the phase, and the model integrates it in
    # this many steps
    variable window 200e-9
    variable steps 2000

    # step bench: the step comes at t0 with a short edge, and the final value is read
    # at the end, about 15 time constants later at the slowest point
    variable t0 100e-9
    variable edge 0.1e-9
    variable length 3e-6
    variable tstep 0.5e-9

    # the input common mode of the benches, as in benches/ota_ac.sp
    variable vcmi 0.75

    # the admittance probes read the OTA's nodes at this frequency
    variable probe 1e6

    # half the differential input that steers the pair fully, in the slew probe
    variable overdrive 0.2
}

proc dipsit::settling::number {args} {
    dipsit::number settling {*}$args
}

# options ARGS NAMES DEFAULTS: every name given once, or taken from DEFAULTS
proc dipsit::settling::options {args names defaults} {
    if {[llength $args] % 2} {
        error "settling: options come in pairs: $args"
    }
    set o $defaults
    foreach {key value} $args {
        if {$key ni $names} {
            error "settling: unknown option $key (it takes [join $names {, }])"
        }
        dict set o $key $value
    }
    foreach name $names {
        if {![dict exists $o $name]} {
            error "settling: option $name is missing"
        }
    }
    return $o
}

# network -ci C -cs C -cload C: the integrating phase as the OTA sees it, in each half of
# the differential circuit. cs is every capacitance on the summing node but Ci, the
# input pair's included, and cload each output's load with the OTA's own capacitance.
# The feedthrough is the output's first jump through Ci, against the step's sense, as a
# fraction of the step.
proc dipsit::settling::network {args} {
    set o [options $args {-ci -cs -cload} {}]
    foreach name {-ci -cs -cload} {
        number "capacitance [string range $name 1 end]" [dict get $o $name] 0
    }
    set ci [dict get $o -ci]
    set cs [dict get $o -cs]
    set cl [dict get $o -cload]
    if {$ci <= 0} {
        error "settling: the integrating capacitor must be more than 0"
    }
    set beta [expr {$ci / ($ci + $cs)}]
    set load [expr {$cl + $ci * $cs / ($ci + $cs)}]
    set feedthrough [expr {$ci * $ci / ($cs * ($ci + $cl) + $ci * $cl)}]
    return [dict create beta $beta load $load feedthrough $feedthrough]
}

# current V: the OTA's differential output current at input V. The pair steers its
# tail by tanh, with the small-signal slope gm, and the folding clips it at the slew
# current.
proc dipsit::settling::current {v gm slew tail} {
    set i [expr {$tail * tanh($gm * $v / $tail)}]
    expr {$i > $slew ? $slew : ($i < -$slew ? -$slew : $i)}
}

# rates of the output's error E and the OTA's current I, which lags the pair through the
# folding node's pole; without that pole the current is the pair's at once
proc dipsit::settling::rates {e i p} {
    dict with p {
        set drive [current [expr {$beta * $e}] $gm $slew $tail]
        if {$pole == Inf} {
            return [list [expr {-$drive / $load}] 0.0]
        }
        return [list [expr {-$i / $load}] [expr {$pole * ($drive - $i)}]]
    }
}

# phase -gm S -slew A -tail A -beta B -load F -step V -pole RAD ?-feedthrough F? ?-time S? ?-steps N?
# The OTA's input is beta times the output's error, which starts at the step plus the
# feedthrough. Its output current follows that input through current and the second
# pole, and charges the effective load. While the input lies above slew/gm the OTA
# slews; below it, it settles linearly with the bandwidth beta gm/load. The error is
# integrated by fourth-order Runge-Kutta in a fixed count of steps, on through five
# windows while the OTA still slews; the closure's search takes fewer steps. Returns the
# slew time (Inf if it slews past the five windows), the error at -time in percent of
# the step, the linear time constant, the slew rate and the largest step that does not
# slew.
proc dipsit::settling::phase {args} {
    variable window
    variable steps
    set o [options $args {-gm -slew -tail -beta -load -step -pole -feedthrough -time -steps} \
               [dict create -feedthrough 0 -time $window -steps $steps]]
    set count [dict get $o -steps]
    if {![string is integer -strict $count] || $count < 10} {
        error "settling: step count '$count' is not a whole number of 10 or more"
    }
    set p [dict create]
    foreach {key name high} {-gm gm Inf -slew "slew current" Inf -tail "tail current" Inf \
                                 -beta "feedback factor" 1 -load load Inf -step step Inf \
                                 -pole "second pole" Inf -time time Inf} {
        set value [number $name [dict get $o $key] 0 $high]
        if {$value == 0} {
            error "settling: $name must be more than 0"
        }
        dict set p [string range $key 1 end] $value
    }
    set feedthrough [number feedthrough [dict get $o -feedthrough] 0]
    dict with p {}

    set linear [expr {$slew / $gm}]
    set e [expr {$step * (1 + $feedthrough)}]
    set i 0.0
    set h [expr {$time / $count}]
    set slewing [expr {$beta * $e > $linear}]
    set slew_time [expr {$slewing ? Inf : 0.0}]
    set error ""
    for {set k 0} {$k < 5 * $count && ($slewing || $error eq "")} {incr k} {
        lassign [rates $e $i $p] a1 b1
        lassign [rates [expr {$e + $h / 2 * $a1}] [expr {$i + $h / 2 * $b1}] $p] a2 b2
        lassign [rates [expr {$e + $h / 2 * $a2}] [expr {$i + $h / 2 * $b2}] $p] a3 b3
        lassign [rates [expr {$e + $h * $a3}] [expr {$i + $h * $b3}] $p] a4 b4
        set next [expr {$e + $h / 6 * ($a1 + 2 * $a2 + 2 * $a3 + $a4)}]
        set i [expr {$i + $h / 6 * ($b1 + 2 * $b2 + 2 * $b3 + $b4)}]

        # the slew ends where the input crosses slew/gm, placed between two steps
        if {$slewing && $beta * $next <= $linear} {
            set slew_time [expr {($k + ($beta * $e - $linear) / ($beta * ($e - $next))) * $h}]
            set slewing 0
        }
        set e $next
        if {$k + 1 == $count} {
            set error $e
        }
    }
    return [dict create slew_time $slew_time error_pct [expr {100 * abs($error) / $step}] \
                tau [expr {$load / ($beta * $gm)}] rate [expr {$slew / $load}] \
                threshold [expr {$linear / ($beta * (1 + $feedthrough))}]]
}

# Benches of dipsit_ota

# deck ROOT POINT CASES UNIT ?KIT?: one ngspice run at a corner point. Instance x0 sits
# at the input common mode with 2 pF on each output. Its operating point gives the
# pair's gm and input capacitance and the tail and folding currents. Three probes,
# each a differential pair of sources run alone, read the folding node's admittance,
# the output's admittance, and the transconductance from the input to the output.
# Each of CASES {ci cs cload step} then gets its own OTA in the integrating phase,
# ideal capacitors in each half, and a step on the bottom plates of cs. UNIT {w l} is a
# MIM capacitor whose value at the point is printed as cunit.
proc dipsit::settling::deck {root point cases unit {kit ""}} {
    variable t0
    variable edge
    variable length
    variable tstep
    variable vcmi
    variable probe
    variable overdrive
    set ota [file join $root cells dipsit_ota.spice]
    if {![file readable $ota]} {
        error "settling: $ota is missing"
    }
    lassign $unit w l
    set lines [dipsit::spice::header $point $kit]
    lappend lines ".include $ota" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "vcm vcm 0 {vdd/2}" "vcmi cmi 0 $vcmi" \
        "xunit cu 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l" \
        "ib0 vdd ibias0 1u" "cl0p outp0 0 2p" "cl0n outn0 0 2p" \
        "ifoldp 0 x0.fn dc 0 ac 1" "ifoldn 0 x0.fp dc 0 ac 1 180" \
        "ioutp 0 outp0 dc 0 ac 1" "ioutn 0 outn0 dc 0 ac 1 180" \
        "vinp ip0 cmi dc 0 ac 0.5" "vinn in0 cmi dc 0 ac 0.5 180" \
        "x0 ip0 in0 outp0 outn0 vcm ibias0 vdd vss dipsit_ota" \
        "ibs vdd ibiass 1u" "vsip ips cmi $overdrive" "vsin cmi ins $overdrive" \
        "vsop vcm outps 0" "vson vcm outns 0" \
        "xs ips ins outps outns vcm ibiass vdd vss dipsit_ota"

    # One integrator half each side; Ci closes the loop from the opposite output. The
    # summing nodes take their level from vcmi through 1 Gohm. Through 1 Tohm, ngspice's
    # gmin of 1e-12 S to ground held them near half of vcmi, and at -40 C the pair was off.
    set i 0
    foreach case $cases {
        incr i
        foreach key {ci cs cload step} {
            number "case $i $key" [dict get $case $key] 0
        }
        set half [expr {[dict get $case step] * [dict get $case ci] / [dict get $case cs] / 2}]
        set rise [expr {$t0 + $edge}]
        lappend lines \
            "ib$i vdd ibias$i 1u" \
            "vsp$i bp$i 0 pwl(0 $vcmi $t0 $vcmi $rise [expr {$vcmi + $half}])" \
            "vsn$i bn$i 0 pwl(0 $vcmi $t0 $vcmi $rise [expr {$vcmi - $half}])" \
            "csp$i bp$i xp$i [dict get $case cs]" "csn$i bn$i xn$i [dict get $case cs]" \
            "cip$i outn$i xp$i [dict get $case ci]" "cin$i outp$i xn$i [dict get $case ci]" \
            "clp$i outp$i 0 [dict get $case cload]" "cln$i outn$i 0 [dict get $case cload]" \
            "rp$i xp$i cmi 1e9" "rn$i xn$i cmi 1e9" \
            "x$i xp$i xn$i outp$i outn$i vcm ibias$i vdd vss dipsit_ota"
    }

    set n msky130_fd_pr__nfet_01v8_lvt
    set p msky130_fd_pr__pfet_01v8_lvt
    lappend lines ".control" "op" \
        "let gm = @m.x0.xm1.$n\[gm\]" "let cin = @m.x0.xm1.$n\[cgg\]" \
        "let itail = abs(@m.x0.xm0.$n\[id\])" "let ifold = abs(@m.x0.xmp1.$p\[id\])" \
        "let cunit = @c.xunit.c1\[capacitance\]" \
        "let islew = abs(i(vsop) - i(vson))" \
        "print gm" "print cin" "print itail" "print ifold" "print cunit" "print islew"
    set sources {fold {ifoldp ifoldn} out {ioutp ioutn} in {vinp vinn}}
    dict for {probe_name own} $sources {
        dict for {other names} $sources {
            foreach name $names {
                lappend lines "alter @$name\[acmag\]=[expr {$other eq $probe_name ? ($other eq "in" ? 0.5 : 1) : 0}]"
            }
        }
        lappend lines "ac lin 1 $probe $probe"
    }
    lappend lines \
        "let yfold = 2 / (ac1.v(x0.fn) - ac1.v(x0.fp))" \
        "let gfold = real(yfold)" "let cfold = imag(yfold) / (2 * pi * $probe)" \
        "let yout = 2 / (ac2.v(outp0) - ac2.v(outn0))" \
        "let cout = imag(yout) / (2 * pi * $probe) - 2e-12" \
        "let gmout = abs((ac3.v(outp0) - ac3.v(outn0)) * yout)" \
        "print gfold" "print cfold" "print cout" "print gmout"
    if {[llength $cases]} {
        set end [expr {$t0 + $length}]
        lappend lines "tran $tstep $end 0 $tstep" \
            "let threshold = op1.islew / ac3.gmout"
        for {set i 1} {$i <= [llength $cases]} {incr i} {
            lappend lines \
                "let vd$i = v(outp$i) - v(outn$i)" "let vid$i = v(xp$i) - v(xn$i)" \
                "meas tran before$i find vd$i at=$t0" \
                "meas tran window$i find vd$i at=[expr {$t0 + $dipsit::settling::window}]" \
                "meas tran final$i find vd$i at=$end" \
                "meas tran peak$i max vid$i from=$t0 to=$end" \
                "if peak$i > threshold" \
                "meas tran cross$i when vid$i=\$&threshold fall=1 from=$t0" \
                "let slew$i = cross$i - $t0" \
                "else" "let slew$i = 0" "end" "print slew$i"
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# the OTA's figures at one point as the model takes them. The transconductance is the
# one to the output, so the loss in the folding node's conductances is counted.
proc dipsit::settling::ota {figures} {
    foreach name {gm cin itail ifold islew gfold cfold cout gmout cunit} {
        if {![dict exists $figures $name]} {
            error "settling: the run printed no $name"
        }
        number $name [dict get $figures $name] 0
    }
    dict with figures {
        return [dict create gm $gmout slew $islew tail $itail cin $cin cout $cout \
                    pole [expr {$gfold / $cfold}] cunit $cunit]
    }
}

# model OTA CASE ?TIME? ?STEPS?: the model in the network of CASE, the OTA's own
# capacitances added, read TIME into the phase
proc dipsit::settling::model {ota case {time ""} {steps ""}} {
    variable window
    if {$time eq ""} {
        set time $window
    }
    if {$steps eq ""} {
        set steps $dipsit::settling::steps
    }
    set net [network -ci [dict get $case ci] -cs [expr {[dict get $case cs] + [dict get $ota cin]}] \
                 -cload [expr {[dict get $case cload] + [dict get $ota cout]}]]
    set result [phase -gm [dict get $ota gm] -slew [dict get $ota slew] -tail [dict get $ota tail] \
                    -beta [dict get $net beta] \
                    -load [dict get $net load] -step [dict get $case step] -pole [dict get $ota pole] \
                    -feedthrough [dict get $net feedthrough] -time $time -steps $steps]
    return [dict merge $net $result]
}

# measured FIGURES I: slew time and error at the window of step case I in the run
proc dipsit::settling::measured {figures i} {
    foreach name [list before$i window$i final$i slew$i] {
        if {![dict exists $figures $name]} {
            error "settling: the run printed no $name"
        }
    }
    dict with figures {
        set step [expr {abs([set final$i] - [set before$i])}]
        if {$step == 0} {
            error "settling: step case $i did not move the output"
        }
        return [dict create slew_time [set slew$i] step $step \
                    error_pct [expr {100 * abs([set window$i] - [set final$i]) / $step}]]
    }
}

# The integrating phases of the modulator

# units FILE SIZES: the units of each capacitor of a sizes file
proc dipsit::settling::units {file sizes} {
    set units [dict create]
    dict for {name entry} $sizes {
        if {![dict exists $entry units]} {
            error "sizes file $file: capacitor $name has no units"
        }
        dict set units $name [number "units of $name" [dict get $entry units] 0]
    }
    return $units
}

# summing FILE SIZES UNITS PHASE: the most capacitance on a summing node in one clock,
# counting the capacitors whose phase is PHASE, or every one but the integrating
# capacitor when PHASE is empty
proc dipsit::settling::summing {file sizes units phase} {
    set on [dict create even 0.0 odd 0.0]
    dict for {name entry} $sizes {
        if {[dict exists $entry role] && [dict get $entry role] eq "integrating"} {
            continue
        }
        if {$phase ne "" && (![dict exists $entry phase] || [dict get $entry phase] ne $phase)} {
            continue
        }
        if {$phase eq "" && ![dict exists $entry on]} {
            continue
        }
        set clocks [expr {[dict exists $entry on] ? [dict get $entry on] : {even odd}}]
        foreach clock $clocks {
            if {![dict exists $on $clock]} {
                error "sizes file $file: capacitor $name is on at '$clock', not even or odd"
            }
            dict set on $clock [expr {[dict get $on $clock] + [dict get $units $name]}]
        }
    }
    tcl::mathfunc::max {*}[dict values $on]
}

# design FILE: the capacitor network of a sizes file in units. Each phase gives its
# integrating capacitor ci, the most capacitance cs on its summing node in one clock,
# and loads, what samples its output. The paper's realisation has one phase; the
# shared realisation has phases a and b. With the ratios it builds with the own m, the
# unit and the full scale.
proc dipsit::settling::design {file} {
    set sizes [dipsit::sizes::load $file]
    set realisation [dipsit::sizes::read_variable $file realisation "sizes file"]
    set unit [dipsit::sizes::read_variable $file unit "sizes file"]
    set full_scale [dipsit::sizes::read_variable $file full_scale "sizes file"]
    if {[catch {dict get $unit w} w] || [catch {dict get $unit l} l]} {
        error "sizes file $file: the unit has no w and l"
    }
    number "full scale" $full_scale 0
    set units [units $file $sizes]
    lassign [dict get [dipsit::dsm::own 2] m] m1 m2
    switch -- $realisation {
        resampled {
            set net [resampled_design $file $sizes $units $m1 $m2]
        }
        shared {
            set net [shared_design $file $sizes $units $m1 $m2]
        }
        default {
            error "sizes file $file: realisation '$realisation' is neither resampled nor shared"
        }
    }
    dict merge [dict create realisation $realisation] $net [dict create unit [list $w $l] full_scale $full_scale]
}

proc dipsit::settling::resampled_design {file sizes units m1 m2} {
    foreach name {ci input_0 input_1 dac_1 dac_2 shaping_0 shaping_1} {
        if {![dict exists $units $name]} {
            error "sizes file $file: no capacitor $name"
        }
    }
    set ci [dict get $units ci]
    set b [expr {double([dict get $units dac_1]) / (abs($m1) * $ci)}]
    if {abs([dict get $units dac_2] - $b * abs($m2) * $ci) > 1e-9 * $ci} {
        error "sizes file $file: dac_1 and dac_2 are not in the ratio of the own m ($m1, $m2)"
    }
    foreach pair {{input_0 input_1} {shaping_0 shaping_1}} {
        lassign $pair first second
        if {[dict get $units $first] != [dict get $units $second]} {
            error "sizes file $file: $first and $second differ"
        }
    }
    set cs [summing $file $sizes $units ""]
    return [dict create phases [dict create integrating [dict create ci $ci cs $cs loads 0.0]] \
                b1 [expr {double([dict get $units input_0]) / $ci}] b $b \
                a3 [expr {double([dict get $units shaping_0]) / $ci}]]
}

# The shared realisation as built takes the split s = m1: phase A has only the tap
# b (m1 + m2) y[n-2], which leaves the comparator all of phase A to decide.
proc dipsit::settling::shared_design {file sizes units m1 m2} {
    set phases [dict create]
    foreach phase {a b} {
        set ci {}
        set loads 0.0
        dict for {name entry} $sizes {
            if {[dict exists $entry loads]} {
                if {[dict get $entry loads] ni {a b}} {
                    error "sizes file $file: capacitor $name loads phase '[dict get $entry loads]', not a or b"
                }
                if {[dict get $entry loads] eq $phase} {
                    set loads [expr {$loads + [dict get $units $name]}]
                }
            }
            if {![dict exists $entry phase]} {
                error "sizes file $file: capacitor $name has no phase"
            }
            if {[dict get $entry phase] ni {a b}} {
                error "sizes file $file: capacitor $name is in phase '[dict get $entry phase]', not a or b"
            }
            if {[dict get $entry phase] eq $phase && [dict exists $entry role] && [dict get $entry role] eq "integrating"} {
                lappend ci $name
            }
        }
        if {[llength $ci] != 1} {
            error "sizes file $file: phase $phase has [llength $ci] integrating capacitors, not one"
        }
        set cs [summing $file $sizes $units $phase]
        if {$cs == 0} {
            error "sizes file $file: phase $phase has no capacitor on its summing node"
        }
        dict set phases $phase [dict create ci [dict get $units [lindex $ci 0]] cs $cs loads $loads]
    }
    foreach name {c1 c2 input_0 input_1 dac_a2 sample dac_b} {
        if {![dict exists $units $name]} {
            error "sizes file $file: no capacitor $name"
        }
    }
    if {[dict exists $units dac_a1]} {
        error "sizes file $file: dac_a1 puts y\[n-1\] on phase A, but the network is built with the split s = m1"
    }
    if {[dict get $units input_0] != [dict get $units input_1]} {
        error "sizes file $file: input_0 and input_1 differ"
    }
    set c1 [dict get $units c1]
    set c2 [dict get $units c2]
    set b [expr {double([dict get $units dac_a2]) / (abs($m1 + $m2) * $c1)}]
    set g [expr {double([dict get $units sample]) / $c2}]
    if {abs([dict get $units dac_b] - $g * $b * abs($m1) * $c2) > 1e-9 * $c2} {
        error "sizes file $file: dac_b is not g b |m1| C2 = [format %g [expr {$g * $b * abs($m1) * $c2}]] units\
               of the own m ($m1, $m2)"
    }
    return [dict create phases $phases b1 [expr {double([dict get $units input_0]) / $c1}] b $b g $g \
                c2 [expr {double($c2) / $c1}]]
}

# points ROOT: the corner points of row 2, each corner at the row's temperatures
proc dipsit::settling::points {root} {
    set limits [file join $root signoff dipsit.limits.toml]
    set temps [dict get [dipsit::spec::row $limits settling] temps]
    set points {}
    dict for {name corner} [dipsit::spec::corners $limits] {
        foreach temp [expr {[llength $temps] ? $temps : [list [dict get $corner temp]]}] {
            lappend points $name/$temp [dict replace $corner temp $temp]
        }
    }
    return $points
}

# the behavioural loop's options for a network
proc dipsit::settling::loop_options {net} {
    set options [list -b [dict get $net b] -b1 [dict get $net b1]]
    if {[dict get $net realisation] eq "shared"} {
        return [concat $options -realisation shared -g [dict get $net g] -c2 [dict get $net c2]]
    }
    concat $options -a3 [dict get $net a3]
}

# Each phase's step in V, the greatest over the seeds. In the paper's realisation the
# OTA's output always holds Ci's level, so the step is v's change. In the shared one the
# output node of the phase's integrator, with its 2 pF, meets the OTA's output and the
# capacitors that the phase loads, which both start elsewhere. With the OTA's nodes
# shorted in the non-overlap both start at the common mode, so the output starts a
# share r of the integrator's last level away from it, r the others' part of the
# node's capacitance. Without the short the OTA's output starts at the other
# integrator's level. The steps are bounds: the loop's greatest changes summed.
proc dipsit::settling::steps {net loop ota} {
    set unit [dict get $ota cunit]
    set full_scale [dict get $net full_scale]
    set steps [dict create]
    dict for {phase network} [dict get $net phases] {
        if {$phase eq "integrating"} {
            set step [expr {[dict get $loop step] * $full_scale}]
            dict set steps $phase [dict create shorted $step open $step]
            continue
        }
        set f [dict get $loop phases $phase]
        set load [expr {[dict get $network loads] * $unit}]
        set node [expr {2e-12 + [dict get $ota cout] + $load}]
        set own [expr {[dict get $f step] * $full_scale}]
        set swing [expr {[dict get $f swing] * $full_scale}]
        set held [expr {[dict get $f held] * $full_scale}]
        set shorted [expr {$own + ([dict get $ota cout] + $load) / $node * $swing}]
        set open [expr {$own + $load / $node * $swing + [dict get $ota cout] / $node * ($own + $held)}]
        dict set steps $phase [dict create shorted $shorted open $open]
    }
    return $steps
}

# corners ROOT SIZES ?-transient 0|1? ?-run DIR? ?-count N?: the model's slew time and
# error of dipsit_ota in each integrating phase of the modulator at every corner point
# of row 2, with the steps of the behavioural loop over seeds 1 to N. Each phase has its
# own network, with 2 pF on the output of the integrator that it serves. The worst phase
# at a point and the worst point are picked by the error with the OTA's nodes shorted
# in the non-overlap, as built. With -transient the ngspice step of each phase's
# network runs beside it. Returns lines and a dict of the figures by point and phase.
proc dipsit::settling::corners {root sizes args} {
    set o [dict merge [dict create -transient 0 -run build/settle -count $dipsit::dsm::count] $args]
    set net [design $sizes]
    set loop [dipsit::dsm::seeds [dict get $o -count] {*}[loop_options $net]]
    set points [points $root]
    set run [file normalize [file join $root [dict get $o -run]]]
    set names {integrating "the integrating phase" a "phase A, e on C1" b "phase B, v on C2"}

    # the OTA at every point, then the step of each phase in the network of each point's unit
    set runs {}
    foreach {name point} $points {
        lappend runs [file join $run [string map {/ _} $name]] [deck $root $point {} [dict get $net unit]]
    }
    set otas [lmap figures [dipsit::spice::batch $runs] {ota $figures}]
    set cases [lmap ota $otas {cases $net $loop $ota}]
    if {[dict get $o -transient]} {
        set runs {}
        foreach {name point} $points point_cases $cases {
            lappend runs [file join $run [string map {/ _} $name]] \
                [deck $root $point [dict values $point_cases] [dict get $net unit]]
        }
        set transients [dipsit::spice::batch $runs]
    }

    set sense [dipsit::spec::sense [file join $root signoff dipsit.limits.toml] settling]
    set shared [expr {[dict get $net realisation] eq "shared"}]
    set lines [list [format "Realisation %s, full scale %g V, 2 pF on the output of the integrator that a phase serves" \
                         [dict get $net realisation] [dict get $net full_scale]]]
    set figures [dict create]
    set i 0
    dict for {phase network} [dict get $net phases] {
        incr i
        set f [expr {$phase eq "integrating" ? $loop : [dict get $loop phases $phase]}]
        lappend lines "" [format "%s: Ci %g units, %g units on the summing node, %g units loading the output" \
                              [string toupper [dict get $names $phase] 0 0] [dict get $network ci] [dict get $network cs] \
                              [dict get $network loads]] \
            [format "  largest change %.3f of the full scale at b = %g, the greatest over seeds 1 to %d" \
                 [dict get $f step] [dict get $net b] [dict get $o -count]] \
            [format "  %-8s %7s %7s %7s %6s %6s %6s %7s %7s %7s %7s %7s %7s %8s" point gm slew pole beta load \
                 jump step threshold tau "slew" error "open" [expr {[dict get $o -transient] ? "ngspice" : ""}]] \
            [format "  %-8s %7s %7s %7s %6s %6s %6s %7s %7s %7s %7s %7s %7s %8s" "" uS uA MHz "" pF % V V ns ns % % \
                 [expr {[dict get $o -transient] ? "ns, %" : ""}]]
        set k -1
        foreach {name point} $points ota $otas point_cases $cases {
            incr k
            set case [dict get $point_cases $phase]
            set m [model $ota $case]
            set open [model $ota [dict replace $case step [dict get $case open]]]
            set row [dict merge $ota $m [dict create open [dict get $open error_pct] step [dict get $case step]]]
            set open_text -
            if {$shared} {
                set open_text [format %.3f [dict get $open error_pct]]
            }
            set text [format "  %-8s %7.1f %7.2f %7.1f %6.3f %6.2f %6.1f %7.4f %7.3f %7.1f %7.1f %7.3f %7s" $name \
                          [expr {1e6 * [dict get $ota gm]}] [expr {1e6 * [dict get $ota slew]}] \
                          [expr {[dict get $ota pole] / (2e6 * acos(-1))}] \
                          [dict get $m beta] [expr {1e12 * [dict get $m load]}] \
                          [expr {100 * [dict get $m feedthrough]}] [dict get $case step] [dict get $m threshold] \
                          [expr {1e9 * [dict get $m tau]}] [expr {1e9 * [dict get $m slew_time]}] \
                          [dict get $m error_pct] $open_text]
            if {[dict get $o -transient]} {
                set s [measured [lindex $transients $k] $i]
                dict set row ngspice $s
                append text [format " %7.1f %7.2f" [expr {1e9 * [dict get $s slew_time]}] [dict get $s error_pct]]
            }
            lappend lines $text
            dict set figures $name $phase $row
        }
    }

    lassign [worst $sense $figures] pick worst_phase
    lappend lines "" \
        "  gm is the OTA's transconductance to its output, slew its differential slew current and" \
        "  pole the folding node's. jump is the output's first move through Ci against the step," \
        "  step the phase's largest move from where its output starts, threshold the largest" \
        "  step that does not slew, tau the linear time constant, and error the error 200 ns into" \
        "  the phase in percent of the step."
    if {$shared} {
        lappend lines \
            "  The OTA's input and output are shorted to their common modes in the non-overlap, so" \
            "  a phase's output starts a share of its integrator's last level from it. open is the" \
            "  error without the short, the output starting from the other integrator's level." \
            "" "Worst phase at each point, by its error:" \
            "  [join [lmap {name phase} $worst_phase {string cat $name " " [string toupper $phase]}] {, }]"
    }
    lappend lines "" \
        [format "Worst point %s%s, error %.3f %%; best %s, %.3f %% (row 2 judges settle.error_pct by its %s limit)" \
             [dict get $pick worst] [expr {$shared ? " in phase [string toupper [dict get $pick phase]]" : ""}] \
             [dict get $pick worst_value] [dict get $pick best] [dict get $pick best_value] $sense]
    return [list $lines [dict create figures $figures pick $pick worst_phase $worst_phase cases $cases]]
}

# cases NET LOOP OTA: each phase's network at one corner point in F, as the model and
# the step bench take it, with its step in V with the OTA's nodes shorted (step) and
# open (open, which the model and the bench do not read)
proc dipsit::settling::cases {net loop ota} {
    set unit [dict get $ota cunit]
    set steps [steps $net $loop $ota]
    set cases [dict create]
    dict for {phase network} [dict get $net phases] {
        dict set cases $phase [dict create ci [expr {[dict get $network ci] * $unit}] \
            cs [expr {[dict get $network cs] * $unit}] \
            cload [expr {2e-12 + [dict get $network loads] * $unit}] \
            step [dict get $steps $phase shorted] open [dict get $steps $phase open]]
    }
    return $cases
}

# worst SENSE FIGURES: the worst phase of each point by its error, then the worst point;
# FIGURES holds each point's phases and their error_pct
proc dipsit::settling::worst {sense figures} {
    set errors {}
    set worst_phase [dict create]
    dict for {name by_phase} $figures {
        set phase_errors {}
        dict for {phase row} $by_phase {
            lappend phase_errors $phase [dict get $row error_pct]
        }
        set pick [dipsit::worst::pick $sense $phase_errors]
        dict set worst_phase $name [dict get $pick worst]
        lappend errors $name [dict get $pick worst_value]
    }
    set pick [dipsit::worst::pick $sense $errors]
    dict set pick phase [dict get $worst_phase [dict get $pick worst]]
    return [list $pick $worst_phase]
}
