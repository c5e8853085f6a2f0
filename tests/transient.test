# The shared realisation's loop against an ngspice transient of ideal switches and capacitors
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval transienttest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable run [file join $root build tests transient]

    # the circuit's ratios: b and b1 in eighths, C2 a quarter of C1
    variable options {-realisation shared -b 0.125 -b1 0.125 -g 0.5 -c2 0.25 -gain 59.7 -cp 0.05}

    # the max step, a clock over this count
    variable steps 100

    variable clocks [expr {$dipsit::dsm::warmup + $dipsit::spectrum::points}]
}

# The comparator noise of the behavioural run, g times the dither, one value a clock:
# the run draws the sine's phase first and then the noise of every clock.
proc transienttest::noise {seed g clocks} {
    expr {srand($seed)}
    set phase [expr {2 * acos(-1) * rand()}]
    set noise {}
    for {set n 0} {$n < $clocks} {incr n} {
        lappend noise [expr {$g * $dipsit::dsm::dither * [dipsit::dsm::gauss]}]
    }
    list $phase $noise
}

# the wrapper deck of a run of OPTIONS over CLOCKS, whose behavioural loop gave LOOP
proc transienttest::deck {loop options clocks} {
    variable steps
    set o [dipsit::dsm::resolve {*}$options]
    lassign [dict get $o -m] m1 m2
    set g [dict get $o -g]
    lassign [noise [dict get $o -seed] $g $clocks] phase noise
    if {abs($phase - [dict get $loop phase]) > 1e-12} {
        error "transient: the behavioural loop's phase [dict get $loop phase] is not the first draw $phase of its seed"
    }

    set values [dict create b1 [dict get $o -b1] b [dict get $o -b] g $g c2 [dict get $o -c2] \
        cp [dict get $o -cp] gain [dict get $o -gain] m1 $m1 m2 $m2 split [dict get $o -split] \
        amplitude [expr {pow(10, [dict get $o -level] / 20.0)}] phase [expr {[dict get $loop phase] * 180 / acos(-1)}] \
        bin $dipsit::dsm::bin points $dipsit::spectrum::points warmup $dipsit::dsm::warmup \
        clocks $clocks steps $steps]
    set lines [list "* Test bench only: the shared loop's transient, seed [dict get $o -seed]"]
    dict for {name value} $values {
        lappend lines ".param $name = $value"
    }

    # noise held through each clock, stepping in the clock's first nanosecond
    lappend lines "Vdither dither 0 PWL(0 [lindex $noise 0]"
    for {set n 0} {$n < $clocks} {incr n} {
        set x [lindex $noise $n]
        if {$n} {
            lappend lines "+ ${n}.001u $x"
        }
        lappend lines "+ [expr {$n + 1}]u $x"
    }
    lappend lines "+ )" ".include [cases::path shared_loop.sp]" ".end"
    return [join $lines \n]\n
}

# the bits, e and v of CLOCKS clocks that ngspice wrote to FILE
proc transienttest::output {file clocks} {
    if {![file readable $file]} {
        error "transient: ngspice wrote no output $file"
    }
    set lines [split [string trim [cases::text $file]] \n]
    set header [lindex $lines 0]
    if {[regexp -all -inline {\S+} $header] ne {time v(bit) v(held_e) v(held_v)}} {
        error "transient: $file does not start with the columns v(bit), v(held_e), v(held_v): '[string trim $header]'"
    }
    set bits {}
    set first {}
    set integrator {}
    set n 0
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || [lsearch -not [lmap x $fields {string is double -strict $x}] 1] >= 0} {
            error "transient: line [expr {$n + 1}] of $file is not four numbers: '$line'"
        }
        lassign $fields time y e v
        if {abs($time - $n * 1e-6) > 1e-12} {
            error "transient: line [expr {$n + 1}] of $file is at $time s, not at the end of clock [expr {$n - 1}]"
        }
        if {abs(abs($y) - 1) > 1e-6} {
            error "transient: the bit of clock [expr {$n - 1}] in $file is $y"
        }
        lappend bits [expr {$y > 0 ? 1.0 : -1.0}]
        lappend first $e
        lappend integrator $v
    }
    if {$n != $clocks} {
        error "transient: $file holds $n clocks, not $clocks"
    }
    return [dict create bits $bits first $first integrator $integrator]
}

# an error on the first line of the ngspice log LOG that names an error, or on a missing log
proc transienttest::check_log {folder log} {
    if {![file readable $log]} {
        error "transient: ngspice left no log in $folder"
    }
    foreach line [split [cases::text $log] \n] {
        if {[regexp -nocase {\merror\M} $line]} {
            error "transient: ngspice in $folder: $line"
        }
    }
}

# runs the circuit of OPTIONS over CLOCKS in its folder NAME; the clocks' bits, e and v
proc transienttest::simulate {name loop options clocks} {
    variable run
    if {[auto_execok ngspice] eq ""} {
        error "transient: ngspice is not on PATH"
    }
    set folder [file join $run $name]
    file delete -force $folder
    file mkdir $folder
    set fh [open [file join $folder run.sp] w]
    puts -nonewline $fh [deck $loop $options $clocks]
    close $fh

    # ngspice writes loop.txt where it starts
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec ngspice -b run.sp -o run.log 2>@1} message]
    } finally {
        cd $here
    }
    if {$code} {
        error "transient: ngspice failed in $folder: $message"
    }
    check_log $folder [file join $folder run.log]
    output [file join $folder loop.txt] $clocks
}

# A record's SQNR spreads by 3.9 dB over seeds, so the two meet within 3 dB only while
# the circuit keeps the loop's bits: the shared comparator noise lets it keep them.
test transient-1.0 {at -6 dBFS the ngspice record's SNDR is within 3 dB of the behavioural loop's SQNR} -body {
    set options [list {*}$transienttest::options -level -6 -seed 1]
    set loop [dipsit::dsm::run {*}$options]
    set start [clock milliseconds]
    set circuit [transienttest::simulate record $loop $options $transienttest::clocks]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set record [lrange [dict get $circuit bits] $dipsit::dsm::warmup end]
    set sqnr [dict get [dipsit::spectrum::sndr [dict get $loop bits] $dipsit::dsm::bin] sndr_db]
    set sndr [dict get [dipsit::spectrum::sndr $record $dipsit::dsm::bin] sndr_db]
    set differ [llength [lsearch -all -exact [lmap x $record y [dict get $loop bits] {expr {$x == $y}}] 0]]
    puts [format "transient-1.0: behavioural SQNR %.2f dB, ngspice SNDR %.2f dB, %d of %d bits differ, ngspice %.1f s" \
        $sqnr $sndr $differ [llength $record] $seconds]
    expr {abs($sndr - $sqnr) <= 3}
} -result 1

# The circuit follows the loop to about 1e-9 a clock. 1e-6 still tells cp = 0.05 from
# none, 1.6e-4 apart over these clocks, and a swapped phase or sign by far more.
test transient-1.1 {at no input e and v of ngspice follow the behavioural loop within 1e-6 while the bits agree} -body {
    set clocks 32
    set options [list {*}$transienttest::options -level -Inf -seed 1]
    set loop [dipsit::dsm::run {*}$options]
    set circuit [transienttest::simulate idle $loop $options $clocks]
    lassign [transienttest::noise 1 [dict get [dipsit::dsm::resolve {*}$options] -g] $clocks] - noise

    # compared while the bits agree
    set agree 0
    set worst 0.0
    foreach v [lrange [dict get $loop integrator] 0 [expr {$clocks - 1}]] d $noise y [dict get $circuit bits] \
            e [lrange [dict get $loop first] 0 [expr {$clocks - 1}]] e_circuit [dict get $circuit first] \
            v_circuit [dict get $circuit integrator] {
        if {($v + $d >= 0 ? 1.0 : -1.0) != $y} {
            break
        }
        incr agree
        set worst [expr {max($worst, abs($e_circuit - $e), abs($v_circuit - $v))}]
    }
    puts [format "transient-1.1: bits agree over %d of %d clocks, e and v at most %.2e apart" $agree $clocks $worst]
    list [expr {$agree >= 16}] [expr {$worst < 1e-6}]
} -result {1 1}

test transient-1.2 {a missing, short or garbled output or an error in the log fails with a message} -body {
    set folder [file join $transienttest::run reader]
    file delete -force $folder
    file mkdir $folder
    set short [file join $folder loop.txt]
    set fh [open $short w]
    puts $fh " time            v(bit)          v(held_e)       v(held_v)"
    puts $fh " 1.00000000e-06 -1.00000000e+00  0.00000000e+00  0.00000000e+00"
    puts $fh " 2.00000000e-06  1.00000000e+00  0.00000000e+00  1.01373451e-01"
    close $fh
    set r {}
    foreach file [list [file join $folder none.txt] $short [cases::path ngspice_log_error.txt]] {
        catch {transienttest::output $file $transienttest::clocks} message
        lappend r $message
    }

    # the case's log below its title line
    set log [file join $folder run.log]
    set fh [open $log w]
    puts -nonewline $fh [join [lrange [split [cases::text [cases::path ngspice_log_error.txt]] \n] 1 end] \n]
    close $fh
    catch {transienttest::check_log $folder $log} message
    lappend r $message
    join $r \n
} -match glob -result {transient: ngspice wrote no output */none.txt
transient: */loop.txt holds 2 clocks, not 4192
transient: */ngspice_log_error.txt does not start with the columns v(bit), v(held_e), v(held_v): 'Test case: *'
transient: ngspice in */reader: Error: unknown subckt: xr r 0 0 nosuch_res l=3000}

cleanupTests
