# Closure: a design point's arithmetic by hand, the current search, the choice and the refusals
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval closuretest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable base {realisation shared fs 0.9 unit 16 cin 2 k 8 g 0.25 c2 0.5 c 0.375 fold 1 sets 2 name S0}

    # the shared loop's figures, as the behavioural loop gives them at the first cut
    variable loop {median 96.0 swing 0.19 step 0.10 phases {a {swing 0.39 step 0.19 held 0.40 cm 0.39}
        b {swing 0.19 step 0.10 held 0.39 cm 0.19}}}

    proc template {} {
        variable root
        variable template
        if {![info exists template]} {
            set template [dipsit::closure::template $root [file join $root tables] "" build/tests/closure]
        }
        return $template
    }

    # a corner point of the template with its unit
    proc at {name} {
        set p [dict get [template] $name]
        dict set p cunit [dipsit::kit::mim 16 16 [dict get $p point cap]]
    }
}

test closure-1.0 {the base point's network as drawn is the committed sizes file's, capacitor for capacitor} -body {
    set drawn [dipsit::closure::draw [dipsit::closure::sizes $closuretest::base] 16]
    set file [dipsit::sizes::load [file join $closuretest::root design dsm.sizes.tcl]]
    set out {}
    dict for {name entry} $file {
        lappend out $name [expr {[dict get $drawn $name] eq $entry}]
    }
    return $out
} -result {c1 1 input_0 1 input_1 1 dac_a2 1 c2 1 sample 1 dac_b 1}

# Hand: a side of 10.14 um gives 0.406309 units at nominal (settling-6.0), 12.615 um
# 0.624992 and 14.955 um 0.875; 0.01 units would need a side of 1.463 um. The area of
# both halves at a 2 um pitch: 2 ((3 + 1 + 6) 18^2 + 12.14^2 + 14.615^2 + 16.955^2).
test closure-1.5 {whole units stay counts, what is left of a unit becomes one plate of its own, and a rest under the smallest plate fails} -body {
    set sizes {a {model cap_mim_m3_1 units 3.0 role x} b {model cap_mim_m3_1 units 0.40625 role y}
        c {model cap_mim_m3_1 units 1.625 role z} d {model cap_mim_m3_1 units 6.875 role w}}
    set drawn [dipsit::closure::draw $sizes 16]
    set area [dipsit::closure::area $drawn {unit 16}]
    list $drawn [format %.2f [dict get $area mim]] \
        [catch {dipsit::closure::draw {e {model cap_mim_m3_1 units 2.01 role v}} 16} m] $m
} -result {{a {model cap_mim_m3_1 units 3 role x} b {model cap_mim_m3_1 w 10.14 l 10.14 role y} c {model cap_mim_m3_1 units 1 w 12.615 l 12.615 role z} d {model cap_mim_m3_1 units 6 w 14.955 l 14.955 role w}} 7776.90 1 {closure: e of 2.01 units: kit: a MIM of 5.225e-15 F needs a side of 1.463 um, outside the kit's 2 to 30 um}}

# hand: gm = 15 x 20 uA, slew (2 x 0.75 - 1) x 40 uA, Cgg = gm/(2 pi fT),
# nf = 1 + (10 x 30 uA + 12 x 10 uA)/300 uS. The pole's delay per ampere of the tail:
# the folding node 0.75 x 30 + 0.5 x 2 + 0.25 x (10 + 2 + 4) = 27.5 nF/A over the
# cascode's 0.25 x (14 + 2) = 4 S/A, and the pair's 5 nF/A over 18 S/A, 7.153 ns.
test closure-1.1 {the OTA of a design point and its second pole against the hand calculation} -body {
    set p {pair {gmid 15 ft 1e8} fold_source {gmid 10} sink {gmid 12} delays {
        fold_source {cdd 20e-9 capbd 10e-9} pair {cdd 1e-9 capbd 1e-9 cdg 5e-9 gm 18}
        pcascode {css 10e-9 capbs 2e-9 cds 4e-9 gm 14 gmbs 2}}}
    set ota [dipsit::closure::ota $p 40e-6 0.3e-12 0.5e-12 0.75]
    list [format %.4g [dict get $ota gm]] [format %.4g [dict get $ota slew]] [format %.4g [dict get $ota cin]] \
        [format %.4g [dict get $ota nf]] [format %.4g [dict get $ota currents sink]] [format %.4g [dict get $ota pole]]
} -result {0.0003 2e-05 4.775e-13 2.4 1e-05 1.398e+08}

test closure-1.2 {the kT/C line of the base point at ss and 125 C against the hand calculation} -body {
    set p [closuretest::at ss/125]
    set net [dipsit::closure::network $closuretest::base high]
    set ota [dipsit::closure::ota $p 40e-6 0.3e-12 [dict get $p cunit] 1]
    set cases [dipsit::settling::cases $net $closuretest::loop $ota]
    set l [dipsit::closure::lines $closuretest::base $net $closuretest::loop $p $ota $cases]

    # hand: Cin and dac_a2 of 2 units each, plain; C2's input of 2 units and dac_b of
    # 0.408401 units at ss's high setting (settling-6.6) through the first integrator,
    # over (g b1 C2)^2 = (1/4 x 1/8 x 8 units)^2
    set u [dict get $p cunit]
    set kt [expr {1.380649e-23 * 398.15}]
    set plain [expr {4 * $kt * 4 * $u / pow(2 * $u, 2) * 14 / 4096.0}]
    set shaped [expr {4 * $kt * 2.408401 * $u / pow(0.25 * 0.125 * 8 * $u, 2) * [dipsit::noise::band 1]}]
    set hand [expr {10 * log10(($plain + $shaped) / (0.81 / 2))}]
    list [expr {abs([dict get $l ktc] - $hand) < 0.01}] [format %.1f $hand] [expr {[dict get $l lines settling] < -150}] \
        [format %.1f [dict get $l lines quantisation]]
} -result {1 -95.0 1 -102.0}

test closure-1.3 {the least current of phase A meets row 2 at every corner point, and 2 % less does not} -body {
    set points [dipsit::closure::with_unit [closuretest::template] 16]
    set nets [dipsit::closure::networks $closuretest::base {nominal high low}]
    set loops [dict map {cap net} $nets {set closuretest::loop}]
    set tail [dipsit::closure::needed $points $nets $loops 0.3e-12 1 0.1 a]
    set order [dict keys $points]
    list [expr {$tail < 400e-6}] \
        [lindex [dipsit::closure::settle $points $nets $loops $tail 0.3e-12 1 0.1 a $order] 0] \
        [lindex [dipsit::closure::settle $points $nets $loops [expr {$tail / 1.02}] 0.3e-12 1 0.1 a $order] 0]
} -result {1 1 0}

# Hand: one input set of 2 units over C1 = 16 gives b1 = b = 1/8 and puts 2 units on
# phase A's node, where the two-set point puts 4; phase B is the same, and so is the
# kT/C of phase B, while phase A's is half the two-set point's.
test closure-1.6 {the one-set point: its network, its loop's options and its kT/C against the two-set point's} -body {
    set one [dict replace $closuretest::base sets 1 name V0]
    set net [dipsit::closure::network $one]
    set two [dipsit::closure::network $closuretest::base]
    set caps [dipsit::closure::caps $net 0.5e-12 0.1e-12]
    set caps_two [dipsit::closure::caps $two 0.5e-12 0.1e-12]
    set ktc [dipsit::noise::capacitors shared $caps 27 1]
    set ktc_two [dipsit::noise::capacitors shared $caps_two 27]
    list [dict keys [dict get $net units]] [dict get $net phases a cs] [dict get $two phases a cs] \
        [expr {[dict get $net phases b] eq [dict get $two phases b]}] [dict get $net b1] [dict get $net b] \
        [lrange [dipsit::closure::loop_options $net 59.7] end-7 end] \
        [format %.6f [expr {[dict get $ktc input variance] / ([dict get $ktc_two input variance] + [dict get $ktc_two dac_a2 variance])}]]
} -result {{c1 input c2 sample dac_b} 2.0 4.0 1 0.125 0.125 {-c2 0.5 -sets 1 -gain 59.7 -level -6} 0.500000}

# Design review V3: the committed report's quantisation line at the chosen point's tt and
# 27 C is the loop's median over seeds 1 to 20 at the drawn values, m1 of settling-6.0.
test closure-1.7 {the chosen point's quantisation line in the committed report is the loop at the drawn values} -body {
    set fh [open [file join $closuretest::root design dsm.report.md]]
    set text [read $fh]
    close $fh
    set lines [split $text \n]
    set row [lsearch -inline -glob [lrange $lines [lsearch -glob $lines "Chosen point*"] end] "  tt/27 *"]
    set quantisation [lindex $row 5]
    set net [dipsit::closure::network [dict replace $closuretest::base fold 0.75 name S12]]
    set hand {-m {-1.625238 0.625238} -b 0.125 -b1 0.125 -realisation shared -g 0.25 -c2 0.5 -gain 59.7 -level -6}
    set options [dipsit::closure::loop_options $net 59.7]
    set same [expr {[llength $options] == [llength $hand]}]
    foreach {key value} $hand {
        set given [dict get $options $key]
        foreach x $value y $given {
            set same [expr {$same && ([string is double -strict $x] ? abs($x - $y) < 1e-6 : $x eq $y)}]
        }
    }
    set median [dict get [dipsit::dsm::seeds 20 {*}$hand] median]
    list $same [format %.1f [expr {-6 - $median}]] $quantisation
} -result {1 -102.4 -102.4}

test closure-1.4 {a role's density found back at tt gives its gm/ID, and a density past the table fails} -body {
    set table [dipsit::tables::load [file join $closuretest::root tables tt.tcl]]
    set found [dipsit::tables::lookup $table nfet_01v8_lvt 2 0.3 0.2 27 18]
    set back [dipsit::tables::at_idw $table nfet_01v8_lvt 2 0.3 0.2 27 [dict get $found idw]]
    list [expr {abs([dict get $back gmid] / 18.0 - 1) < 0.005}] \
        [catch {dipsit::tables::at_idw $table nfet_01v8_lvt 2 0.3 0.2 27 1} m] [string match {ID/W 1 A/um is outside the table*} $m]
} -result {1 1 1}

test closure-2.0 {the best design point by the rows met, then the SNDR, then the current, in both orders} -body {
    set a {meets {2 1 4 1 5 0 6 1} sndr_pick {worst_value 85.0} tail 50e-6}
    set b {meets {2 1 4 0 5 1 6 1} sndr_pick {worst_value 84.0} tail 20e-6}
    set c {meets {2 1 4 1 5 0 6 1} sndr_pick {worst_value 86.0} tail 60e-6}
    set d {meets {2 1 4 1 5 0 6 1} sndr_pick {worst_value 86.0} tail 40e-6}
    list [dipsit::closure::choose [dict create A $a B $b C $c]] [dipsit::closure::choose [dict create C $c B $b A $a]] \
        [dipsit::closure::choose [dict create C $c D $d]] [dipsit::closure::choose [dict create D $d C $c]]
} -result {C C D D}

test closure-2.1 {the worst corner point of row 4 is its least SNDR, in both orders} -body {
    list [dict get [dipsit::worst::pick min {tt/27 86.0 ss/125 84.5 ff/-40 87.0}] worst] \
        [dict get [dipsit::worst::pick min {ff/-40 87.0 ss/125 84.5 tt/27 86.0}] worst] \
        [dipsit::closure::row_points [file join $closuretest::root signoff dipsit.limits.toml] sndr]
} -result {ss/125 ss/125 {tt/27 ss/125 ff/-40 sf/-40 fs/125}}

test closure-3.0 {a missing table, a garbled sizes file and a pair below the kit's least L fail} -body {
    set empty [file join [configure -tmpdir] closure_no_tables]
    file mkdir $empty
    set out {}
    lappend out [catch {dipsit::closure::template $closuretest::root $empty} m] [string match {closure: no table */tt.tcl} $m]
    lappend out [catch {dipsit::closure::template $closuretest::root [file join $closuretest::root tables] [cases::path sizes_unsafe.tcl]} m]
    lappend out [catch {dipsit::closure::template $closuretest::root [file join $closuretest::root tables] [cases::path ota_sizes_xm1_l0p1.tcl]} m] $m
    file delete -force $empty
    return $out
} -result {1 1 1 1 {nfet_01v8_lvt: L 0.1 um is below the kit's least L 0.15 um}}

test closure-3.1 {a unit past the MIM's 30 um and a full scale of 0 fail} -body {
    set out {}
    lappend out [catch {dipsit::closure::evaluate $closuretest::root [closuretest::template] X [dict replace $closuretest::base unit 31]} m] $m
    lappend out [catch {dipsit::closure::evaluate $closuretest::root [closuretest::template] X [dict replace $closuretest::base fs x]} m] $m
} -result {1 {closure: design point X: a MIM unit of 31 um lies outside 2 to 30 um} 1 {closure: fs 'x' is not a number}}

test closure-3.2 {an error that rises with the current is refused naming its point and phase, in both orders, unless it stays under the floor} -body {
    set out {}
    foreach list {{{40e-6 0.05} {20e-6 0.30}} {{20e-6 0.05} {40e-6 0.30}} {{40e-6 0.30} {20e-6 0.05}} {{20e-6 0.001} {40e-6 0.002}}} {
        lappend out [catch {dipsit::closure::monotone [dict create {ss/125 a} $list] 0.01} m] $m
    }
    return $out
} -result {0 {} 1 {the error of phase A at ss/125 rises from 0.05 % at 20 uA to 0.3 % at 40 uA} 1 {the error of phase A at ss/125 rises from 0.05 % at 20 uA to 0.3 % at 40 uA} 0 {}}

cleanupTests
