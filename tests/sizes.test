# The check that a hand netlist follows its sizes file
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set net0 [file join $root cells dipsit_ota.spice]
set siz0 [file join $root design ota.sizes.tcl]

test sizes-1.0 {the committed netlist follows the committed sizes file} -body {
    dipsit::sizes::check $net0 $siz0 dipsit_ota
} -result {}

test sizes-1.1 {a pair W one 5 nm step over the sizes file is a finding} -body {
    dipsit::sizes::check [cases::path ota_xm1_w20p005.spice] $siz0 dipsit_ota
} -result {{xm1: w 20.005 um in the netlist, 20 um in the sizes file}}

test sizes-1.2 {the same step the other way round (sizes file larger) is a finding} -body {
    dipsit::sizes::check $net0 [cases::path ota_sizes_xm1_w20p005.tcl] dipsit_ota
} -result {{xm1: w 20 um in the netlist, 20.005 um in the sizes file}}

test sizes-1.3 {an L one step short is a finding} -body {
    dipsit::sizes::check [cases::path ota_xmpcb_l1p995.spice] $siz0 dipsit_ota
} -result {{xmpcb: l 1.995 um in the netlist, 2 um in the sizes file}}

test sizes-1.4 {0.42 um equals 0.42 um: no float comparison in metres (R14)} -body {
    list [dipsit::sizes::grid 0.42 t] [dipsit::sizes::grid 0.420 t] [dipsit::sizes::grid 20.25 t]
} -result {84 84 4050}

test sizes-1.5 {a size off the 5 nm grid is an error} -body {
    dipsit::sizes::grid 0.352 here
} -returnCodes error -result {here: size 0.352 um is not on the kit's 5 nm grid}

test sizes-1.6 {another nf is a finding} -body {
    dipsit::sizes::check [cases::path ota_xm0_nf8.spice] $siz0 dipsit_ota
} -result {{xm0: nf 8 in the netlist, 16 in the sizes file}}

test sizes-1.7 {another model (regular instead of lvt) is a finding} -body {
    dipsit::sizes::check [cases::path ota_xm0_nfet_01v8.spice] $siz0 dipsit_ota
} -result {{xm0: model nfet_01v8 in the netlist, nfet_01v8_lvt in the sizes file}}

test sizes-1.8 {a device missing from the netlist and one extra in it: both findings} -body {
    lsort [dipsit::sizes::check [cases::path ota_xmcn_renamed.spice] $siz0 dipsit_ota]
} -result {{xmcn: in the sizes file, not in the netlist} {xmcx: in the netlist (line 38), not in the sizes file}}

test sizes-1.9 {a divider length that differs is a finding} -body {
    dipsit::sizes::check [cases::path ota_xr1_l2000.spice] $siz0 dipsit_ota
} -result {{xr1: l 2000 um in the netlist, 3000 um in the sizes file}}

test sizes-2.0 {a missing netlist fails} -body {
    dipsit::sizes::check [file join [configure -tmpdir] none.spice] $siz0 dipsit_ota
} -returnCodes error -match glob -result {netlist */none.spice: missing or unreadable}

test sizes-2.1 {a missing sizes file fails} -body {
    dipsit::sizes::check $net0 [file join [configure -tmpdir] none.tcl] dipsit_ota
} -returnCodes error -match glob -result {sizes file */none.tcl: missing or unreadable}

test sizes-2.2 {a garbled parameter fails and names the line} -body {
    dipsit::sizes::check [cases::path ota_xmn3_w_empty.spice] $siz0 dipsit_ota
} -returnCodes error -match glob -result {netlist */ota_xmn3_w_empty.spice line 13: garbled parameter 'w='}

test sizes-2.3 {a value with a unit suffix is refused, not guessed} -body {
    dipsit::sizes::check [cases::path ota_xmn3_w8u.spice] $siz0 dipsit_ota
} -returnCodes error -match glob -result {netlist */ota_xmn3_w8u.spice line 13, xmn3 w: size '8u' is not a plain number in um}

test sizes-2.4 {a netlist without the cell fails} -body {
    dipsit::sizes::check $net0 $siz0 nocell
} -returnCodes error -match glob -result {netlist */dipsit_ota.spice: no .subckt nocell}

test sizes-2.5 {a sizes file that sets no dict fails} -body {
    dipsit::sizes::check $net0 [cases::path sizes_empty.tcl] dipsit_ota
} -returnCodes error -match glob -result {sizes file */sizes_empty.tcl: it sets no `sizes`}

test sizes-2.6 {a sizes file cannot run commands outside its safe interpreter} -body {
    dipsit::sizes::load [cases::path sizes_unsafe.tcl]
} -returnCodes error -match glob -result {sizes file */sizes_unsafe.tcl: invalid command name "exec"}

test sizes-2.7 {a MOS line with a missing node fails} -body {
    dipsit::sizes::check [cases::path ota_xmcn_three_nodes.spice] $siz0 dipsit_ota
} -returnCodes error -match glob -result {netlist */ota_xmcn_three_nodes.spice line 38: xmcn has 3 nodes, a mos device has 4}

test sizes-3.0 {the command exits 1 on a finding and 2 on an error, 0 when clean} -body {
    set cmd [file join $root dipsit]
    set n [cases::path ota_xm0_nf8.spice]
    set r {}
    lappend r [catch {exec tclsh $cmd check-sizes --netlist $net0 --sizes $siz0} out]
    lappend r [catch {exec tclsh $cmd check-sizes --netlist $n --sizes $siz0} out] [lindex $::errorCode 2]
    lappend r [catch {exec tclsh $cmd check-sizes --netlist none.spice --sizes $siz0} out] [lindex $::errorCode 2]
} -result {0 1 1 1 2}

test sizes-3.1 {each case is the committed netlist or sizes file with its one edit} -body {
    set result {}
    foreach {base name} [list $net0 ota_xm1_w20p005.spice $siz0 ota_sizes_xm1_w20p005.tcl \
                             $net0 ota_xmpcb_l1p995.spice $net0 ota_xm0_nf8.spice $net0 ota_xm0_nfet_01v8.spice \
                             $net0 ota_xmcn_renamed.spice $net0 ota_xr1_l2000.spice $net0 ota_xmn3_w_empty.spice \
                             $net0 ota_xmn3_w8u.spice $net0 ota_xmcn_three_nodes.spice] {
        lappend result [list $name {*}[cases::edit $base [cases::path $name]]]
    }
    join $result \n
} -result {ota_xm1_w20p005.spice 4 1 {xm1   fn    inp   tail  vss sky130_fd_pr__nfet_01v8_lvt w=20.005 l=2 nf=4}
ota_sizes_xm1_w20p005.tcl 3 1 {    xm1   {model nfet_01v8_lvt w 20.005 l 2   nf 4  role pair}}
ota_xmpcb_l1p995.spice 24 1 {xmpcb pcas  pcas  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.995 nf=1}
ota_xm0_nf8.spice 6 1 {xm0   tail  ibias vss   vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=8}
ota_xm0_nfet_01v8.spice 6 1 {xm0   tail  ibias vss   vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16}
ota_xmcn_renamed.spice 38 1 {xmcx  cmfb  cmfb  vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1}
ota_xr1_l2000.spice 40 1 {xr1   outp  tap   vss   sky130_fd_pr__res_xhigh_po_0p35 l=2000}
ota_xmn3_w_empty.spice 13 1 {xmn3  outn  ncas  sn    vss sky130_fd_pr__nfet_01v8_lvt w= l=1 nf=2}
ota_xmn3_w8u.spice 13 1 {xmn3  outn  ncas  sn    vss sky130_fd_pr__nfet_01v8_lvt w=8u l=1 nf=2}
ota_xmcn_three_nodes.spice 38 1 {xmcn  cmfb  cmfb  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1}}

# A capacitor of the modulator: whole units, a plate of its own, or both

# Hand at nominal, 2 fF/um2, 0.19 fF/um and an edge of -0.025 um: the unit is 522.542 fF,
# a plate of 10.14 um 212.314 fF, of 2 um 9.302 fF and of 30 um 1819.78 fF.
test sizes-4.0 {a capacitor is its whole count, a plate valued by the kit, or both; the plate at both ends of the kit's range} -body {
    set unit [dipsit::kit::mim 16 16 nominal]
    lmap entry {{units 3} {w 10.14 l 10.14} {units 1 w 10.14 l 10.14} {w 2 l 2} {w 30 l 30}} {
        format %.6f [dipsit::sizes::capacitor f x [dict merge {model cap_mim_m3_1} $entry] {16 16} nominal]
    }
} -result {3.000000 0.406309 1.406309 0.017802 3.482555}

test sizes-4.1 {a fraction drawn as a count, a count of 0, a plate just past either end of the range, off the grid or without l, and neither fail, each naming the capacitor} -body {
    lmap entry {{units 2.5} {units 0} {w 1.995 l 2} {w 30.005 l 30} {w 10.002 l 10} {w 10} {role dac}} {
        catch {dipsit::sizes::capacitor f dac_b [dict merge {model cap_mim_m3_1} $entry] {16 16} nominal} message
        set message
    }
} -result {{sizes file f: capacitor dac_b: '2.5' units is not a whole count of 1 or more, and a fraction of the unit is drawn as a plate of its own with w and l} {sizes file f: capacitor dac_b: '0' units is not a whole count of 1 or more, and a fraction of the unit is drawn as a plate of its own with w and l} {sizes file f: capacitor dac_b: w 1.995 um lies outside the kit's 2 to 30 um} {sizes file f: capacitor dac_b: w 30.005 um lies outside the kit's 2 to 30 um} {sizes file f: capacitor dac_b: w: size 10.002 um is not on the kit's 5 nm grid} {sizes file f: capacitor dac_b has no l} {sizes file f: capacitor dac_b has no units and no w and l}}

cleanupTests
