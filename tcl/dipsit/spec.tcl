# Corners and rows of the specification, read from its limits file

namespace eval dipsit::spec {
    namespace export corners corner row sense
}

# blocks FILE KIND: the [[KIND]] tables of the limits file in order, each a dict of its
# key = value lines and the line it starts on. A string or a number is read as such, and
# a boolean, an inline table or an array is kept as written.
proc dipsit::spec::blocks {file kind} {
    if {![file readable $file]} {
        error "specification $file: missing or unreadable"
    }
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh

    set blocks {}
    set block {}
    set number 0
    foreach line [concat $lines [list {[end]}]] {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq ""} {
            continue
        }

        # a table header closes the block being read
        if {[string index $text 0] eq "\["} {
            if {$block ne {}} {
                lappend blocks $block
            }
            set block [expr {$text eq "\[\[$kind\]\]" ? [dict create line $number] : {}}]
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
        } elseif {![regexp {^(\{.*\}|\[.*\]|true|false)$} $value] && ![string is double -strict $value]} {
            error "specification $file, line $number: '$value' is no string, number, boolean, inline table or array"
        }
        dict set block $key $value
    }
    return $blocks
}

# corners FILE: an ordered dict name -> {process vdd temp res cap}
proc dipsit::spec::corners {file} {
    set corners [dict create]
    foreach block [blocks $file corner] {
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
    }
    if {[dict size $corners] == 0} {
        error "specification $file: no \[\[corner\]\] table"
    }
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

# row FILE NAME: one [[spec]] row as {figure min max temps}, min or max empty where the
# row has none and temps empty where it runs at the corners' own temperatures
proc dipsit::spec::row {file name} {
    foreach block [blocks $file spec] {
        if {[dict exists $block name] && [dict get $block name] eq $name} {
            set row [dict create figure "" min "" max "" temps {}]
            foreach key {figure min max} {
                if {[dict exists $block $key]} {
                    dict set row $key [dict get $block $key]
                }
            }
            if {[dict exists $block at]} {
                if {![regexp {temp\s*=\s*\[([^\]]*)\]} [dict get $block at] -> list]} {
                    error "specification $file: row $name has an 'at' without temperatures"
                }
                dict set row temps [lmap t [split $list ,] {string trim $t}]
            }
            if {[dict get $row min] eq "" && [dict get $row max] eq ""} {
                error "specification $file: row $name has neither min nor max"
            }
            return $row
        }
    }
    error "specification $file: no row '$name'"
}

# sense FILE NAME: how the row judges its figure, for dipsit::worst
proc dipsit::spec::sense {file name} {
    set row [row $file $name]
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        return [list window $low $high]
    }
    expr {$low ne "" ? "min" : "max"}
}
