# Helpers of the tests: inputs in tests/cases, how a case differs from its base, shared hand calculations

namespace eval cases {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc cases::path {name} {
    variable root
    set file [file join $root tests cases $name]
    if {![file exists $file]} {
        error "test case $file is missing"
    }
    return $file
}

proc cases::text {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    return $text
}

# edit BASE CASE: where CASE differs from BASE below their first lines, as the first
# line that differs, the count of BASE's lines replaced and CASE's lines in their place.
# The first line is a case's own title.
proc cases::edit {base case} {
    set a [split [text $base] \n]
    set b [split [text $case] \n]
    set first 1
    while {$first < [llength $a] && [lindex $a $first] eq [lindex $b $first]} {
        incr first
    }
    set last 0
    while {$last < [llength $a] - $first && $last < [llength $b] - $first
           && [lindex $a end-$last] eq [lindex $b end-$last]} {
        incr last
    }
    return [list [expr {$first + 1}] [expr {[llength $a] - $first - $last}] \
                {*}[lrange $b $first [expr {[llength $b] - 1 - $last}]]]
}

# the exit status of a dipsit step and what it printed
proc cases::dipsit {args} {
    variable root
    set code [catch {exec [info nameofexecutable] [file join $root dipsit] {*}$args 2>@1} out options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $code $out
}

# Hand calculations that more than one test file holds a figure against

namespace eval hand {}

# Median in dB of a sum of bin powers with MEANS, adjacent bins of the periodic Hann
# window correlated in power by 4/9: a chi-square of nu degrees of freedom by
# Satterthwaite, its median by Wilson and Hilferty.
proc hand::median_db {means} {
    set mean 0.0
    set variance 0.0
    set previous ""
    foreach {bin mu} $means {
        set mean [expr {$mean + $mu}]
        set variance [expr {$variance + $mu * $mu}]
        if {$previous ne "" && $bin == [lindex $previous 0] + 1} {
            set variance [expr {$variance + 2 * 4.0 / 9 * $mu * [lindex $previous 1]}]
        }
        set previous [list $bin $mu]
    }
    set nu [expr {2 * $mean * $mean / $variance}]
    expr {10 * log10($mean * pow(1 - 2 / (9 * $nu), 3))}
}
