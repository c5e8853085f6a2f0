# Behavioural loop: hand-worked clocks, eq. (9), the fold of alternating sets, sweeps
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval dsmtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]

    proc median {args} {
        dict get [dipsit::dsm::seeds 20 {*}$args] median
    }

    # mean of |NTF|^2 over 0 to pi, midpoints
    proc ntf_power {m} {
        variable pi
        set study [dipsit::ntf::study 2 $m]
        set sum 0.0
        set count 4096
        for {set i 0} {$i < $count} {incr i} {
            set g [dipsit::ntf::gain [dict get $study NTF] [dict get $study D] [expr {($i + 0.5) * $pi / $count}]]
            set sum [expr {$sum + $g * $g}]
        }
        expr {$sum / $count}
    }

    # the ideal loop over seeds 1 to 20, run once
    proc ideal {} {
        variable ideal
        if {![info exists ideal]} {
            set ideal [dipsit::dsm::seeds 20]
        }
        return $ideal
    }

}

# The loop by hand

# With no input, v(0) = 0 and the comparator's noise sets the first bit s. Then
# v(1) = m1 s and y(1) = -s, and v(2) = v(1) + m1 y(1) + m2 s + (v(1) - v(0)) = (m1 + m2) s.
test dsm-1.0 {the first three clocks with no input, by hand} -body {
    set r [dipsit::dsm::run -level -Inf -seed 3]
    lassign [lrange [dict get $r integrator] 0 2] v0 v1 v2
    set s [expr {$v1 < 0 ? 1 : -1}]
    list $v0 [expr {$v1 == -1.625 * $s}] [expr {abs($v2 - (-1.625 + 0.625) * $s) < 1e-15}]
} -result {0.0 1 1}

test dsm-1.1 {every clock of a record follows v(1 - z^-1) = b1 z^-2 u + (m1 z^-1 + m2 z^-2) y + (z^-1 - z^-2) v} -body {
    set r [dipsit::dsm::run -level -Inf -seed 2]
    set v [lrange [dict get $r integrator] 96 end]
    set y [dict get $r bits]
    set worst 0.0
    for {set n 2} {$n < 4096} {incr n} {
        set change [expr {[lindex $v $n] - [lindex $v $n-1]}]
        set branches [expr {-1.625 * [lindex $y $n-1] + 0.625 * [lindex $y $n-2] + [lindex $v $n-1] - [lindex $v $n-2]}]
        set worst [expr {max($worst, abs($change - $branches))}]
    }
    list [expr {$worst < 1e-12}] [expr {[dict get $r swing] == [tcl::mathfunc::max {*}[lmap x [dict get $r integrator] {expr {abs($x)}}]]}]
} -result {1 1}

test dsm-1.2 {the largest step is the largest change of v in one clock} -body {
    set r [dipsit::dsm::run -seed 4]
    set v [dict get $r integrator]
    set step 0.0
    set previous 0.0
    foreach x $v {
        set step [expr {max($step, abs($x - $previous))}]
        set previous $x
    }
    expr {$step == [dict get $r step]}
} -result 1

test dsm-1.3 {a swing limit holds v and counts the clocks held} -body {
    set r [dipsit::dsm::run -swing 2 -seed 1]
    list [expr {[dict get $r swing] <= 2}] [expr {[dict get $r clipped] > 0}]
} -result {1 1}

# Eq. (9), a0 = a0s (1 + p1)/(1 + p2), per capacitor

test dsm-2.0 {both B3 sets 1 % large give the record of a3 = 1.01} -body {
    set a [dipsit::dsm::run -seed 5 -errors {shaping_0 0.01 shaping_1 0.01}]
    set b [dipsit::dsm::run -seed 5 -a3 1.01]
    expr {[dict get $a bits] eq [dict get $b bits]}
} -result 1

test dsm-2.1 {Ci 1 % large gives the record of every ratio over 1.01} -body {
    set a [dipsit::dsm::run -seed 6 -errors {integrating 0.01}]
    set r [expr {1 / 1.01}]
    set b [dipsit::dsm::run -seed 6 -a3 $r -b $r -b1 $r]
    expr {[dict get $a bits] eq [dict get $b bits]}
} -result 1

test dsm-2.2 {each capacitor has its own error: one input set off changes the record, B2 has one capacitor a tap} -body {
    set a [dipsit::dsm::run -seed 7]
    set b [dipsit::dsm::run -seed 7 -errors {input_1 0.01}]
    list [expr {[dict get $a bits] ne [dict get $b bits]}] [dict get [dipsit::dsm::capacitors 2 own] dac_2] \
        [dict get [dipsit::dsm::capacitors 2 own] shaping_2] [dict get [dipsit::dsm::capacitors 2 paper] dac_2]
} -result {1 dac_2 {shaping_0 shaping_1} {dac_2_0 dac_2_1}}

# The fold of alternating sets, design review R7

# The paper's scheme holds the bit of tap m2 on two sets whose ratio differs by D. The
# half-difference times (-1)^n moves y's noise near fs/2 into the band, where it reaches
# the output with unity gain: e = (D/2)^2 m2^2 |NTF(-1)|^2 sq^2 / OSR. The bit is +-1, so
# the quantisation noise's power is sq^2 = (1 - A^2/2) / mean |NTF|^2.
test dsm-3.0 {fold of 0.1 % between B2's sets: median of 20 seeds within 3 dB of the hand figure} -body {
    set delta 0.001
    set m2 0.625
    set signal [expr {pow(10, -6 / 10.0) / 2}]
    set quantisation [expr {(1 - $signal) / [dsmtest::ntf_power {-1.625 0.625}]}]
    set fold [expr {pow($delta / 2 * $m2, 2) * pow(4 / 1.75, 2) * $quantisation / 256}]
    set hand [expr {10 * log10($signal / $fold)}]
    set measured [dsmtest::median -scheme paper -errors [list dac_2_0 [expr {$delta / 2}] dac_2_1 [expr {-$delta / 2}]]]
    puts "dsm-3.0: fold at 0.1 %, median [format %.2f $measured] dB, hand [format %.2f $hand] dB"
    expr {abs($measured - $hand) <= 3}
} -result 1

# Listed miss 13 of the design review: the review's 74.4 dB names neither the branch
# nor the m nor how the set error is counted.
test dsm-3.1 {the same fold within 3 dB of design review R7's 74.4 dB} -body {
    set measured [dsmtest::median -scheme paper -errors {dac_2_0 0.0005 dac_2_1 -0.0005}]
    expr {abs($measured - 74.4) <= 3 ? "within 3 dB" : "off by more than 3 dB"}
} -result {off by more than 3 dB}

test dsm-3.2 {1 % between the own B3 sets costs little, as both taps take one sample, where 1 % between the paper's B2 sets costs 30 dB} -body {
    set sets [dsmtest::median -errors {shaping_0 0.005 shaping_1 -0.005}]
    set paper [dsmtest::median -scheme paper -errors {dac_2_0 0.005 dac_2_1 -0.005}]
    puts "dsm-3.2: 1 % between sets, own B3 median [format %.2f $sets] dB, paper's B2 [format %.2f $paper] dB"
    list [expr {$sets > 90}] [expr {$paper < 70}]
} -result {1 1}

# The floor and the B3 ratio

# Listed miss 12 of the design review: the quantizer's gain drops to about 0.6 at the
# own m and -6 dBFS, which raises the in-band noise over the study's figure.
test dsm-4.0 {ideal loop with the own m: median SQNR of 20 seeds at least 100 dB at -6 dBFS} -body {
    set s [dsmtest::ideal]
    puts [format "dsm-4.0: floor, median %.2f dB, 5th percentile %.2f dB, quantizer gain %.3f" \
        [dict get $s median] [dict get $s p5] [dict get $s gain]]
    expr {[dict get $s median] >= 100 ? "floor met" : "under the floor"}
} -result {under the floor}

# The study's in-band share of white noise assumes a quantizer gain of 1; at gain k the
# in-band NTF is 1/k times larger. The method extrapolates bins 2, 3, 7 and 8 to seven
# bins, which reads noise rising as f^4 high by sum(k^4 + 2 k^2 + 1/3) 7/4 over the
# integral of k^4 from 0 to 8, and its median lies above its mean.
test dsm-4.1 {the floor's median within 3 dB of the hand figure from the study's in-band share} -body {
    set s [dsmtest::ideal]
    set study [dipsit::ntf::study 2 {-1.625 0.625}]
    set signal [expr {pow(10, -6 / 10.0) / 2}]
    set quantisation [expr {(1 - $signal) / [dsmtest::ntf_power {-1.625 0.625}]}]
    set gain [dict get $s gain]
    set band [expr {$quantisation * pow(10, [dict get $study power_db] / 10) / ($gain * $gain)}]
    set means {}
    set sum 0.0
    foreach k {2 3 7 8} {
        set mu [expr {pow($k, 4) + 2 * $k * $k + 1 / 3.0}]
        lappend means $k $mu
        set sum [expr {$sum + $mu}]
    }
    set method [expr {$sum * 7 / 4.0 / (pow(8, 5) / 5)}]
    set median [expr {10 * log10($sum) - [hand::median_db $means]}]
    set hand [expr {10 * log10($signal / ($band * $method)) + $median}]
    puts [format "dsm-4.1: floor median %.2f dB, hand %.2f dB (gain %.3f, method %+.2f dB, median %+.2f dB)" \
        [dict get $s median] $hand $gain [expr {10 * log10($method)}] $median]
    expr {abs([dict get $s median] - $hand) <= 3}
} -result 1

test dsm-4.2 {a3 = 0.9 moves a zero to z = 0.9 and costs more than 10 dB} -body {
    set ideal [dict get [dsmtest::ideal] median]
    set off [dsmtest::median -a3 0.9]
    puts "dsm-4.2: a3 = 0.9 median [format %.2f $off] dB against [format %.2f $ideal] dB"
    expr {$ideal - $off > 10}
} -result 1

# A leak e makes the NTF numerator 1 - (2 - e) z^-1 + z^-2, flat at e/k in the band.
test dsm-4.3 {an integrator leak of 1.03e-3: median within 3 dB of the hand figure} -body {
    set e 1.03e-3
    set s [dipsit::dsm::seeds 20 -leak $e]
    set signal [expr {pow(10, -6 / 10.0) / 2}]
    set quantisation [expr {(1 - $signal) / [dsmtest::ntf_power {-1.625 0.625}]}]
    set gain [dict get $s gain]
    set band [expr {$quantisation * pow($e / $gain, 2) / 256}]
    set bin 1.0
    set hand [expr {10 * log10($signal / $band) + 10 * log10(4 * $bin) - [hand::median_db [list 2 $bin 3 $bin 7 $bin 8 $bin]]}]
    puts [format "dsm-4.3: leak %g, median %.2f dB, hand %.2f dB" $e [dict get $s median] $hand]
    expr {abs([dict get $s median] - $hand) <= 3}
} -result 1

test dsm-4.4 {order 3 with its own m and input ratio runs stable and shapes harder than order 2} -body {
    set three [dipsit::dsm::seeds 5 -order 3]
    expr {[dict get $three median] > [dict get [dipsit::dsm::seeds 5] median] + 10}
} -result 1

# Statistics

test dsm-5.0 {median and 5th percentile of unequal values in both orders} -body {
    set up {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
    set a [dipsit::dsm::statistics $up]
    set b [dipsit::dsm::statistics [lreverse $up]]
    list [dict get $a median] [dict get $a p5] [dict get $b median] [dict get $b p5] [dict get $b greatest] \
        [format %.4f [dict get $b spread]]
} -result {10.5 1 10.5 1 20 5.9161}

test dsm-5.1 {odd count, and the 5th percentile of 21 values is the second least} -body {
    set values {}
    for {set i 21} {$i >= 1} {incr i -1} {
        lappend values $i
    }
    set s [dipsit::dsm::statistics $values]
    list [dict get $s median] [dict get $s p5]
} -result {11 2}

test dsm-5.2 {equal values} -body {
    set s [dipsit::dsm::statistics {3 3 3}]
    list [dict get $s median] [dict get $s p5] [dict get $s greatest] [dict get $s spread]
} -result {3 3 3 0.0}

test dsm-5.3 {an empty list and a non-number fail} -body {
    list [catch {dipsit::dsm::statistics {}} a] $a [catch {dipsit::dsm::statistics {1 x}} b] $b
} -result {1 {dsm: no values to take a median of} 1 {dsm: value 'x' is not a number}}

# Refusals

test dsm-6.0 {bad options fail with a message} -body {
    set out {}
    foreach {options pattern} {
        {-order 4}              {order '4': *}
        {-m {-1.625}}           {dsm: order 2 takes 2 weights m*}
        {-b1 NaN}               {dsm: b1 'NaN' is not a number}
        {-sigma -0.001}         {dsm: mismatch sigma -0.001 lies outside*}
        {-seed 0}               {dsm: seed '0' is not*}
        {-level 1}              {dsm: input level 1 lies outside*}
        {-scheme odd}           {dsm: scheme 'odd'*}
        {-errors {dac_9 0.01}}  {dsm: no capacitor 'dac_9'*}
        {-swing -1}             {dsm: swing -1 lies outside*}
        {-bogus 1}              {dsm: unknown option -bogus}
        {-order}                {dsm: options come in pairs*}
        {-order 3 -scheme paper} {dsm: the paper's scheme is modelled for order 2 only}
    } {
        lappend out [catch {dipsit::dsm::run {*}$options} message] [string match $pattern $message]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test dsm-6.1 {the command: one point prints its figures, bad use exits 2} -body {
    lassign [cases::dipsit dsm --seeds 2] code out
    list $code [regexp {median +p5} $out] \
        [lindex [cases::dipsit dsm --order 4] 0] \
        [lindex [cases::dipsit dsm --mismatch --levels] 0] \
        [lindex [cases::dipsit dsm --plot build] 0] \
        [lindex [cases::dipsit dsm --mismatch --seeds 3] 0] \
        [lindex [cases::dipsit dsm --levels --level -6] 0] \
        [lindex [cases::dipsit dsm --seeds 0] 0]
} -result {0 1 2 2 2 2 2 2}

test dsm-6.3 {a sweep gives each point its own row and the point's own figures} -body {
    set saved $dipsit::dsm::count
    set dipsit::dsm::count 2
    lassign [dipsit::dsm::choices] lines numbers
    set dipsit::dsm::count $saved
    set rows [dict get $numbers choices]
    set own [lsearch -inline -index 0 $rows 0.375]
    list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0] \
        [expr {[lindex $own 1] == [dict get [dipsit::dsm::seeds 2] median]}]
} -result {7 0.125 0.875 1}

test dsm-6.2 {a plot without gnuplot on PATH fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set code [catch {dipsit::dsm::plot [file join $dsmtest::root build tests dsm.png] cmd x {{0 1 1}}} message]
    set ::env(PATH) $saved
    auto_reset
    list $code $message
} -match glob -result {1 {dsm: gnuplot is not on PATH*}}

# The shared realisation

test dsm-7.0 {one seeded record at infinite gain: both realisations give the same bits, for g = 1 and 0.5 and either split; swapping the taps' weights changes them} -body {
    set resampled [dict get [dipsit::dsm::run -seed 8] bits]
    set out {}
    foreach options {{} {-g 0.5} {-split 0.625} {-g 0.5 -c2 0.25}} {
        lappend out [expr {[dict get [dipsit::dsm::run -seed 8 -realisation shared {*}$options] bits] eq $resampled}]
    }
    set swapped {-m {0.625 -1.625}}
    lappend out [expr {[dict get [dipsit::dsm::run -seed 8 {*}$swapped] bits] eq $resampled}] \
        [expr {[dict get [dipsit::dsm::run -seed 8 -realisation shared {*}$swapped] bits] eq $resampled}]
} -result {1 1 1 1 0 0}

test dsm-7.1 {every clock of a shared record follows e(1 - z^-1) = b (m1 + m2) z^-2 y and v(1 - z^-1) = g e + g b m1 z^-1 y} -body {
    set r [dipsit::dsm::run -seed 2 -level -Inf -realisation shared -g 0.5 -b 0.125]
    set e [lrange [dict get $r first] 96 end]
    set v [lrange [dict get $r integrator] 96 end]
    set y [dict get $r bits]
    set worst 0.0
    for {set n 2} {$n < 4096} {incr n} {
        set a [expr {[lindex $e $n] - [lindex $e $n-1] - 0.125 * (-1.0) * [lindex $y $n-2]}]
        set b [expr {[lindex $v $n] - [lindex $v $n-1] - 0.5 * [lindex $e $n] - 0.5 * 0.125 * -1.625 * [lindex $y $n-1]}]
        set worst [expr {max($worst, abs($a), abs($b))}]
    }
    expr {$worst < 1e-12}
} -result 1

# A settled phase by hand: cf = 1 holds o = 1 at x = -1/A, so its charge is 1 + 1/A. With
# r = 1.4 on the summing node and cp = 0.1 kept on the input node, the output keeps
# (1 + A + cp)/(1 + A + r + cp) of its level, about 1 - r/A.
test dsm-7.2 {one phase against the charge balance by hand, and the input node carried from the other phase} -body {
    set a 1000.0
    lassign [dipsit::dsm::integrate 1.0 [expr {1 + 1 / $a}] 1.4 0.0 0.1 [expr {-1 / $a}] $a Inf] kept
    set hand [expr {(1 + $a + 0.1) / (1 + $a + 1.4 + 0.1)}]

    # The other integrator left its output at 0.5 and the input node at -0.5/A. The node's
    # charge reaches C1 as a positive input would, A cp 0.5/A over cf (1 + A) + 1 + cp,
    # about cp 0.5/A; a shorted node gives nothing.
    lassign [dipsit::dsm::integrate 1.0 0.0 1.0 0.0 0.1 [expr {-0.5 / $a}] $a Inf] carried
    lassign [dipsit::dsm::integrate 1.0 0.0 1.0 0.0 0.1 0.0 $a Inf] shorted
    list [expr {abs($kept - $hand) < 1e-12}] [expr {abs($kept - (1 - 1.4 / $a)) < 1e-5}] \
        [expr {abs($carried - 0.05 / (1 + $a + 1 + 0.1)) < 1e-15}] [expr {$shorted == 0}]
} -result {1 1 1 1}

test dsm-7.3 {an output past the swing is held there and the input node takes the rest of the charge} -body {
    lassign [dipsit::dsm::integrate 1.0 0.0 1.0 3.0 0.0 0.0 Inf 2.0] out x clipped
    # charge 3 on a node of 1 + 1: x (cf + inputs) = cf out - charge
    list $out $x $clipped [expr {[dict get [dipsit::dsm::run -seed 1 -realisation shared -swing 2] clipped] > 0}]
} -result {2.0 -0.5 1 1}

# A leak of 1e-3 on each integrator: the shared loop's zeros move to 0.999 along the real
# axis, under the band's 1 - 0.0123, so its floor stays; the resampled loop's double zero
# leaves z = 1 and its in-band NTF flattens at e/k, as dsm-4.3 has it.
test dsm-7.4 {a leak of 1e-3 on each integrator: the shared loop keeps its floor within the scatter, the resampled loop falls to the hand figure} -body {
    set e 1e-3
    set floor [dict get [dipsit::dsm::seeds 20 -realisation shared] median]
    set shared [dipsit::dsm::seeds 20 -realisation shared -leak $e]
    set resampled [dipsit::dsm::seeds 20 -leak $e]
    set signal [expr {pow(10, -6 / 10.0) / 2}]
    set quantisation [expr {(1 - $signal) / [dsmtest::ntf_power {-1.625 0.625}]}]
    set gain [dict get $resampled gain]
    set band [expr {$quantisation * pow($e / $gain, 2) / 256}]
    set hand [expr {10 * log10($signal / $band) + 10 * log10(4.0) - [hand::median_db {2 1.0 3 1.0 7 1.0 8 1.0}]}]
    puts [format "dsm-7.4: leak 1e-3, shared %.2f dB against its floor %.2f dB (spread %.1f dB), resampled %.2f dB, hand %.2f dB" \
        [dict get $shared median] $floor [dict get $shared spread] [dict get $resampled median] $hand]
    list [expr {abs([dict get $shared median] - $floor) <= [dict get $shared spread]}] \
        [expr {abs([dict get $resampled median] - $hand) <= 3}]
} -result {1 1}

# At 59.7 dB the resampled loop leaks e = r/A, r = b1 + b (|m1| + |m2|) + 2 a3 of Ci on its
# summing node at b = b1 = 1/8, the circuit's ratios. v is then b times smaller, so the
# quantizer's gain in the loop of b = 1 is b times the measured one.
test dsm-7.5 {59.7 dB of OTA gain: the shared loop keeps its floor, the resampled loop falls to the hand figure of its leak} -body {
    set a [expr {pow(10, 59.7 / 20)}]
    set ratios {-b 0.125 -b1 0.125}
    set floor [dict get [dipsit::dsm::seeds 20 -realisation shared {*}$ratios] median]
    set shared [dipsit::dsm::seeds 20 -realisation shared -gain 59.7 -cp 0.05 -g 0.25 -c2 0.5 {*}$ratios]
    set resampled [dipsit::dsm::seeds 20 -gain 59.7 {*}$ratios]
    set e [expr {(0.125 + 0.125 * 2.25 + 2) / $a}]
    set signal [expr {pow(10, -6 / 10.0) / 2}]
    set quantisation [expr {(1 - $signal) / [dsmtest::ntf_power {-1.625 0.625}]}]
    set band [expr {$quantisation * pow($e / (0.125 * [dict get $resampled gain]), 2) / 256}]
    set hand [expr {10 * log10($signal / $band) + 10 * log10(4.0) - [hand::median_db {2 1.0 3 1.0 7 1.0 8 1.0}]}]
    puts [format "dsm-7.5: 59.7 dB, shared %.2f dB against its floor %.2f dB, resampled %.2f dB, hand %.2f dB (leak %.3g)" \
        [dict get $shared median] $floor [dict get $resampled median] $hand $e]
    list [expr {abs([dict get $shared median] - $floor) <= [dict get $shared spread]}] \
        [expr {abs([dict get $resampled median] - $hand) <= 3}]
} -result {1 1}

test dsm-7.6 {each phase's figures against the record's e and v: own step, move from the level held before, and from the common mode} -body {
    set r [dipsit::dsm::run -seed 4 -realisation shared -g 0.5]
    set e [dict get $r first]
    set v [dict get $r integrator]
    set hand [dict create a {swing 0.0 step 0.0 held 0.0 cm 0.0} b {swing 0.0 step 0.0 held 0.0 cm 0.0}]
    set last_e 0.0
    set last_v 0.0
    foreach en $e vn $v {
        foreach {phase now last level} [list a $en $last_e $last_v b $vn $last_v $en] {
            foreach {name value} [list swing [expr {abs($now)}] step [expr {abs($now - $last)}] \
                                      held [expr {abs($now - $level)}] cm [expr {abs($now)}]] {
                dict set hand $phase $name [expr {max([dict get $hand $phase $name], $value)}]
            }
        }
        set last_e $en
        set last_v $vn
    }
    expr {[dict get $r phases] eq $hand}
} -result 1

# C2 alone scales every change of v, which the comparator does not see: v comes out
# 1/1.01 of itself, clock by clock, and the bits stay.
test dsm-7.7 {errors of 2 % in g alone and in phase B's DAC tap cost nothing within the scatter; every capacitor but C2 changes the record, C2 scales v} -body {
    set floor [dipsit::dsm::seeds 20 -realisation shared]
    set g [dict get [dipsit::dsm::seeds 20 -realisation shared -errors {sample 0.02}] median]
    set tap [dict get [dipsit::dsm::seeds 20 -realisation shared -errors {dac_b -0.02}] median]
    puts [format "dsm-7.7: g 2 %% off %.2f dB, phase B's tap 2 %% off %.2f dB, against %.2f dB (spread %.1f dB)" \
        $g $tap [dict get $floor median] [dict get $floor spread]]
    set base [dict get [dipsit::dsm::run -seed 7 -realisation shared] bits]
    set changed [lmap name {c1 dac_a2 dac_b input_0 input_1 sample} {
        expr {[dict get [dipsit::dsm::run -seed 7 -realisation shared -errors [list $name 0.01]] bits] ne $base}
    }]
    set v [dict get [dipsit::dsm::run -seed 7 -realisation shared] integrator]
    set c2 [dipsit::dsm::run -seed 7 -realisation shared -errors {c2 0.01}]
    set scaled [tcl::mathfunc::max {*}[lmap a $v b [dict get $c2 integrator] {expr {abs($a - 1.01 * $b)}}]]
    list [expr {abs($g - [dict get $floor median]) <= [dict get $floor spread]}] \
        [expr {abs($tap - [dict get $floor median]) <= [dict get $floor spread]}] $changed \
        [expr {[dict get $c2 bits] eq $base}] [expr {$scaled < 1e-12}]
} -result {1 1 {1 1 1 1 1 1} 1 1}

test dsm-7.8 {bad options of the realisations fail with a message} -body {
    set out {}
    foreach {options pattern} {
        {-realisation odd}                     {dsm: realisation 'odd' is neither resampled nor shared}
        {-realisation shared -g 0}             {dsm: g must be more than 0}
        {-realisation shared -g x}             {dsm: g 'x' is not a number}
        {-realisation shared -c2 0}            {dsm: C2 over C1 must be more than 0}
        {-realisation shared -short 2}         {dsm: short 2 lies outside*}
        {-realisation shared -short 0.5}       {dsm: short '0.5' is neither 0 nor 1}
        {-realisation shared -a3 1}            {dsm: -a3 goes with the resampled realisation}
        {-realisation shared -scheme paper}    {dsm: -scheme goes with the resampled realisation}
        {-g 0.5}                               {dsm: -g goes with the shared realisation}
        {-realisation shared -order 3}         {dsm: the shared realisation is modelled for order 2 only}
        {-realisation shared -errors {dac_a1 0.01}} {dsm: no capacitor 'dac_a1'*}
        {-gain -3}                             {dsm: OTA gain in dB -3 lies outside*}
        {-cp -0.1}                             {dsm: input node capacitance -0.1 lies outside*}
    } {
        lappend out [catch {dipsit::dsm::run {*}$options} message] [string match $pattern $message]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test dsm-7.9 {the command: the shared loop prints each phase, its mismatch sweep sweeps g, a garbled realisation exits 2} -body {
    lassign [cases::dipsit dsm --realisation shared --seeds 2] code out
    set saved $dipsit::dsm::count
    set dipsit::dsm::count 1
    lassign [dipsit::dsm::mismatch -realisation shared] lines numbers
    set dipsit::dsm::count $saved
    list $code [regexp {A, e on C1 } $out] [regexp {B, v on C2 } $out] [dict keys $numbers] \
        [lindex [dict get $numbers g] 0 0] [lindex [cases::dipsit dsm --realisation odd] 0] \
        [lindex [cases::dipsit dsm --realisation shared --a3 1] 0]
} -result {0 1 1 {mismatch g} -2 2 2}

# The one-set variant: its capacitor gives u[n-1] and y[n-2] in phase A, so fed the record
# one clock late it is the two-set loop, bit for bit, at infinite gain and b1 = b.
test dsm-8.0 {the one-set loop fed the record one clock late gives the two-set loop's bits exactly, seeds 1 to 20} -body {
    set two [dipsit::dsm::resolve -realisation shared -b 0.125 -b1 0.125]
    set one [dipsit::dsm::resolve -realisation shared -b 0.125 -sets 1]
    set none {c1 0 c2 0 input_0 0 input_1 0 input 0 dac_a2 0 sample 0 dac_b 0}
    set out {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        lassign [dipsit::dsm::stimulus $seed -6] phase u noise
        set bits_two [dict get [dipsit::dsm::shared $two $none $u $noise Inf] bits]
        set bits_one [dict get [dipsit::dsm::shared $one $none [concat 0.0 [lrange $u 0 end-1]] $noise Inf] bits]
        lappend out [expr {$bits_one eq $bits_two}]
    }
    list [dict get $one -b1] [lsort -unique $out]
} -result {0.125 1}

# The same record not delayed must differ, or the test above could not fail.
test dsm-8.1 {the one-set loop fed the same record as the two-set loop gives other bits} -body {
    set two [dipsit::dsm::resolve -realisation shared -b 0.125 -b1 0.125]
    set one [dipsit::dsm::resolve -realisation shared -b 0.125 -sets 1]
    set none {c1 0 c2 0 input_0 0 input_1 0 input 0 dac_a2 0 sample 0 dac_b 0}
    lassign [dipsit::dsm::stimulus 1 -6] phase u noise
    expr {[dict get [dipsit::dsm::shared $two $none $u $noise Inf] bits] eq [dict get [dipsit::dsm::shared $one $none $u $noise Inf] bits]}
} -result 0

test dsm-8.2 {the one-set variant refuses a split other than m1, a b1 other than -b (m1 + m2), a tap of the wrong sign and a third set} -body {
    set out {}
    foreach {options pattern} {
        {-realisation shared -sets 1 -split 0.625}        {dsm: the one-set variant takes the split m1 = -1.625, not 0.625}
        {-realisation shared -sets 1 -b 0.125 -b1 0.25}   {dsm: the one-set variant's b1 is -b (m1 + m2) = 0.125, not 0.25}
        {-realisation shared -sets 1 -m {-1 1}}           {dsm: the one-set variant needs b (m1 + m2) under 0, not 0}
        {-realisation shared -sets 3}                     {dsm: sets '3' is neither 1 nor 2}
        {-sets 1}                                         {dsm: -sets goes with the shared realisation}
    } {
        lappend out [catch {dipsit::dsm::run {*}$options} message] [string match $pattern $message]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

cleanupTests
