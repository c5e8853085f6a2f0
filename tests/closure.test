# Closure: a design point's arithmetic by hand, the current search, the choice and the refusals
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval closuretest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable base {realisation shared fs 0.9 unit 16 cin 2 k 8 g 0.25 c2 0.5 c 0.375 fold 1 merged 0 name S0}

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

test closure-1.0 {the base point's network is the committed sizes file's, unit for unit} -body {
    set sizes [dipsit::closure::sizes $closuretest::base]
    set file [dipsit::sizes::load [file join $closuretest::root design dsm.sizes.tcl]]
    set out {}
    dict for {name entry} $file {
        lappend out $name [expr {abs([dict get $sizes $name units] - [dict get $entry units]) < 1e-12}]
    }
    return $out
} -result {c1 1 input_0 1 input_1 1 dac_a2 1 c2 1 sample 1 dac_b 1}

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
    set net [dipsit::closure::network $closuretest::base]
    set ota [dipsit::closure::ota $p 40e-6 0.3e-12 [dict get $p cunit] 1]
    set cases [dipsit::settling::cases $net $closuretest::loop $ota]
    set l [dipsit::closure::lines $closuretest::base $net $closuretest::loop $p $ota $cases]

    # hand: Cin and dac_a2 of 2 units each, plain; C2's input of 2 units and dac_b of
    # 0.40625 units through the first integrator, over (g b1 C2)^2 = (1/4 x 1/8 x 8 units)^2
    set u [dict get $p cunit]
    set kt [expr {1.380649e-23 * 398.15}]
    set plain [expr {4 * $kt * 4 * $u / pow(2 * $u, 2) * 14 / 4096.0}]
    set shaped [expr {4 * $kt * 2.40625 * $u / pow(0.25 * 0.125 * 8 * $u, 2) * [dipsit::noise::band 1]}]
    set hand [expr {10 * log10(($plain + $shaped) / (0.81 / 2))}]
    list [expr {abs([dict get $l ktc] - $hand) < 0.01}] [format %.1f $hand] [expr {[dict get $l lines settling] < -150}] \
        [format %.1f [dict get $l lines quantisation]]
} -result {1 -95.0 1 -102.0}

test closure-1.3 {the least current of phase A meets row 2 at every corner point, and 2 % less does not} -body {
    set points [dipsit::closure::with_unit [closuretest::template] 16]
    set net [dipsit::closure::network $closuretest::base]
    set tail [dipsit::closure::needed $points $net $closuretest::loop 0.3e-12 1 0.1 a]
    set order [dict keys $points]
    list [expr {$tail < 400e-6}] \
        [lindex [dipsit::closure::settle $points $net $closuretest::loop $tail 0.3e-12 1 0.1 a $order] 0] \
        [lindex [dipsit::closure::settle $points $net $closuretest::loop [expr {$tail / 1.02}] 0.3e-12 1 0.1 a $order] 0]
} -result {1 1 0}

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
