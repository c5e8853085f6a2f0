# Sizes files and the check that a hand netlist follows them

namespace eval dipsit::sizes {
    namespace export load netlist check grid read_variable
    # which keys are compared for each kind of device
    variable keys {mos {w l nf} res {l} cap {w l}}
}

# grid VALUE WHERE: VALUE in um as an integer count of 5 nm steps; an error if VALUE is
# not a plain number or not on the grid. Sizes are compared as these integers, never as
# floats in metres: 0.42e-6 < 4.2e-7 is true in double precision (design review R14).
proc dipsit::sizes::grid {value where} {
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $value]} {
        error "$where: size '$value' is not a plain number in um"
    }
    # exact decimal arithmetic in thousandths of a um: no float at all
    regexp {^([0-9]+)(?:\.([0-9]+))?$} $value -> ip fp
    set fp [string trimright $fp 0]
    if {[string length $fp] > 3} {
        error "$where: size $value um is not on the kit's 5 nm grid"
    }
    set frac [string range "${fp}000" 0 2]
    set milli [expr {[scan $ip %d] * 1000 + [scan $frac %d]}]
    if {$milli % 5 != 0} {
        error "$where: size $value um is not on the kit's 5 nm grid"
    }
    return [expr {$milli / 5}]
}

# read_variable FILE VARIABLE LABEL: the value that a Tcl data file gives VARIABLE. It is
# read in a safe interpreter, so the file can only set variables; errors start with
# "LABEL FILE:".
proc dipsit::sizes::read_variable {file variable label} {
    if {![file readable $file]} {
        error "$label $file: missing or unreadable"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set interp [interp create -safe]
    try {
        if {[catch {$interp eval $text} msg]} {
            error "$label $file: $msg"
        }
        if {![$interp eval [list info exists $variable]]} {
            error "$label $file: it sets no `$variable`"
        }
        return [$interp eval [list set $variable]]
    } finally {
        interp delete $interp
    }
}

# load FILE: the dict `sizes` set by a sizes file.
proc dipsit::sizes::load {file} {
    set sizes [read_variable $file sizes "sizes file"]
    if {[catch {dict size $sizes}] || [dict size $sizes] == 0} {
        error "sizes file $file: `sizes` is not a dict of devices"
    }
    dict for {dev entry} $sizes {
        if {[catch {dict size $entry}] || ![dict exists $entry model]} {
            error "sizes file $file: device $dev has no model"
        }
    }
    return $sizes
}

# capacitor FILE NAME ENTRY UNIT CAP ?KIT?: a capacitor of a sizes file in units of the
# unit {W L} at the kit's capacitor setting CAP. It is drawn as a whole count of the unit
# (units N), as one plate of its own (w and l in um) that the kit's MIM equation values,
# or as both in parallel.
proc dipsit::sizes::capacitor {file name entry unit cap {kit ""}} {
    set where "sizes file $file: capacitor $name"
    set value 0
    if {[dict exists $entry units]} {
        set value [dict get $entry units]
        if {![string is integer -strict $value] || $value < 1} {
            error "$where: '$value' units is not a whole count of 1 or more, and a fraction of\
                   the unit is drawn as a plate of its own with w and l"
        }
    }
    if {![dict exists $entry w] && ![dict exists $entry l]} {
        if {![dict exists $entry units]} {
            error "$where has no units and no w and l"
        }
        return $value
    }
    lassign $dipsit::kit::mim_range low high
    foreach key {w l} {
        if {![dict exists $entry $key]} {
            error "$where has no $key"
        }
        set size [dict get $entry $key]
        grid $size "$where: $key"
        if {$size < $low || $size > $high} {
            error "$where: $key $size um lies outside the kit's $low to $high um"
        }
    }
    lassign $unit w l
    expr {$value + [dipsit::kit::mim [dict get $entry w] [dict get $entry l] $cap $kit] / [dipsit::kit::mim $w $l $cap $kit]}
}

# kind MODEL: mos, res or cap.
proc dipsit::sizes::kind {model} {
    switch -glob -- $model {
        nfet_* - pfet_* { return mos }
        res_*           { return res }
        cap_*           { return cap }
        default         { return "" }
    }
}

# logical_lines FILE: {number text} of each SPICE line, continuations joined, the number
# that of its first line; comments and blank lines left out
proc dipsit::sizes::logical_lines {file} {
    if {![file readable $file]} {
        error "netlist $file: missing or unreadable"
    }
    set fh [open $file r]
    set raw [split [read $fh] \n]
    close $fh
    set lines {}
    set n 0
    foreach l $raw {
        incr n
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist $file line $n: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $t 1 end]"
            continue
        }
        lappend lines [list $n $t]
    }
    return $lines
}

# netlist FILE CELL: dict device -> {model M w W l L nf NF line N} from the .subckt CELL.
proc dipsit::sizes::netlist {file cell} {
    set lines [logical_lines $file]
    set inside 0
    set found 0
    set devices {}
    foreach pair $lines {
        lassign $pair n t
        set where "netlist $file line $n"
        set words [regexp -all -inline {\S+} [string tolower $t]]
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq [string tolower $cell]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {[string index $head 0] ne "x"} {
            error "$where: '$head' is not a subcircuit instance of the kit"
        }
        # split nodes, model and parameters
        set params {}
        set plain {}
        foreach w [lrange $words 1 end] {
            if {[string first = $w] >= 0} {
                lassign [split $w =] k v
                if {$k eq "" || $v eq ""} {
                    error "$where: garbled parameter '$w'"
                }
                dict set params $k $v
            } else {
                if {[dict size $params] > 0} {
                    error "$where: a node or model after the parameters"
                }
                lappend plain $w
            }
        }
        set model [lindex $plain end]
        if {![string match sky130_fd_pr__* $model]} {
            error "$where: model '$model' is not a sky130_fd_pr device"
        }
        set model [string range $model [string length sky130_fd_pr__] end]
        set kind [kind $model]
        set nodes [llength [lrange $plain 0 end-1]]
        set want [dict get {mos 4 res 3 cap 2} $kind]
        if {$kind eq ""} {
            error "$where: unknown device kind of model $model"
        }
        if {$nodes != $want} {
            error "$where: $head has $nodes nodes, a $kind device has $want"
        }
        if {[dict exists $devices $head]} {
            error "$where: device $head appears twice"
        }
        set entry [dict create model $model line $n]
        variable keys
        foreach k [dict get $keys $kind] {
            if {![dict exists $params $k]} {
                error "$where: $head has no $k"
            }
            dict set entry $k [dict get $params $k]
        }
        dict set devices $head $entry
    }
    if {!$found} {
        error "netlist $file: no .subckt $cell"
    }
    if {[dict size $devices] == 0} {
        error "netlist $file: .subckt $cell holds no device"
    }
    return $devices
}

# check NETLIST SIZESFILE CELL ?KIT?: a list of findings (empty when the netlist follows
# the sizes file and the kit takes every size). Errors (missing file, garbled line) are
# raised, never returned as findings.
proc dipsit::sizes::check {netfile sizesfile cell {kit ""}} {
    variable keys
    set net [netlist $netfile $cell]
    set siz [load $sizesfile]
    set findings {}
    dict for {dev entry} $siz {
        set dev [string tolower $dev]
        if {![dict exists $net $dev]} {
            lappend findings "$dev: in the sizes file, not in the netlist"
            continue
        }
        set n [dict get $net $dev]
        set model [dict get $entry model]
        if {[dict get $n model] ne $model} {
            lappend findings "$dev: model [dict get $n model] in the netlist, $model in the sizes file"
            continue
        }
        foreach k [dict get $keys [kind $model]] {
            if {![dict exists $entry $k]} {
                error "sizes file $sizesfile: device $dev has no $k"
            }
            set a [dict get $n $k]
            set b [dict get $entry $k]
            if {$k eq "nf"} {
                if {![string is integer -strict $a] || ![string is integer -strict $b]} {
                    error "$dev: nf '$a' (netlist) or '$b' (sizes file) is not an integer"
                }
                if {$a != $b} {
                    lappend findings "$dev: nf $a in the netlist, $b in the sizes file"
                }
                continue
            }
            set ga [grid $a "netlist $netfile line [dict get $n line], $dev $k"]
            set gb [grid $b "sizes file $sizesfile, $dev $k"]
            if {$ga != $gb} {
                lappend findings "$dev: $k $a um in the netlist, $b um in the sizes file"
            }
        }
    }

    # the kit's bins
    dict for {dev entry} $siz {
        if {[kind [dict get $entry model]] ne "mos"} continue
        set dev [string tolower $dev]
        foreach k {w l nf} {
            if {![dict exists $entry $k]} {
                error "sizes file $sizesfile: device $dev has no $k"
            }
        }
        try {
            dipsit::kit::refuse [dict get $entry model] [dict get $entry l] [dict get $entry w] [dict get $entry nf] $kit
        } trap {DIPSIT KIT REFUSED} msg {
            lappend findings "$dev: $msg"
        } trap {DIPSIT KIT DEVICE} msg {
            lappend findings "$dev: $msg"
        }
    }

    dict for {dev n} $net {
        set known 0
        foreach d [dict keys $siz] {
            if {[string tolower $d] eq $dev} { set known 1 }
        }
        if {!$known} {
            lappend findings "$dev: in the netlist (line [dict get $n line]), not in the sizes file"
        }
    }
    return $findings
}
