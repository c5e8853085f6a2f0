# Device tables: files, refusals, lookups and second simulations
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit

namespace eval tabletest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tmp [file join $root build tests tables]
    file delete -force $tmp
    file mkdir $tmp
    variable corners {tt ss ff sf fs}
    variable cache [dict create]

    proc table {corner} {
        variable cache
        variable root
        if {![dict exists $cache $corner]} {
            dict set cache $corner [dipsit::tables::load [file join $root tables $corner.tcl]]
        }
        return [dict get $cache $corner]
    }

    proc readfile {path} {
        set fh [open $path]
        set t [read $fh]
        close $fh
        return $t
    }

    # a copy of tt.tcl with one edit
    proc edited {name from to} {
        variable root
        variable tmp
        set text [readfile [file join $root tables tt.tcl]]
        set at [string first $from $text]
        if {$at < 0} {
            error "fixture edit: '$from' not in tables/tt.tcl"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
        set f [file join $tmp $name]
        set fh [open $f w]
        puts -nonewline $fh $text
        close $fh
        return $f
    }

    proc within {value reference pct} {
        expr {abs($value / $reference - 1) * 100 <= $pct}
    }
}

# Files

test tables-1.0 {five table files, each under 1 MB, each naming its generator} -body {
    set result {}
    foreach corner $tabletest::corners {
        set path [file join $tabletest::root tables $corner.tcl]
        set fh [open $path]
        set first [gets $fh]
        close $fh
        if {[file size $path] >= 1000000} {
            lappend result "$corner: [file size $path] bytes"
        }
        if {![string match "# Written by `dipsit tables --corner $corner` *" $first]} {
            lappend result "$corner: first line '$first'"
        }
    }
    set result
} -result {}

test tables-1.1 {each table loads and covers both devices at every temperature and VSB} -body {
    lmap corner $tabletest::corners {
        set t [tabletest::table $corner]
        list $corner [dict keys [dict get $t devices]] [dict get $t axes temp] [dict get $t axes vsb]
    }
} -result {{tt {nfet_01v8_lvt pfet_01v8_lvt} {-40 27 125} {0 0.2 0.4}} {ss {nfet_01v8_lvt pfet_01v8_lvt} {-40 27 125} {0 0.2 0.4}} {ff {nfet_01v8_lvt pfet_01v8_lvt} {-40 27 125} {0 0.2 0.4}} {sf {nfet_01v8_lvt pfet_01v8_lvt} {-40 27 125} {0 0.2 0.4}} {fs {nfet_01v8_lvt pfet_01v8_lvt} {-40 27 125} {0 0.2 0.4}}}

test tables-1.2 {ss gives less ID/W than ff at the same VGS, for both devices} -body {
    lmap device {nfet_01v8_lvt pfet_01v8_lvt} {
        set ss [dict get [dipsit::tables::at_vgs [tabletest::table ss] $device 0.5 0.6 0 27 0.6] idw]
        set ff [dict get [dipsit::tables::at_vgs [tabletest::table ff] $device 0.5 0.6 0 27 0.6] idw]
        expr {$ss < $ff}
    }
} -result {1 1}

test tables-1.3 {the corner's process, VDD and resistor level follow the specification} -body {
    lmap corner $tabletest::corners {
        set t [tabletest::table $corner]
        list [dict get $t process] [dict get $t vdd] [dict get $t res]
    }
} -result {{tt 1.2 nominal} {ss 1.14 high} {ff 1.26 low} {sf 1.2 nominal} {fs 1.2 nominal}}

# Bad inputs

test tables-2.0 {a missing table file fails naming it} -body {
    dipsit::tables::load [file join $tabletest::tmp nocorner.tcl]
} -returnCodes error -match glob -result {table */nocorner.tcl: missing or unreadable}

test tables-2.1 {a table line with a word for a number fails naming the point} -body {
    dipsit::tables::load [tabletest::edited word.tcl "0.05 \{vth 0.6782 idw \{6.953e-15" "0.05 \{vth 0.6782 idw \{abc"]
} -returnCodes error -match glob -result {table */word.tcl: nfet_01v8_lvt temp -40 vsb 0 l 0.15 vds 0.05: idw holds 'abc'}

test tables-2.2 {a table line cut short fails naming the point} -body {
    dipsit::tables::load [tabletest::edited short.tcl "idw \{6.953e-15 " "idw \{"]
} -returnCodes error -match glob -result {table */short.tcl: nfet_01v8_lvt temp -40 vsb 0 l 0.15 vds 0.05: idw has 15 values, expected 16}

test tables-2.3 {a table with an unbalanced brace fails naming the file} -body {
    dipsit::tables::load [tabletest::edited brace.tcl "0.05 \{vth 0.6782 idw \{" "0.05 \{vth 0.6782 idw \{\{"]
} -returnCodes error -match glob -result {table */brace.tcl: missing close-brace}

test tables-2.4 {a table without a VDS point fails naming the point} -body {
    dipsit::tables::load [tabletest::edited vds.tcl "\n0.1 \{vth 0.6757 " "\n0.11 \{vth 0.6757 "]
} -returnCodes error -match glob -result {table */vds.tcl: nfet_01v8_lvt temp -40 vsb 0 l 0.15: VDS points 0.05 0.11 *, expected 0.05 0.1 *}

test tables-2.10 {a garbled switch entry fails naming it} -body {
    dipsit::tables::load [tabletest::edited switch.tcl "  -40 \{nfet \{904.1 " "  -40 \{nfet \{9o4.1 "]
} -returnCodes error -match glob -result {table */switch.tcl: switch nfet at -40 C holds '9o4.1'}

test tables-2.5 {lookups outside the table fail naming the quantity and the range} -body {
    set t [tabletest::table tt]
    set result {}
    foreach args {
        {nfet_01v8_lvt 0.5 1.3 0 27 12}
        {nfet_01v8_lvt 0.5 0.6 0.5 27 12}
        {nfet_01v8_lvt 0.5 0.6 0 130 12}
        {nfet_01v8_lvt 5 0.6 0 27 12}
        {nfet_01v8_lvt 0.5 0.6 0 27 40}
        {nfet_01v8_lvt 0.5 0.6 0 27 1}
        {nfet_01v8_lvt 0.5 0.6 0 27 -3}
        {nfet_01v8_lvt 0.5 x 0 27 12}
        {nfet_03v3_nvt 0.5 0.6 0 27 12}
        {pfet_01v8_lvt 0.345 0.6 0 27 12}
    } {
        catch {dipsit::tables::lookup $t {*}$args} msg
        lappend result $msg
    }
    join $result \n
} -match glob -result {VDS 1.3 V is outside the table (0.05 to 1.2 V)
VSB 0.5 V is outside the table (0 to 0.4 V)
temperature 130 C is outside the table (-40 to 125 C)
L 5 um is outside the table (0.15 to 4 um)
gm/ID 40 is above the table's largest, * 1/V, at nfet_01v8_lvt L 0.5 um, VDS 0.6 V, VSB 0 V, 27 C
gm/ID 1 is below the table's least, * 1/V at VGS 1.2 V, at nfet_01v8_lvt L 0.5 um, VDS 0.6 V, VSB 0 V, 27 C
gm/ID -3 must be positive
VDS 'x' is not a number
table of corner tt: no device nfet_03v3_nvt (it has nfet_01v8_lvt, pfet_01v8_lvt)
pfet_01v8_lvt: L 0.345 um is below the kit's least L 0.35 um}

test tables-2.6 {a VGS outside the table fails} -body {
    dipsit::tables::at_vgs [tabletest::table tt] nfet_01v8_lvt 0.5 0.6 0 27 1.3
} -returnCodes error -result {VGS 1.3 V is outside the table (0 to 1.2 V)}

test tables-2.7 {a kit that does not exist stops the sweep before ngspice} -body {
    dipsit::tables::build tt -root $tabletest::root -kit nokit -out [file join $tabletest::tmp out] \
        -run [file join $tabletest::tmp run]
} -returnCodes error -match glob -result {kit nokit: no */nokit/libs.tech/combined/continuous/models_fet.spice}

test tables-2.8 {a corner the specification lacks stops the sweep} -body {
    dipsit::tables::build xx -root $tabletest::root -out [file join $tabletest::tmp out] \
        -run [file join $tabletest::tmp run]
} -returnCodes error -match glob -result {specification */signoff/dipsit.limits.toml: no corner 'xx' (it has tt, ss, ff, sf, fs)}

test tables-2.9 {the command names each bad input} -body {
    set result {}
    foreach args {
        {--corner tt --device nfet_01v8_lvt --l 0.5 --vds 0.6 --vsb 0 --temp 27}
        {--corner tt --device nfet_01v8_lvt --l 0.5 --vds 0.6 --vsb 0 --gmid 12}
        {--corner tt --device nfet_01v8_lvt --l 0.5 --vds 0.6 --vsb 0 --temp 27 --gmid 12 --vgs 0.5}
        {--corner tt --device nfet_01v8_lvt --l 0.5 --vds 0.6 --vsb 0 --temp 27 --gm 12}
        {--corner nocorner --resistor xhigh_po --temp 27}
        {--corner tt --resistor xlow_po --temp 27}
        {--corner tt --switch tgate --pass 0.5 --temp 27}
        {--corner tt --switch nfet --temp 27}
    } {
        catch {exec [info nameofexecutable] [file join $tabletest::root dipsit] lookup {*}$args} msg
        lappend result [lindex [split $msg \n] 0]
    }
    join $result \n
} -match glob -result {dipsit lookup: error: give one of --gmid and --vgs
dipsit lookup: error: option --temp is missing
dipsit lookup: error: give one of --gmid and --vgs
dipsit lookup: error: unknown option --gm
dipsit lookup: error: table */tables/nocorner.tcl: missing or unreadable
dipsit lookup: error: no table of resistor 'xlow_po' (only xhigh_po)
dipsit lookup: error: switch table of corner tt: no kind 'tgate' (nfet or pfet)
dipsit lookup: error: option --pass is missing}

# Held-out error and branch choice, on made-up families

namespace eval tabletest {
    # ln quantities of one family on the full sweep: smooth, gm/ID 10, and a bump of
    # BUMP in ln ID/W at VDS 0.4 V, VGS 0.5 V, a point the subgrid does not keep
    proc family {bump} {
        set ln [dict create idw {} gmid {} gdsid {} ft {}]
        foreach vds [dipsit::tables::steps 0.05 1.2 0.05] {
            foreach vgs [dipsit::tables::steps 0 1.2 0.01] {
                set extra [expr {abs($vds - 0.4) < 1e-9 && abs($vgs - 0.5) < 1e-9 ? $bump : 0.0}]
                dict lappend ln idw [expr {-10 + 5 * $vgs + 0.1 * $vds + $extra}]
                dict lappend ln gmid [expr {log(10.0)}]
                dict lappend ln gdsid [expr {-2 - $vds}]
                dict lappend ln ft [expr {20 + $vgs}]
            }
        }
        return $ln
    }
}

test tables-3.0 {the held-out error is the larger bump, whichever family comes first} -body {
    set small [tabletest::family 0.01]
    set large [tabletest::family 0.02]
    set a [dipsit::tables::heldout [dict create nfet_01v8_lvt [dict create 27 [dict create 0 [dict create 0.5 $small 1 $large]]]]]
    set b [dipsit::tables::heldout [dict create nfet_01v8_lvt [dict create 27 [dict create 0 [dict create 0.5 $large 1 $small]]]]]
    list [dict get $a idw] [dict get $b idw] [dict get $a gmid pct] [dict get $a gdsid pct]
} -result {{pct 1.98 at {nfet_01v8_lvt temp 27 vsb 0 l 1 vds 0.4 vgs 0.5}} {pct 1.98 at {nfet_01v8_lvt temp 27 vsb 0 l 0.5 vds 0.4 vgs 0.5}} 0.00 0.00}

namespace eval tabletest {
    # a one-node table whose gm/ID rises to a peak and falls: 5 at VGS 0, 30 at 0.24
    proc peaked {} {
        set vgs {0 0.08 0.16 0.24 0.32 0.4 0.48 0.56 0.64 0.72 0.8 0.88 0.96 1.04 1.12 1.2}
        set gmid {5 12 22 30 27 22 18 15 12 10 8 6.5 5.5 4.5 4 3.5}
        set ones [lrepeat 16 1]
        set entries [dict create]
        foreach vds {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1 1.2} {
            dict set entries $vds [dict create vth 0.4 idw $ones gmid $gmid gdsid $ones ft $ones]
        }
        return [dict create corner made kit sky130A \
                    axes [dict create vgs $vgs vds [dict keys $entries] temp {27} vsb {0}] \
                    devices [dict create nfet_01v8_lvt [dict create 27 [dict create 0 [dict create 0.5 $entries]]]]]
    }
}

test tables-3.1 {gm/ID below the peak is found on the branch above it, not in deep weak inversion} -body {
    set r [dipsit::tables::lookup [tabletest::peaked] nfet_01v8_lvt 0.5 0.6 0 27 12]
    dict get $r vgs
} -result 0.64

test tables-3.2 {gm/ID above the peak is refused} -body {
    dipsit::tables::lookup [tabletest::peaked] nfet_01v8_lvt 0.5 0.6 0 27 31
} -returnCodes error -result {gm/ID 31 is above the table's largest, 30 1/V, at nfet_01v8_lvt L 0.5 um, VDS 0.6 V, VSB 0 V, 27 C}

test tables-3.3 {between two L of the table the lookup moves with ln L} -body {
    set t [tabletest::table tt]
    set a [dict get [dipsit::tables::lookup $t nfet_01v8_lvt 0.5 0.6 0 27 12] idw]
    set b [dict get [dipsit::tables::lookup $t nfet_01v8_lvt 0.75 0.6 0 27 12] idw]
    set m [dict get [dipsit::tables::lookup $t nfet_01v8_lvt 0.6 0.6 0 27 12] idw]
    set share [expr {log(0.6 / 0.5) / log(0.75 / 0.5)}]
    tabletest::within $m [expr {exp((1 - $share) * log($a) + $share * log($b))}] 0.1
} -result 1

# Second simulation: a lone transistor, switch and resistor in ngspice at one point a corner

namespace eval tabletest {
    # the point of each corner: gm/ID 12, VDS 0.55 V (between stored points), VSB 0.2 V,
    # at the corner's own temperature; the switch at half VDD
    variable point {gmid 12 vds 0.55 vsb 0.2 nl 0.5 pl 1}

    proc deck {corner} {
        variable point
        set t [table $corner]
        set spec [dipsit::spec::corner [file join $::tabletest::root signoff dipsit.limits.toml] $corner]
        set temp [dict get $spec temp]
        set n [dipsit::tables::lookup $t nfet_01v8_lvt [dict get $point nl] [dict get $point vds] [dict get $point vsb] $temp [dict get $point gmid]]
        set p [dipsit::tables::lookup $t pfet_01v8_lvt [dict get $point pl] [dict get $point vds] [dict get $point vsb] $temp [dict get $point gmid]]
        set pass [lindex [dict get $t switch pass] 12]
        set lib [file join [dipsit::kit::root sky130A] libs.tech combined sky130.lib.spice]
        set vds [dict get $point vds]
        set vsb [dict get $point vsb]
        set text [join [list "* direct run, corner $corner" \
            ".lib $lib [dict get $spec process]" \
            ".temp $temp" \
            "vgn gn 0 dc [dict get $n vgs] ac 1" \
            "vdn dn 0 $vds" \
            "vbn bn 0 -$vsb" \
            "xn dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt w=10 l=[dict get $point nl] nf=2" \
            "vgp gp 0 dc -[dict get $p vgs] ac 1" \
            "vdp dp 0 -$vds" \
            "vbp bp 0 $vsb" \
            "xp dp gp 0 bp sky130_fd_pr__pfet_01v8_lvt w=10 l=[dict get $point pl] nf=2" \
            "vsupply sup 0 [dict get $t vdd]" \
            "vpass s 0 $pass" \
            "vacross ds s 0.01" \
            "xsw ds sup s 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1" \
            ".control" \
            "op" \
            "let ngmid = @m.xn.msky130_fd_pr__nfet_01v8_lvt\[gm\]/abs(i(vdn))" \
            "let pgmid = @m.xp.msky130_fd_pr__pfet_01v8_lvt\[gm\]/abs(i(vdp))" \
            "let ron = 0.01/abs(i(vacross))*5" \
            "print ngmid pgmid ron" \
            "ac lin 1 1e5 1e5" \
            "let nft = abs(real(i(vdn)))/abs(imag(i(vgn)))*1e5" \
            "let pft = abs(real(i(vdp)))/abs(imag(i(vgp)))*1e5" \
            "print nft pft" \
            ".endc" ".end" ""] \n]
        return [list $text $n $p $pass $temp]
    }

    # the kit's own sections for high and low resistors: hh and ll
    proc resistor_deck {corner section} {
        set spec [dipsit::spec::corner [file join $::tabletest::root signoff dipsit.limits.toml] $corner]
        set lib [file join [dipsit::kit::root sky130A] libs.tech combined sky130.lib.spice]
        return [join [list "* direct resistor, corner $corner" ".lib $lib $section" ".temp [dict get $spec temp]" \
            "vr r 0 0.01" "xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3000" \
            ".control" "op" "let r3000 = 0.01/abs(i(vr))" "print r3000" ".endc" ".end" ""] \n]
    }

    # runs DECKS: every deck side by side, one ngspice each, in its own folder
    proc runs {decks} {
        variable tmp
        set pipes {}
        foreach {name text} $decks {
            set dir [file join $tmp direct $name]
            file delete -force $dir
            file mkdir $dir
            set fh [open [file join $dir .spiceinit] w]
            puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
            close $fh
            set fh [open [file join $dir run.sp] w]
            puts -nonewline $fh $text
            close $fh
            lappend pipes $name [open "|sh -c {cd '$dir' && ngspice -b run.sp 2>&1}" r]
        }
        set results [dict create]
        foreach {name pipe} $pipes {
            set log [read $pipe]
            if {[catch {close $pipe} msg]} {
                error "direct run $name failed: $msg"
            }
            set values [dict create]
            foreach {- key value} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $log] {
                dict set values $key $value
            }
            dict set results $name $values
        }
        return $results
    }

    variable direct {}
    proc direct {} {
        variable direct
        variable corners
        if {$direct ne {}} {
            return $direct
        }
        set decks {}
        set points {}
        foreach corner $corners {
            lassign [deck $corner] text n p pass temp
            lappend decks $corner $text
            dict set points $corner [list n $n p $p pass $pass temp $temp]
        }
        lappend decks ss_resistor [resistor_deck ss hh] ff_resistor [resistor_deck ff ll]
        set direct [list $points [runs $decks]]
        return $direct
    }
}

test tables-4.0 {gm/ID of the table against a lone transistor's .op, within 2 %} -body {
    lassign [tabletest::direct] points runs
    set result {}
    foreach corner $tabletest::corners {
        foreach d {n p} {
            set sim [dict get $runs $corner ${d}gmid]
            if {![tabletest::within $sim 12 2]} {
                lappend result "$corner $d: table 12, .op $sim"
            }
        }
    }
    set result
} -result {}

test tables-4.1 {fT of the table against a lone transistor's .ac, within 2 %} -body {
    lassign [tabletest::direct] points runs
    set result {}
    foreach corner $tabletest::corners {
        foreach d {n p} {
            set table [dict get $points $corner $d ft]
            set sim [dict get $runs $corner ${d}ft]
            if {![tabletest::within $table $sim 2]} {
                lappend result "$corner $d: table $table, .ac $sim"
            }
        }
    }
    set result
} -result {}

test tables-4.2 {switch on-resistance of the table against a direct run, within 1 %} -body {
    lassign [tabletest::direct] points runs
    set result {}
    foreach corner $tabletest::corners {
        set t [tabletest::table $corner]
        set table [dipsit::tables::ron $t nfet [dict get $points $corner pass] [dict get $points $corner temp]]
        set sim [dict get $runs $corner ron]
        if {![tabletest::within $table $sim 1]} {
            lappend result "$corner: table $table, direct $sim"
        }
    }
    set result
} -result {}

test tables-4.3 {xhigh_po of the table against the kit's hh and ll sections, within 1 %} -body {
    lassign [tabletest::direct] points runs
    set result {}
    foreach corner {ss ff} {
        set t [tabletest::table $corner]
        set temp [dict get $points $corner temp]
        set table [expr {[dipsit::tables::rsh $t $temp r0p35] * 3000}]
        set sim [dict get $runs ${corner}_resistor r3000]
        if {![tabletest::within $table $sim 1]} {
            lappend result "$corner: table $table, direct $sim"
        }
    }
    set result
} -result {}

test tables-4.4 {sheet resistance against the kit's parameter files by hand: 2300 high, 1700 low} -body {
    list [dipsit::tables::rsh [tabletest::table ss] 125] [dipsit::tables::rsh [tabletest::table ff] -40] \
        [dipsit::tables::rsh [tabletest::table tt] 27]
} -result {2300 1700 2000}

namespace eval tabletest {
    # points between grid values of L, VSB and temperature, at tt
    variable between {nfet_01v8_lvt 0.6 nfet_01v8_lvt 2.5 pfet_01v8_lvt 0.6 pfet_01v8_lvt 2.5}

    proc between_deck {} {
        variable between
        set t [table tt]
        set lib [file join [dipsit::kit::root sky130A] libs.tech combined sky130.lib.spice]
        set lines [list "* between grid points, tt" ".lib $lib tt" ".temp 60" "vbn bn 0 -0.1" "vbp bp 0 0.1"]
        set control [list ".control" "op"]
        set analysis [list "ac lin 1 1e5 1e5"]
        set looked {}
        set i 0
        foreach {device l} $between {
            set r [dipsit::tables::lookup $t $device $l 0.55 0.1 60 12]
            lappend looked $r
            set sign [expr {$device eq "nfet_01v8_lvt" ? "" : "-"}]
            set bulk [expr {$device eq "nfet_01v8_lvt" ? "bn" : "bp"}]
            lappend lines "vg$i g$i 0 dc $sign[dict get $r vgs] ac 1" "vd$i d$i 0 ${sign}0.55" \
                "x$i d$i g$i 0 $bulk sky130_fd_pr__$device w=10 l=$l nf=2"
            lappend control "let gmid$i = @m.x$i.msky130_fd_pr__$device\[gm\]/abs(i(vd$i))" "print gmid$i"
            lappend analysis "let ft$i = abs(real(i(vd$i)))/abs(imag(i(vg$i)))*1e5" "print ft$i"
            incr i
        }
        return [list [join [concat $lines $control $analysis [list ".endc" ".end" ""]] \n] $looked]
    }
}

test tables-4.5 {between grid values of L and temperature the lookup holds 2 % but for the listed miss} -body {
    lassign [tabletest::between_deck] text looked
    set runs [tabletest::runs [list between $text]]
    set result {}
    set i 0
    foreach {device l} $tabletest::between r $looked {
        if {![tabletest::within [dict get $runs between gmid$i] 12 2]} {
            lappend result "$device L $l gm/ID"
        }
        if {![tabletest::within [dict get $r ft] [dict get $runs between ft$i] 2]} {
            lappend result "$device L $l fT"
        }
        incr i
    }
    set result
} -result {{pfet_01v8_lvt L 0.6 fT}}

test tables-3.4 {a temperature between two integer grid values is mixed by its distance} -body {
    list [dipsit::tables::bracket {-40 27 125} 76 temperature C] [dipsit::tables::bracket {1 2 3 4} 2.5 L um 1]
} -result {{{1 0.5} {2 0.5}} {{1 0.4496602867867915} {2 0.5503397132132085}}}

cleanupTests
