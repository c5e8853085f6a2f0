# The check that a hand netlist follows its sizes file
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit

set root [file dirname [file dirname [file normalize [info script]]]]
set net0 [file join $root cells dipsit_ota.spice]
set siz0 [file join $root design ota.sizes.tcl]

set fixtures {}
proc fixture {name text} {
    set f [file join [configure -tmpdir] $name]
    lappend ::fixtures $f
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    return $f
}
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# a copy of the committed netlist or sizes file with one edit
proc edited {src name from to} {
    set t [readfile $src]
    if {[string first $from $t] < 0} { error "fixture edit: '$from' not in $src" }
    fixture $name [string map [list $from $to] $t]
}

test sizes-1.0 {the committed netlist follows the committed sizes file} -body {
    dipsit::sizes::check $net0 $siz0 dipsit_ota
} -result {}

test sizes-1.1 {a pair W one 5 nm step over the sizes file is a finding} -body {
    set n [edited $net0 w1.spice "xm1   fn    inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=20 " \
                                 "xm1   fn    inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=20.005 "]
    dipsit::sizes::check $n $siz0 dipsit_ota
} -result {{xm1: w 20.005 um in the netlist, 20 um in the sizes file}}

test sizes-1.2 {the same step the other way round (sizes file larger) is a finding} -body {
    set s [edited $siz0 w2.tcl "xm1   {model nfet_01v8_lvt w 20   l 2   nf 4  role pair}" \
                              "xm1   {model nfet_01v8_lvt w 20.005 l 2   nf 4  role pair}"]
    dipsit::sizes::check $net0 $s dipsit_ota
} -result {{xm1: w 20 um in the netlist, 20.005 um in the sizes file}}

test sizes-1.3 {an L one step short is a finding} -body {
    set n [edited $net0 l1.spice "xmpcb pcas  pcas  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 " \
                                 "xmpcb pcas  pcas  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.995 "]
    dipsit::sizes::check $n $siz0 dipsit_ota
} -result {{xmpcb: l 1.995 um in the netlist, 2 um in the sizes file}}

test sizes-1.4 {0.42 um equals 0.42 um: no float comparison in metres (R14)} -body {
    list [dipsit::sizes::grid 0.42 t] [dipsit::sizes::grid 0.420 t] [dipsit::sizes::grid 20.25 t]
} -result {84 84 4050}

test sizes-1.5 {a size off the 5 nm grid is an error} -body {
    dipsit::sizes::grid 0.352 here
} -returnCodes error -result {here: size 0.352 um is not on the kit's 5 nm grid}

test sizes-1.6 {another nf is a finding} -body {
    set n [edited $net0 nf.spice "w=64 l=2 nf=16" "w=64 l=2 nf=8"]
    dipsit::sizes::check $n $siz0 dipsit_ota
} -result {{xm0: nf 8 in the netlist, 16 in the sizes file}}

test sizes-1.7 {another model (regular instead of lvt) is a finding} -body {
    set n [edited $net0 model.spice "xm0   tail  ibias vss   vss sky130_fd_pr__nfet_01v8_lvt" \
                                    "xm0   tail  ibias vss   vss sky130_fd_pr__nfet_01v8"]
    dipsit::sizes::check $n $siz0 dipsit_ota
} -result {{xm0: model nfet_01v8 in the netlist, nfet_01v8_lvt in the sizes file}}

test sizes-1.8 {a device missing from the netlist and one extra in it: both findings} -body {
    set n [edited $net0 missing.spice "xmcn  cmfb  cmfb  vss   vss" "xmcx  cmfb  cmfb  vss   vss"]
    lsort [dipsit::sizes::check $n $siz0 dipsit_ota]
} -result {{xmcn: in the sizes file, not in the netlist} {xmcx: in the netlist (line 38), not in the sizes file}}

test sizes-1.9 {a divider length that differs is a finding} -body {
    set n [edited $net0 r.spice "sky130_fd_pr__res_xhigh_po_0p35 l=3000\nxr2" "sky130_fd_pr__res_xhigh_po_0p35 l=2000\nxr2"]
    dipsit::sizes::check $n $siz0 dipsit_ota
} -result {{xr1: l 2000 um in the netlist, 3000 um in the sizes file}}

test sizes-2.0 {a missing netlist fails} -body {
    dipsit::sizes::check [file join [configure -tmpdir] none.spice] $siz0 dipsit_ota
} -returnCodes error -match glob -result {netlist */none.spice: missing or unreadable}

test sizes-2.1 {a missing sizes file fails} -body {
    dipsit::sizes::check $net0 [file join [configure -tmpdir] none.tcl] dipsit_ota
} -returnCodes error -match glob -result {sizes file */none.tcl: missing or unreadable}

test sizes-2.2 {a garbled parameter fails and names the line} -body {
    set n [edited $net0 garbled.spice "w=8 l=1 nf=2\nxmn4" "w= l=1 nf=2\nxmn4"]
    dipsit::sizes::check $n $siz0 dipsit_ota
} -returnCodes error -match glob -result {netlist */garbled.spice line 13: garbled parameter 'w='}

test sizes-2.3 {a value with a unit suffix is refused, not guessed} -body {
    set n [edited $net0 suffix.spice "w=8 l=1 nf=2\nxmn4" "w=8u l=1 nf=2\nxmn4"]
    dipsit::sizes::check $n $siz0 dipsit_ota
} -returnCodes error -match glob -result {netlist */suffix.spice line 13, xmn3 w: size '8u' is not a plain number in um}

test sizes-2.4 {a netlist without the cell fails} -body {
    dipsit::sizes::check $net0 $siz0 nocell
} -returnCodes error -match glob -result {netlist */dipsit_ota.spice: no .subckt nocell}

test sizes-2.5 {a sizes file that sets no dict fails} -body {
    dipsit::sizes::check $net0 [fixture empty.tcl "set other 1\n"] dipsit_ota
} -returnCodes error -match glob -result {sizes file */empty.tcl: it sets no dict `sizes`}

test sizes-2.6 {a sizes file cannot run commands outside its safe interpreter} -body {
    dipsit::sizes::load [fixture unsafe.tcl "exec touch x\nset sizes {a {model nfet_01v8}}\n"]
} -returnCodes error -match glob -result {sizes file */unsafe.tcl: invalid command name "exec"}

test sizes-2.7 {a MOS line with a missing node fails} -body {
    set n [edited $net0 nodes.spice "xmcn  cmfb  cmfb  vss   vss" "xmcn  cmfb  cmfb  vss"]
    dipsit::sizes::check $n $siz0 dipsit_ota
} -returnCodes error -match glob -result {netlist */nodes.spice line 38: xmcn has 3 nodes, a mos device has 4}

test sizes-3.0 {the command exits 1 on a finding and 2 on an error, 0 when clean} -body {
    set cmd [file join $root dipsit]
    set n [edited $net0 cmd.spice "w=64 l=2 nf=16" "w=64 l=2 nf=8"]
    set r {}
    lappend r [catch {exec tclsh $cmd check-sizes --netlist $net0 --sizes $siz0} out]
    lappend r [catch {exec tclsh $cmd check-sizes --netlist $n --sizes $siz0} out] [lindex $::errorCode 2]
    lappend r [catch {exec tclsh $cmd check-sizes --netlist none.spice --sizes $siz0} out] [lindex $::errorCode 2]
} -result {0 1 1 1 2}

# The fixtures are written again by the next run; none is left in build/tests.
foreach f [lsort -unique $fixtures] {file delete $f}
cleanupTests
