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

# the options of a run with their defaults, the own m of the order filled in
proc dipsit::dsm::resolve {args} {
    set o [dict create -order 2 -m "" -b1 "" -b 1 -a3 1 -level -6 -swing Inf -seed 1 \
        -sigma 0 -errors {} -scheme own -leak 0]
    if {[llength $args] % 2} {
        error "dsm: options come in pairs: $args"
    }
    foreach {key value} $args {
        if {![dict exists $o $key]} {
            error "dsm: unknown option $key"
        }
        dict set o $key $value
    }
    set order [dict get $o -order]
    dipsit::ntf::order $order
    foreach {name key} {m m b1 b1} {
        if {[dict get $o -$name] eq ""} {
            dict set o -$name [dict get [own $order] $key]
        }
    }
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

# one run: 96 warm-up clocks, then the record of 4096 bits
proc dipsit::dsm::run {args} {
    variable warmup
    variable bin
    variable dither
    variable shaping_taps
    set points $dipsit::spectrum::points

    set o [resolve {*}$args]
    set order [dict get $o -order]
    set m [dict get $o -m]
    if {[llength $m] != $order} {
        error "dsm: order $order takes $order weights m, not '$m'"
    }
    foreach x $m {
        number "weight m" $x
    }
    set b1 [number b1 [dict get $o -b1]]
    set b [number b [dict get $o -b]]
    set a3 [number a3 [dict get $o -a3]]
    set level [number "input level" [dict get $o -level] -Inf 0]
    set swing [number swing [dict get $o -swing] 0]
    set sigma [number "mismatch sigma" [dict get $o -sigma] 0 0.5]
    set leak [number leak [dict get $o -leak] 0 1]
    set seed [dict get $o -seed]
    if {![string is integer -strict $seed] || $seed < 1} {
        error "dsm: seed '$seed' is not a whole number of 1 or more"
    }
    set taps [capacitors $order [dict get $o -scheme]]
    set names [lsort -unique -dictionary [concat integrating {*}[dict values $taps]]]

    # capacitor errors p, eq. (9), drawn in a fixed order at every sigma
    expr {srand($seed)}
    foreach name $names {
        set p($name) [expr {$sigma * [gauss]}]
    }
    dict for {name value} [dict get $o -errors] {
        if {$name ni $names} {
            error "dsm: no capacitor '$name' in the loop of order $order ([join $names {, }])"
        }
        set p($name) [number "error of $name" $value -0.5 0.5]
    }

    # each tap's weight over Ci, one a capacitor in turn
    set weight(input) [lmap name [dict get $taps input] {
        expr {$b1 * (1 + $p($name)) / (1 + $p(integrating))}
    }]
    for {set t 1} {$t <= $order} {incr t} {
        set mt [lindex $m [expr {$t - 1}]]
        set at [lindex [dict get $shaping_taps $order] [expr {$t - 1}]]
        set weight(dac_$t) [lmap name [dict get $taps dac_$t] {
            expr {$b * $mt * (1 + $p($name)) / (1 + $p(integrating))}
        }]
        set weight(shaping_$t) [lmap name [dict get $taps shaping_$t] {
            expr {$a3 * $at * (1 + $p($name)) / (1 + $p(integrating))}
        }]
    }

    set pi [expr {acos(-1)}]
    set amplitude [expr {pow(10, $level / 20.0)}]
    set phase [expr {2 * $pi * rand()}]
    set memory [expr {1 - $leak}]
    for {set k -$order} {$k < 0} {incr k} {
        set u($k) 0.0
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
    set total [expr {$warmup + $points}]
    for {set n 0} {$n < $total} {incr n} {
        set u($n) [expr {$amplitude * sin(2 * $pi * $bin * ($n - $warmup) / $points + $phase)}]

        # B1, the input of n clocks ago, sampled on the set of its clock
        set k [expr {$n - $order}]
        set w $weight(input)
        set sum [expr {[lindex $w [expr {$k % [llength $w]}]] * $u($k)}]

        # B2, the delayed bits, and B3, the held samples of v
        for {set t 1} {$t <= $order} {incr t} {
            set k [expr {$n - $t}]
            set w $weight(dac_$t)
            set sum [expr {$sum + [lindex $w [expr {$k % [llength $w]}]] * $y($k)}]
            set w $weight(shaping_$t)
            set sum [expr {$sum + [lindex $w [expr {$k % [llength $w]}]] * $v($k)}]
        }

        # integrator and OTA swing
        set x [expr {$memory * $v([expr {$n - 1}]) + $sum}]
        if {abs($x) > $swing} {
            set x [expr {$x > 0 ? $swing : -$swing}]
            incr clipped
        }
        set v($n) $x
        set high [expr {max($high, abs($x))}]
        set step [expr {max($step, abs($x - $v([expr {$n - 1}])))}]

        # comparator
        set y($n) [expr {$x + $dither * [gauss] >= 0 ? 1.0 : -1.0}]
        lappend integrator $x
        if {$n >= $warmup} {
            lappend bits $y($n)
            set vv [expr {$vv + $x * $x}]
            set yv [expr {$yv + $x * $y($n)}]
        }
        unset u([expr {$n - $order}]) v([expr {$n - $order}]) y([expr {$n - $order}])
    }

    # quantizer gain seen by the loop, <y v>/<v^2>
    set gain [expr {$vv > 0 ? $yv / $vv : Inf}]
    return [dict create bits $bits integrator $integrator swing $high step $step clipped $clipped gain $gain]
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
    for {set seed 1} {$seed <= $count} {incr seed} {
        set r [record {*}$args -seed $seed]
        lappend sqnr [dict get $r sqnr_db]
        lappend gains [dict get $r gain]
        set swing [expr {max($swing, [dict get $r swing])}]
        set step [expr {max($step, [dict get $r step])}]
        incr clipped [dict get $r clipped]
    }
    return [dict merge [statistics $sqnr] [dict create values $sqnr swing $swing step $step clipped $clipped \
        gain [dict get [statistics $gains] median]]]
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

# the floor: one design point over seeds 1 to COUNT
proc dipsit::dsm::floor {count args} {
    set s [seeds $count {*}$args]
    set lines [list "Behavioural loop: [describe {*}$args]" [header ""] [row "" $s] {*}[legend]]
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

    set points {}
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
