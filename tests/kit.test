# The kit-minimum refusal
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval kittest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable net0 [file join $root cells dipsit_ota.spice]
    variable siz0 [file join $root design ota.sizes.tcl]
}

test kit-1.0 {the bins of nfet_01v8_lvt, with or without the prefix} -body {
    set b [dipsit::kit::bins nfet_01v8_lvt]
    list [dict get $b model] [dict get $b lmin_um] [dict get $b lmax_um] [dict get $b wmin_um] \
        [dict get $b lmin] [expr {$b eq [dipsit::kit::bins sky130_fd_pr__nfet_01v8_lvt]}]
} -result {nlowvt_model 0.15 20.2 0.42 30 1}

test kit-1.1 {pfet_01v8_lvt: L 0.35 um is taken, 0.345 um refused} -body {
    list [dipsit::kit::refuse pfet_01v8_lvt 0.35 1 1] [catch {dipsit::kit::refuse pfet_01v8_lvt 0.345 1 1} msg] $msg
} -result {{} 1 {pfet_01v8_lvt: L 0.345 um is below the kit's least L 0.35 um}}

test kit-1.2 {nfet_01v8_lvt: L 0.15 um is taken, 0.145 um refused} -body {
    list [dipsit::kit::refuse nfet_01v8_lvt 0.15 1 1] [catch {dipsit::kit::refuse nfet_01v8_lvt 0.145 1 1} msg] $msg
} -result {{} 1 {nfet_01v8_lvt: L 0.145 um is below the kit's least L 0.15 um}}

test kit-1.3 {W 0.42 um is taken, 0.415 um refused (R14)} -body {
    list [dipsit::kit::refuse nfet_01v8_lvt 1 0.42 1] [catch {dipsit::kit::refuse nfet_01v8_lvt 1 0.415 1} msg] $msg
} -result {{} 1 {nfet_01v8_lvt: W 0.415 um is below the kit's least W 0.42 um}}

test kit-1.4 {L 20.2 um is taken, 20.25 um refused} -body {
    list [dipsit::kit::refuse_l nfet_01v8_lvt 20.2] [catch {dipsit::kit::refuse_l nfet_01v8_lvt 20.25} msg] $msg
} -result {{} 1 {nfet_01v8_lvt: L 20.25 um is above the kit's largest L 20.2 um}}

test kit-1.5 {W is compared a finger: 0.84 um over nf 2 is taken, 0.83 um refused} -body {
    list [dipsit::kit::refuse nfet_01v8_lvt 1 0.84 2] [catch {dipsit::kit::refuse nfet_01v8_lvt 1 0.83 2} msg] $msg
} -result {{} 1 {nfet_01v8_lvt: W 0.83 um over nf 2 is below the kit's least W 0.42 um a finger}}

test kit-1.6 {a size off the 5 nm grid is refused} -body {
    dipsit::kit::refuse pfet_01v8_lvt 0.347 1 1
} -returnCodes error -result {pfet_01v8_lvt L: size 0.347 um is not on the kit's 5 nm grid}

test kit-2.0 {a kit that is not there fails and names it} -body {
    dipsit::kit::refuse_l nfet_01v8_lvt 1 nokit
} -returnCodes error -match glob -result {kit nokit: no */nokit/libs.tech/combined/continuous/models_fet.spice}

test kit-2.1 {a device the kit lacks fails and names it} -body {
    dipsit::kit::bins nfet_01v8_nodevice
} -returnCodes error -match glob -result {kit sky130A has no device nfet_01v8_nodevice (no .subckt sky130_fd_pr__nfet_01v8_nodevice in */models_fet.spice)}

test kit-2.2 {a garbled bin line fails and names the file and line} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [cases::path kit_wmin_garbled]
} -body {
    dipsit::kit::refuse nfet_01v8_lvt 1 1 1
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -returnCodes error -match glob -result {kit sky130A: */kit_wmin_garbled/sky130A/*/models_fet.spice line 9: .model nlowvt_model.2 wmin '4.2E-7x' is not a number in metres}

test kit-3.0 {the committed cells pass the netlist check} -body {
    set findings {}
    foreach netlist [glob -directory [file join $kittest::root cells] *.spice] {
        lappend findings {*}[dipsit::kit::check_netlist $netlist]
    }
    set findings
} -result {}

test kit-3.1 {a pfet at L 0.345 um is one finding naming the instance} -body {
    dipsit::kit::check_netlist [cases::path ota_xmpcb_l0p345.spice]
} -match glob -result {{*/ota_xmpcb_l0p345.spice line 24: xmpcb: pfet_01v8_lvt: L 0.345 um is below the kit's least L 0.35 um}}

test kit-3.2 {the size on a continuation line is read} -body {
    dipsit::kit::check_netlist [cases::path ota_xmpcb_l0p345_continued.spice]
} -match glob -result {{*/ota_xmpcb_l0p345_continued.spice line 24: xmpcb: pfet_01v8_lvt: L 0.345 um is below the kit's least L 0.35 um}}

test kit-3.3 {a FET line with no l= is a finding} -body {
    dipsit::kit::check_netlist [cases::path ota_xmpcb_no_l.spice]
} -match glob -result {{*/ota_xmpcb_no_l.spice line 24: xmpcb: cannot be read, no l=}}

test kit-3.4 {a missing netlist fails} -body {
    dipsit::kit::check_netlist [file join [configure -tmpdir] none.spice]
} -returnCodes error -match glob -result {netlist */none.spice: missing or unreadable}

test kit-3.5 {each case is the committed netlist or sizes file with its one edit} -body {
    set result {}
    foreach {base name} [list $kittest::net0 ota_xmpcb_l0p345.spice $kittest::net0 ota_xmpcb_l0p345_continued.spice \
                             $kittest::net0 ota_xmpcb_no_l.spice $kittest::siz0 ota_sizes_xmpcb_l0p345.tcl] {
        lappend result [list $name {*}[cases::edit $base [cases::path $name]]]
    }
    join $result \n
} -result {ota_xmpcb_l0p345.spice 24 1 {xmpcb pcas  pcas  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.345 nf=1}
ota_xmpcb_l0p345_continued.spice 24 1 {xmpcb pcas  pcas  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42} {+ l=0.345 nf=1}
ota_xmpcb_no_l.spice 24 1 {xmpcb pcas  pcas  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 nf=1}
ota_sizes_xmpcb_l0p345.tcl 20 1 {    xmpcb {model pfet_01v8_lvt w 0.42 l 0.345 nf 1  role cascode_bias}}}

test kit-4.0 {the sizes check refuses a pfet at L 0.345 um} -body {
    dipsit::sizes::check [cases::path ota_xmpcb_l0p345.spice] [cases::path ota_sizes_xmpcb_l0p345.tcl] dipsit_ota
} -result {{xmpcb: pfet_01v8_lvt: L 0.345 um is below the kit's least L 0.35 um}}

test kit-5.0 {the command exits 0 when clean, 1 on a finding, 2 on an error} -body {
    set cmd [file join $kittest::root dipsit]
    set n [cases::path ota_xmpcb_l0p345.spice]
    set r {}
    lappend r [catch {exec tclsh $cmd check-netlists} out] {*}[regexp -inline -line {^check-netlists = .*} $out]
    lappend r [catch {exec tclsh $cmd check-netlists $n} out] [lindex $::errorCode 2] {*}[regexp -inline -line {^check-netlists = .*} $out]
    lappend r [catch {exec tclsh $cmd check-netlists none.spice} out] [lindex $::errorCode 2]
} -match glob -result {0 {check-netlists = PASS (* files)} 1 1 {check-netlists = FAIL (1 findings)} 1 2}

# A capacitance a little over that of a 10.14 um plate lies nearer it than 10.145 um,
# and one a little under that of 10.145 um nearer the larger; both grid neighbours are
# tried, not only the floor.
test kit-6.0 {the MIM plate's side is the grid step nearest the capacitance, from either side, at each setting, and both ends of the range} -body {
    set out {}
    foreach cap {nominal high low} {
        set low [dipsit::kit::mim 10.14 10.14 $cap]
        set high [dipsit::kit::mim 10.145 10.145 $cap]
        set step [expr {$high - $low}]
        lappend out [dipsit::kit::mim_side [expr {$low + 0.1 * $step}] $cap] \
            [dipsit::kit::mim_side [expr {$high - 0.1 * $step}] $cap]
    }
    lappend out [dipsit::kit::mim_side [dipsit::kit::mim 2 2 nominal] nominal] \
        [dipsit::kit::mim_side [dipsit::kit::mim 30 30 nominal] nominal]
} -result {10.14 10.145 10.14 10.145 10.14 10.145 2 30}

test kit-6.1 {a MIM capacitance that is no capacitance, or needs a side past the kit's 2 to 30 um, fails} -body {
    set out {}
    foreach c [list x 0 -1e-15 [dipsit::kit::mim 1.995 1.995 nominal] [dipsit::kit::mim 30.005 30.005 nominal]] {
        lappend out [catch {dipsit::kit::mim_side $c nominal} m] $m
    }
    lappend out [catch {dipsit::kit::mim_side 1e-12 medium} m] $m
    return $out
} -match glob -result {1 {kit: MIM capacitance 'x' is not a capacitance in F} 1 {kit: MIM capacitance '0' is not a capacitance in F} 1 {kit: MIM capacitance '-1e-15' is not a capacitance in F} 1 {kit: a MIM of * F needs a side of 1.995 um, outside the kit's 2 to 30 um} 1 {kit: a MIM of * F needs a side of 30.005 um, outside the kit's 2 to 30 um} 1 {kit: cap 'medium' is none of nominal, high and low}}

cleanupTests
