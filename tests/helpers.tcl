# The tests' inputs in tests/cases, and how a case differs from the file it edits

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
