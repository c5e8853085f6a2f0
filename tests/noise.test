# Noise referral: kT/C of each kind of capacitor, the OTA's white and flicker noise, the budget
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval noisetest {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the shared first cut at ss and 125 C, one half in F: a unit of 0.588415 pF
    variable unit 0.5884152526277501e-12
    variable shared [dict create input [expr {2 * $unit}] dac_a2 [expr {2 * $unit}] c1 [expr {16 * $unit}] \
                         c2 [expr {8 * $unit}] sample [expr {2 * $unit}] dac_b [expr {0.40625 * $unit}]]
    variable resampled [dict create input $unit dac_1 [expr {1.625 * $unit}] dac_2 [expr {0.625 * $unit}] \
                            shaping_0 [expr {8 * $unit}] shaping_1 [expr {8 * $unit}]]

    # kT at 125 C by hand
    variable kt [expr {1.380649e-23 * 398.15}]

    # dipsit_ota's pair, folding sources and sinks with their gm, ID and in-band flicker
    # at tt and 27 C from one ngspice run, the noise of bins 2 to 8 integrated from 488 to
    # 1953 Hz at the input
    proc ota_run {} {
        variable root
        variable run
        if {[info exists run]} {
            return $run
        }
        set point [dipsit::spec::corner [file join $root signoff dipsit.limits.toml] tt]
        set lines [dipsit::spice::header $point]
        lappend lines ".include [file join $root cells dipsit_ota.spice]" ".param vcmi=0.75" \
            "vdd vdd 0 {vdd}" "vss vss 0 0" "vcm vcm 0 {vdd/2}" "ib vdd ibias 1u" \
            "efb fb 0 outn outp 1" "rfb fb fbl 1e12" "cfb fbl 0 1" "vac ac 0 dc 0 ac 1" \
            "eip inp 0 vol='vcmi + 0.5*v(fbl) + 0.5*v(ac)'" "ein inn 0 vol='vcmi - 0.5*v(fbl) - 0.5*v(ac)'" \
            "cl1 outp 0 2p" "cl2 outn 0 2p" "xdut inp inn outp outn vcm ibias vdd vss dipsit_ota" \
            "xunit cu 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16" "vcu cu 0 0" ".control" "op" \
            "let cunit = @c.xunit.c1\[capacitance\]" "print cunit"
        set devices {xm1 nfet xm2 nfet xmp1 pfet xmp2 pfet xmn1 nfet xmn2 nfet}
        foreach {name kind} $devices {
            set m m.xdut.$name.msky130_fd_pr__${kind}_01v8_lvt
            lappend lines "let gm_$name = @$m\[gm\]" "let id_$name = abs(@$m\[id\])" "print gm_$name id_$name"
        }
        lappend lines "noise v(outp,outn) vac dec 20 488 1953 1" "setplot noise2"
        foreach {name kind} $devices {
            lappend lines "let flicker_$name = inoise_total.m.xdut.$name.msky130_fd_pr__${kind}_01v8_lvt.1overf" \
                "print flicker_$name"
        }
        lappend lines ".endc" ".end" ""
        set run [lindex [dipsit::spice::batch [list [file join $root build tests noise tt] [join $lines \n]]] 0]
        return $run
    }
}

test noise-1.0 {kT/C of an input set, a DAC tap, C2's input capacitor and the paper's B3 against the hand calculation} -body {
    set s [dipsit::noise::capacitors shared $noisetest::shared 125]
    set p [dipsit::noise::capacitors resampled $noisetest::resampled 125]
    set u $noisetest::unit
    set kt $noisetest::kt
    # hand: 4 kT C over Cin^2, and in phase B over (g b1 C2)^2 with g = 1/4 and b1 = 1/8
    set hand [list \
        [expr {4 * $kt / (2 * $u)}] \
        [expr {4 * $kt * 2 * $u / pow(2 * $u, 2)}] \
        [expr {4 * $kt * 2 * $u / pow(0.25 * 0.125 * 8 * $u, 2)}] \
        [expr {4 * $kt * 8 * $u / pow($u, 2)}]]
    set tool [list [dict get $s input variance] [dict get $s dac_a2 variance] [dict get $s sample variance] \
                  [dict get $p shaping_1 variance]]
    list [lmap a $tool b $hand {expr {abs($a / $b - 1) < 1e-9}}] \
        [dict get $s input shaped] [dict get $s sample shaped] [dict get $p shaping_0 shaped]
} -result {{1 1 1 1} 0 1 0}

test noise-1.1 {the paper's B3 against its input: 64 times the input set's kT/C for each set at Ci = 8 Cin} -body {
    set p [dipsit::noise::capacitors resampled $noisetest::resampled 125]
    format %.6f [expr {[dict get $p shaping_0 variance] / [dict get $p input variance]}]
} -result 8.000000

test noise-1.2 {row 4's band: seven bins of 2/4096 plain, and the first integrator's share by hand} -body {
    set n 4096.0
    set shaped 0.0
    foreach k {2 3 4 5 6 7 8} {
        set shaped [expr {$shaped + 2 / $n * pow(2 * sin(acos(-1) * $k / $n), 2)}]
    }
    list [expr {abs([dipsit::noise::band 0] - 14 / $n) < 1e-15}] [expr {abs([dipsit::noise::band 1] / $shaped - 1) < 1e-12}] \
        [expr {[dipsit::noise::band 1] < 1e-3 * [dipsit::noise::band 0]}]
} -result {1 1 1}

test noise-1.3 {a missing capacitor, a garbled one and an empty input capacitor fail} -body {
    set out {}
    lappend out [catch {dipsit::noise::capacitors shared [dict remove $noisetest::shared sample] 27} m] $m
    lappend out [catch {dipsit::noise::capacitors shared [dict replace $noisetest::shared dac_b 1p] 27} m] $m
    lappend out [catch {dipsit::noise::capacitors shared [dict replace $noisetest::shared input 0] 27} m] $m
    lappend out [catch {dipsit::noise::capacitors folded $noisetest::shared 27} m] $m
    lappend out [catch {dipsit::noise::kt -300} m] $m
} -result {1 {noise: no capacitance sample} 1 {noise: capacitance dac_b '1p' is not a number} 1 {noise: capacitance input must be more than 0} 1 {noise: realisation 'folded' is neither resampled nor shared} 1 {noise: temperature -300 lies outside -273.15 to Inf}}

# Hand: with one input set phase A has only Cin, 4 kT Cin/Cin^2 = 4 kT/Cin, and phase B
# is the two-set loop's, over (g b1 C2)^2 = (1/4 x 1/8 x 8 units)^2.
test noise-1.4 {the one-set variant's kT/C against the hand figure, one input set fewer than the two-set loop} -body {
    set u $noisetest::unit
    set kt $noisetest::kt
    set one [dipsit::noise::capacitors shared [dict remove $noisetest::shared dac_a2] 125 1]
    set two [dipsit::noise::capacitors shared $noisetest::shared 125]
    set hand_a [expr {4 * $kt / (2 * $u)}]
    set hand_b [expr {4 * $kt * 2.40625 * $u / pow(0.25 * 0.125 * 8 * $u, 2)}]
    list [dict keys $one] [expr {abs([dict get $one input variance] / $hand_a - 1) < 1e-12}] \
        [expr {abs(([dict get $one sample variance] + [dict get $one dac_b variance]) / $hand_b - 1) < 1e-12}] \
        [expr {abs(([dipsit::noise::inband $two] - [dipsit::noise::inband $one]) / ($hand_a * [dipsit::noise::band 0]) - 1) < 1e-12}]
} -result {{input sample dac_b} 1 1 1}

test noise-1.5 {one input set with a dac_a2, with the paper's realisation or with three sets fails} -body {
    set out {}
    lappend out [catch {dipsit::noise::capacitors shared $noisetest::shared 27 1} m] $m
    lappend out [catch {dipsit::noise::capacitors resampled $noisetest::resampled 27 1} m] $m
    lappend out [catch {dipsit::noise::capacitors shared $noisetest::shared 27 3} m] $m
} -result {1 {noise: dac_a2 goes with two input sets} 1 {noise: sets '1' does not go with the resampled realisation} 1 {noise: sets '3' does not go with the shared realisation}}

# Design review C1. The summing node keeps beta^2 of the output's kT/(beta C_L), so the
# hand figure is 2 kT gamma nf beta / C_L for both halves, times (sum(C_s)/Cin)^2.
test noise-2.0 {the OTA's white noise of phase A against the hand figure, phase B's shaped} -body {
    set u $noisetest::unit
    set caps [dict merge $noisetest::shared [dict create sum_a [expr {4 * $u + 0.2e-12}] sum_b [expr {2.40625 * $u + 0.2e-12}]]]
    set phases {a {beta 0.78 load 2.6e-12} b {beta 0.73 load 1.8e-12}}
    set w [dipsit::noise::phase_white shared $caps $phases 2.5 125]
    set hand [expr {2 * $noisetest::kt * 2.0 / 3 * 2.5 * 0.78 / 2.6e-12 * pow((4 * $u + 0.2e-12) / (2 * $u), 2)}]
    list [expr {abs([dict get $w ota_a variance] / $hand - 1) < 1e-9}] [dict get $w ota_a shaped] [dict get $w ota_b shaped] \
        [dict get $w ota_a_sampled shaped]
} -result {1 0 1 1}

# hand: e is worth C1/Cin = 8 of the input and v 1/(g b1) = 32; a summing-node error
# sum_a/Cin and sum_b/(g b1 C2)
test noise-2.2 {each phase's paths to the input against the hand figures, and a garbled realisation fails} -body {
    set u $noisetest::unit
    set caps [dict merge $noisetest::shared [dict create sum_a [expr {4 * $u}] sum_b [expr {2.40625 * $u}]]]
    set r [dipsit::noise::referral shared $caps]
    list [format %.4f [dict get $r a output]] [format %.4f [dict get $r b output]] [format %.4f [dict get $r a node]] \
        [format %.4f [dict get $r b node]] [dict get $r a shaped] [dict get $r b shaped] \
        [catch {dipsit::noise::referral folded $caps} m] $m
} -result {8.0000 32.0000 2.0000 9.6250 0 1 1 {noise: realisation 'folded' is neither resampled nor shared}}

test noise-2.1 {the white noise does not move with gm: a feedback factor past 1 and a zero load fail} -body {
    set out {}
    lappend out [catch {dipsit::noise::white -beta 1.01 -load 1e-12 -nf 2 -temp 27} m] $m
    lappend out [catch {dipsit::noise::white -beta 0.5 -load 0 -nf 2 -temp 27} m] $m
    lappend out [catch {dipsit::noise::white -beta 0.5 -load 1e-12 -nf 0.9 -temp 27} m] $m
} -result {1 {noise: feedback factor 1.01 lies outside 0 to 1} 1 {noise: the feedback factor and the load must be more than 0} 1 {noise: noise factor 0.9 lies outside 1 to Inf}}

# Design review C4. The tool takes the kit's weak-inversion flicker term, which bounds
# the kit's model from above. It lies 13 % to 18 % over ngspice for the nfets of
# dipsit_ota; the folding sources, pfets nearer strong inversion, read 2.3 times
# ngspice's noise (miss 16). The test returns the devices off by more than 50 % or under
# ngspice, and expects the folding sources only.
test noise-3.0 {each device's in-band flicker against a .noise run of dipsit_ota at tt and 27 C, but for the listed miss} -body {
    set run [noisetest::ota_run]
    set sizes [dipsit::sizes::load [file join $noisetest::root design ota.sizes.tcl]]
    set table [dipsit::tables::load [file join $noisetest::root tables tt.tcl]]
    set devices [dict create]
    foreach name {xm1 xm2 xmp1 xmp2 xmn1 xmn2} {
        set e [dict get $sizes $name]
        set gm [dict get $run gm_$name]
        dict set devices $name [dict create model [dict get $e model] w [dict get $e w] l [dict get $e l] nf [dict get $e nf] \
            gmid [expr {$gm / [dict get $run id_$name]}] gm $gm \
            n [dipsit::closure::slope $table [dict get $e model] [dict get $e l] 0.3 27]]
    }
    set tool [dipsit::noise::flicker $devices [dict get $run gm_xm1] 27]

    # the tool sums the bins; the run integrates 488 to 1953 Hz, so the same density is
    # integrated here by hand
    set misses {}
    dict for {name d} $devices {
        set card [dipsit::kit::card_values [dict get $d model] [expr {[dict get $d w] / [dict get $d nf]}] [dict get $d l] {noia ef toxe}]
        set ef [dict get $card ef]
        set density [dipsit::noise::flicker_density -w [dict get $d w] -l [dict get $d l] -gmid [dict get $d gmid] -temp 27 \
                         -n [dict get $d n] -noia [dict get $card noia] -ef $ef -toxe [dict get $card toxe]]
        set integral [expr {$density * (pow(1953, 1 - $ef) - pow(488, 1 - $ef)) / (1 - $ef) * pow([dict get $d gm] / [dict get $run gm_xm1], 2)}]
        set ratio [expr {sqrt($integral) / [dict get $run flicker_$name]}]
        if {$ratio < 1 || $ratio > 1.5} {
            lappend misses $name
        }
        # the bins' sum against the integral of the same density
        set bins [dict get $tool $name]
        if {abs($bins / $integral - 1) > 0.35} {
            lappend misses "$name bins"
        }
    }
    return $misses
} -result {xmp1 xmp2}

test noise-3.1 {the kit's MIM unit by its own equation against ngspice's capacitance at tt} -body {
    set run [noisetest::ota_run]
    expr {abs([dipsit::kit::mim 16 16 nominal] / [dict get $run cunit] - 1) < 0.005}
} -result 1

test noise-3.2 {a device outside the kit's bins and a garbled gm/ID fail} -body {
    set out {}
    lappend out [catch {dipsit::kit::card_values pfet_01v8_lvt 5 0.2 {noia}} m] $m
    lappend out [catch {dipsit::noise::flicker_density -w 5 -l 1 -gmid x -temp 27 -n 1.3 -noia 1e41 -ef 1 -toxe 4e-9} m] $m
} -result {1 {kit sky130A: no bin of pfet_01v8_lvt holds W 5 um by L 0.2 um} 1 {noise: gm/ID 'x' is not a number}}

# Design review C5: -97, -103, -103 and -103 dBFS sum to -94.6 dBFS
test noise-4.0 {the budget's sum of its four lines against the hand figure} -body {
    format %.1f [dipsit::noise::budget $dipsit::noise::lines_budget]
} -result -94.6

# hand: 1e-9 + 1e-10 + 1e-11 is -89.547 dB
test noise-4.1 {the budget's sum in both orders, a line above full scale and a garbled line fail} -body {
    set a [dipsit::noise::budget {thermal -90 flicker -100 quantisation -110 settling -Inf}]
    set b [dipsit::noise::budget {settling -Inf quantisation -110 flicker -100 thermal -90}]
    list [format %.3f $a] [expr {$a == $b}] [catch {dipsit::noise::budget {thermal 3}} m] $m \
        [catch {dipsit::noise::budget {thermal x}} m] $m
} -result {-89.547 1 1 {noise: line thermal 3 lies outside -Inf to 0} 1 {noise: line thermal 'x' is not a number}}

cleanupTests
