# The command line of dipsit: steps, their help, unknown steps and stray options
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval commandtest {
    variable steps {check-sizes check-netlists tables lookup ntf dsm settle closure help}

    # the step of each entry of a usage text, in order
    proc entries {text} {
        set names {}
        foreach line [split $text \n] {
            if {[regexp {^  (\S+)} $line -> name]} {
                lappend names $name
            }
        }
        return $names
    }
}

test command-1.0 {every step's --help and -h exit 0 and print that step's entries only} -body {
    lmap step $commandtest::steps {
        lmap flag {--help -h} {
            lassign [cases::dipsit $step $flag] code out
            list $code [string equal [lindex [split $out \n] 0] "usage of dipsit $step:"] \
                [lsort -unique [commandtest::entries $out]]
        }
    }
} -result [lmap step $commandtest::steps {list [list 0 1 $step] [list 0 1 $step]}]

test command-1.1 {a step's help holds every line that the whole usage gives it} -body {
    lassign [cases::dipsit help] code usage
    lmap step {lookup dsm} {
        lassign [cases::dipsit $step --help] code out
        set lines [lrange [split $out \n] 1 end]
        list [llength [commandtest::entries $out]] [expr {[string first [join $lines \n] $usage] >= 0}]
    }
} -result {{3 1} {2 1}}

test command-1.2 {a help flag after other options prints the help and runs nothing} -body {
    lassign [cases::dipsit dsm --order 2 --seeds 1 -h] code out
    list $code [commandtest::entries $out] [regexp {SQNR = } $out]
} -result {0 {dsm dsm} 0}

test command-1.3 {an unknown or missing step exits 1 and names the steps} -body {
    lassign [cases::dipsit nostep] code out
    set unknown [list $code [string equal $out \
        "dipsit: unknown step 'nostep'; the steps are [join $commandtest::steps {, }]"]]
    lassign [cases::dipsit] code out
    list $unknown [list $code [string match "usage: dipsit STEP*\ndipsit: no step given" $out]]
} -result {{1 1} {1 1}}

test command-1.4 {a stray option after a known step fails with a message} -body {
    lmap step $commandtest::steps {
        set words [expr {$step eq "help" ? "--stray" : "--stray 1"}]
        lassign [cases::dipsit $step {*}$words] code out
        list $code [regexp "^dipsit $step: error: (unknown option --stray|help takes no options: --stray)\$" $out]
    }
} -result [lmap step $commandtest::steps {list 2 1}]

test command-1.5 {help, -h and --help as the step print the whole usage} -body {
    lassign [cases::dipsit help] code usage
    set same [lmap flag {-h --help} {string equal [lindex [cases::dipsit $flag] 1] $usage}]
    list $code [lsort -unique [commandtest::entries $usage]] $same \
        [regexp {The OTA sizing from the tables is\s+not built yet, so it has no step} $usage]
} -result [list 0 [lsort -unique $commandtest::steps] {1 1} 1]

namespace delete commandtest
# A folder that does not exist, and a sizes path that is a folder. The refusal names the
# path before the closure's run, which would print its table first.
test command-1.6 {an unwritable --report or --sizes path of the closure is refused before its run} -body {
    set out {}
    foreach {key path} [list --report [file join [configure -tmpdir] no_folder report.md] --sizes [configure -tmpdir]] {
        lassign [cases::dipsit closure $key $path] code text
        lappend out $code [string map [list $path PATH] $text]
    }
    return $out
} -result {2 {dipsit closure: error: --report PATH cannot be written} 2 {dipsit closure: error: --sizes PATH cannot be written}}

cleanupTests
