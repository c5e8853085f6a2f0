# Corners of the specification, read from its limits file

namespace eval dipsit::spec {
    namespace export corners corner
}

# corners FILE: an ordered dict name -> {process vdd temp res cap}, from the [[corner]]
# tables of the limits file. Only the flat key = value lines of those tables are read.
proc dipsit::spec::corners {file} {
    if {![file readable $file]} {
        error "specification $file: missing or unreadable"
    }
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh

    set corners [dict create]
    set block {}
    set number 0
    foreach line [concat $lines [list {[end]}]] {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq ""} {
            continue
        }

        # a table header closes the corner being read
        if {[string index $text 0] eq "\["} {
            if {$block ne {}} {
                set corners [add_corner $corners $block $file]
            }
            set block [expr {$text eq {[[corner]]} ? [dict create line $number] : {}}]
            continue
        }
        if {$block eq {}} {
            continue
        }

        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "specification $file, line $number: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {![string is double -strict $value]} {
            error "specification $file, line $number: '$value' is neither a string nor a number"
        }
        dict set block $key $value
    }
    if {[dict size $corners] == 0} {
        error "specification $file: no \[\[corner\]\] table"
    }
    return $corners
}

proc dipsit::spec::add_corner {corners block file} {
    foreach key {name process vdd temp} {
        if {![dict exists $block $key]} {
            error "specification $file: the corner at line [dict get $block line] has no $key"
        }
    }
    set entry [dict create process [dict get $block process] vdd [dict get $block vdd] \
                   temp [dict get $block temp] res nominal cap nominal]
    foreach key {res cap} {
        if {[dict exists $block $key]} {
            dict set entry $key [dict get $block $key]
        }
    }
    dict set corners [dict get $block name] $entry
    return $corners
}

# corner FILE NAME: one corner's dict, or an error naming the corners there are
proc dipsit::spec::corner {file name} {
    set corners [corners $file]
    if {![dict exists $corners $name]} {
        error "specification $file: no corner '$name' (it has [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}
