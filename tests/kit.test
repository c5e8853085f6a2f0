# The kit-minimum refusal
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit

namespace eval kittest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable net0 [file join $root cells dipsit_ota.spice]
    variable siz0 [file join $root design ota.sizes.tcl]
    variable written {}
}

proc kittest::write {name text} {
    variable written
    set f [file join [configure -tmpdir] $name]
    file mkdir [file dirname $f]
    lappend written $f
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    return $f
}

# a copy of a committed file with one edit
proc kittest::edited {src name from to} {
    set fh [open $src]
    set text [read $fh]
    close $fh
    if {[string first $from $text] < 0} {
        error "fixture edit: '$from' not in $src"
    }
    write $name [string map [list $from $to] $text]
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
    set models [kittest::write garbled/sky130A/libs.tech/combined/continuous/models_fet.spice [join {
        ".subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1"
        "Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}"
        ".ends"
        ".model nlowvt_model.1 nmos"
        "+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7"
        "+ wmax = 1.01E-3 rdswmin = 0"
        ".model nlowvt_model.2 nmos"
        "+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 4.2E-7x"
        "+ wmax = 1.01E-3 rdswmin = 0"
        ""} \n]]
    set ::env(PDK_ROOT) [file join [configure -tmpdir] garbled]
} -body {
    dipsit::kit::refuse nfet_01v8_lvt 1 1 1
} -cleanup {
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -returnCodes error -match glob -result {kit sky130A: */garbled/sky130A/*/models_fet.spice line 8: .model nlowvt_model.2 wmin '4.2E-7x' is not a number in metres}

test kit-3.0 {the committed cells pass the netlist check} -body {
    set findings {}
    foreach netlist [glob -directory [file join $kittest::root cells] *.spice] {
        lappend findings {*}[dipsit::kit::check_netlist $netlist]
    }
    set findings
} -result {}

test kit-3.1 {a pfet at L 0.345 um is one finding naming the instance} -body {
    set n [kittest::edited $kittest::net0 l345.spice "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1" \
                                                     "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.345 nf=1"]
    dipsit::kit::check_netlist $n
} -match glob -result {{*/l345.spice line 24: xmpcb: pfet_01v8_lvt: L 0.345 um is below the kit's least L 0.35 um}}

test kit-3.2 {the size on a continuation line is read} -body {
    set n [kittest::edited $kittest::net0 joined.spice "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1" \
                                                       "sky130_fd_pr__pfet_01v8_lvt w=0.42\n+ l=0.345 nf=1"]
    dipsit::kit::check_netlist $n
} -match glob -result {{*/joined.spice line 24: xmpcb: pfet_01v8_lvt: L 0.345 um is below the kit's least L 0.35 um}}

test kit-3.3 {a FET line with no l= is a finding} -body {
    set n [kittest::edited $kittest::net0 nol.spice "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1" \
                                                    "sky130_fd_pr__pfet_01v8_lvt w=0.42 nf=1"]
    dipsit::kit::check_netlist $n
} -match glob -result {{*/nol.spice line 24: xmpcb: cannot be read, no l=}}

test kit-3.4 {a missing netlist fails} -body {
    dipsit::kit::check_netlist [file join [configure -tmpdir] none.spice]
} -returnCodes error -match glob -result {netlist */none.spice: missing or unreadable}

test kit-4.0 {the sizes check refuses a pfet at L 0.345 um} -body {
    set n [kittest::edited $kittest::net0 sizes345.spice "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1" \
                                                         "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.345 nf=1"]
    set s [kittest::edited $kittest::siz0 sizes345.tcl "xmpcb \{model pfet_01v8_lvt w 0.42 l 2 " \
                                                       "xmpcb \{model pfet_01v8_lvt w 0.42 l 0.345 "]
    dipsit::sizes::check $n $s dipsit_ota
} -result {{xmpcb: pfet_01v8_lvt: L 0.345 um is below the kit's least L 0.35 um}}

test kit-5.0 {the command exits 0 when clean, 1 on a finding, 2 on an error} -body {
    set cmd [file join $kittest::root dipsit]
    set n [kittest::edited $kittest::net0 command.spice "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1" \
                                                        "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.345 nf=1"]
    set r {}
    lappend r [catch {exec tclsh $cmd check-netlists} out] {*}[regexp -inline -line {^check-netlists = .*} $out]
    lappend r [catch {exec tclsh $cmd check-netlists $n} out] [lindex $::errorCode 2] {*}[regexp -inline -line {^check-netlists = .*} $out]
    lappend r [catch {exec tclsh $cmd check-netlists none.spice} out] [lindex $::errorCode 2]
} -match glob -result {0 {check-netlists = PASS (* files)} 1 1 {check-netlists = FAIL (1 findings)} 1 2}

# The fixtures are written again by the next run; none is left in build/tests.
foreach f [lsort -unique $kittest::written] {
    file delete $f
}
file delete -force [file join [configure -tmpdir] garbled]
cleanupTests
