# The kit's size limits, read from its FET model bins

namespace eval dipsit::kit {
    namespace export root bins refuse refuse_l check_netlist
    variable default_kit sky130A
    variable models libs.tech/combined/continuous/models_fet.spice
    # models file -> {stamp {size mtime} subckts mlines cards texts}
    variable parsed {}
    # models file and device -> bins dict, and models file, stamp and model -> its cards
    variable limits {}
    variable cards_read {}
    # the side of sky130_fd_pr__cap_mim_m3_1 in um that the kit's device generator draws
    variable mim_range {2 30}
}

# root ?KIT?: the kit's folder under PDK_ROOT.
proc dipsit::kit::root {{kit ""}} {
    variable default_kit
    variable models
    if {$kit eq ""} {
        set kit $default_kit
    }
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk $::env(PDK_ROOT)
    }
    set dir [file join $pdk $kit]
    if {![file readable [file join $dir $models]]} {
        return -code error -errorcode {DIPSIT KIT FILE} \
            "kit $kit: no [file join $dir $models]"
    }
    return $dir
}

# metres VALUE WHERE: a length in metres as written in the model file, as an exact
# integer in units of 1e-30 m. Digits and exponent are taken apart, so no float is
# formed (R14).
proc dipsit::kit::metres {value where} {
    if {![regexp {^([0-9]+)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $value -> ip fp exp]} {
        return -code error -errorcode {DIPSIT KIT FILE} "$where '$value' is not a number in metres"
    }
    if {$exp eq ""} {
        set exp 0
    }
    # leading zeros would read as octal
    set digits [string trimleft "$ip$fp" 0]
    if {$digits eq ""} {
        set digits 0
    }
    set shift [expr {[scan $exp %d] - [string length $fp] + 30}]
    if {$shift < 0} {
        return -code error -errorcode {DIPSIT KIT FILE} "$where $value m has more digits than the check reads"
    }
    return [expr {$digits * 10**$shift}]
}

# steps EXACT SIGN: an exact length from metres as a count of 5 nm steps, rounded
# inward, up for a least limit (SIGN 1) and down for a largest one (SIGN -1).
proc dipsit::kit::steps {exact sign} {
    set step [expr {5 * 10**21}]
    if {$sign > 0} {
        return [expr {-((-$exact) / $step)}]
    }
    return [expr {$exact / $step}]
}

# um COUNT: a count of 5 nm steps written in um, exactly.
proc dipsit::kit::um {count} {
    set nm [expr {$count * 5}]
    set frac [string trimright [format %03d [expr {$nm % 1000}]] 0]
    if {$frac eq ""} {
        return [expr {$nm / 1000}]
    }
    return "[expr {$nm / 1000}].$frac"
}

# parse FILE: the subckts and .model cards of a models file, read once and cached.
proc dipsit::kit::parse {file} {
    variable parsed
    set stamp [list [file size $file] [file mtime $file]]
    if {[dict exists $parsed $file] && [dict get $parsed $file stamp] eq $stamp} {
        return [dict get $parsed $file]
    }
    set fh [open $file r]
    set raw [split [read $fh] \n]
    close $fh

    # subckt -> line, subckt -> M lines {N model}, card -> line, card -> {{N text} ...}
    set subckts {}
    set mlines {}
    set cards {}
    set texts {}
    set subckt ""
    set card ""
    set n 0
    foreach line $raw {
        incr n
        set line [string trimleft $line]
        set first [string index $line 0]
        # comments may sit between a card's continuation lines
        if {$first eq "*" || $first eq ""} {
            continue
        }
        if {$first eq "+"} {
            if {$card ne ""} {
                dict lappend texts $card [list $n $line]
            }
            continue
        }
        set card ""
        if {$first eq "." || $first eq "m" || $first eq "M"} {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            switch -- [lindex $words 0] {
                .subckt {
                    set subckt [lindex $words 1]
                    dict set subckts $subckt $n
                    dict set mlines $subckt {}
                }
                .ends {
                    set subckt ""
                }
                .model {
                    set card [lindex $words 1]
                    dict set cards $card $n
                    dict set texts $card {}
                }
                default {
                    # an M line inside a subckt: four nodes, then its model
                    if {$subckt ne "" && $first in {m M}} {
                        dict lappend mlines $subckt [list $n [lindex $words 5]]
                    }
                }
            }
        }
    }
    set entry [dict create stamp $stamp subckts $subckts mlines $mlines cards $cards texts $texts]
    dict set parsed $file $entry
    return $entry
}

# bins DEVICE ?KIT?: the model of DEVICE and the outer limits of its bins, as 5 nm
# counts (lmin lmax wmin wmax) and in um (lmin_um ...). W is the width of one finger.
proc dipsit::kit::bins {device {kit ""}} {
    variable default_kit
    variable models
    variable limits
    if {$kit eq ""} {
        set kit $default_kit
    }
    set file [file join [root $kit] $models]
    set name [string tolower $device]
    if {![string match sky130_fd_pr__* $name]} {
        set name sky130_fd_pr__$name
    }
    set short [string range $name [string length sky130_fd_pr__] end]
    set entry [parse $file]
    if {[dict exists $limits $file $name] && [dict get $limits $file $name stamp] eq [dict get $entry stamp]} {
        return [dict get $limits $file $name]
    }
    set subckts [dict get $entry subckts]
    set cards [dict get $entry cards]

    # the device's model
    if {![dict exists $subckts $name]} {
        return -code error -errorcode {DIPSIT KIT DEVICE} \
            "kit $kit has no device $short (no .subckt $name in $file)"
    }
    set mlines [dict get $entry mlines $name]
    if {[llength $mlines] != 1} {
        return -code error -errorcode {DIPSIT KIT FILE} \
            "kit $kit: $file line [dict get $subckts $name]: .subckt $name holds [llength $mlines] M lines, the check reads one"
    }
    set model [lindex $mlines 0 1]

    # its bins: MODEL.N, or MODEL alone when it is not binned
    set found {}
    foreach card [dict keys $cards] {
        set bin [string range $card [string length $model.] end]
        if {$card eq $model || ([string match $model.* $card] && [string is digit -strict $bin])} {
            lappend found $card
        }
    }
    if {[llength $found] == 0} {
        return -code error -errorcode {DIPSIT KIT FILE} \
            "kit $kit: $file has no .model $model for device $short"
    }

    # outer limits over the bins
    set values {}
    foreach card $found {
        foreach key {lmin lmax wmin wmax} {
            set hits {}
            foreach pair [dict get $entry texts $card] {
                lassign $pair n text
                # rdswmin and rswmin end in wmin: match whole names only
                foreach {-> value} [regexp -all -nocase -inline "(?:^|\[\\s+\])$key\\s*=\\s*(\\S*)" $text] {
                    lappend hits [list $n $value]
                }
            }
            if {[llength $hits] != 1} {
                return -code error -errorcode {DIPSIT KIT FILE} \
                    "kit $kit: $file line [dict get $cards $card]: .model $card has [llength $hits] values of $key, the check reads one"
            }
            lassign [lindex $hits 0] n value
            set where "kit $kit: $file line $n: .model $card $key"
            dict lappend values $key [metres $value $where]
        }
    }

    # A limit off the grid is rounded inward, which refuses the same sizes on the
    # grid: ntvnative_model's largest L is 9.079999999999999E-7, so 0.905 um.
    set result [dict create model $model bins [llength $found] stamp [dict get $entry stamp]]
    foreach key {lmin wmin lmax wmax} sign {1 1 -1 -1} {
        set outer [lindex [dict get $values $key] 0]
        foreach value [dict get $values $key] {
            if {$sign * $value < $sign * $outer} {
                set outer $value
            }
        }
        dict set result $key [steps $outer $sign]
    }
    foreach key {lmin lmax wmin wmax} {
        dict set result ${key}_um [um [dict get $result $key]]
    }
    dict set limits $file $name $result
    return $result
}

# refused MESSAGE: the error a size outside the kit raises.
proc dipsit::kit::refused {message} {
    return -code error -level 2 -errorcode {DIPSIT KIT REFUSED} $message
}

# refuse_l DEVICE L ?KIT?: nothing if L (in um) lies inside the device's bins, else an
# error naming the device and the kit's limit.
proc dipsit::kit::refuse_l {device l {kit ""}} {
    set b [bins $device $kit]
    set short [regsub {^sky130_fd_pr__} [string tolower $device] {}]
    if {[catch {dipsit::sizes::grid $l "$short L"} count]} {
        refused $count
    }
    if {$count < [dict get $b lmin]} {
        refused "$short: L $l um is below the kit's least L [dict get $b lmin_um] um"
    }
    if {$count > [dict get $b lmax]} {
        refused "$short: L $l um is above the kit's largest L [dict get $b lmax_um] um"
    }
    return
}

# refuse DEVICE L W NF ?KIT?: as refuse_l, and W over NF fingers against the bins'
# width of one finger, compared as W >= wmin * NF.
proc dipsit::kit::refuse {device l w nf {kit ""}} {
    refuse_l $device $l $kit
    set b [bins $device $kit]
    set short [regsub {^sky130_fd_pr__} [string tolower $device] {}]
    if {![string is integer -strict $nf] || $nf < 1} {
        refused "$short: nf '$nf' is not a positive integer"
    }
    if {[catch {dipsit::sizes::grid $w "$short W"} count]} {
        refused $count
    }
    set size "W $w um"
    set finger ""
    if {$nf > 1} {
        set size "W $w um over nf $nf"
        set finger " a finger"
    }
    if {$count < [dict get $b wmin] * $nf} {
        refused "$short: $size is below the kit's least W [dict get $b wmin_um] um$finger"
    }
    if {$count > [dict get $b wmax] * $nf} {
        refused "$short: $size is above the kit's largest W [dict get $b wmax_um] um$finger"
    }
    return
}

# check_netlist FILE ?KIT?: a list of findings, one for each FET instance of the kit
# whose size the kit refuses or whose line cannot be read.
proc dipsit::kit::check_netlist {file {kit ""}} {
    # a missing kit fails even when the netlist holds no FET
    root $kit
    set lines [dipsit::sizes::logical_lines $file]

    set findings {}
    foreach pair $lines {
        lassign $pair n t
        set where "$file line $n"
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string tolower $t] =]]
        set head [lindex $words 0]
        if {[string index $head 0] ni {x m} || [lsearch -glob $words sky130_fd_pr__*fet*] < 0} {
            continue
        }
        if {[string index $head 0] eq "m"} {
            lappend findings "$where: $head: an M line, the kit's FETs are subcircuits"
            continue
        }

        # nodes and subckt, then parameters
        set plain {}
        set params {}
        set garbled ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                if {[dict size $params]} {
                    set garbled "'$word' after the parameters"
                    break
                }
                lappend plain $word
                continue
            }
            if {![regexp {^([^=]+)=([^=]+)$} $word -> key value] || [dict exists $params $key]} {
                set garbled "garbled or repeated parameter '$word'"
                break
            }
            dict set params $key $value
        }
        set subckt [lindex $plain end]
        if {$garbled eq "" && ![string match sky130_fd_pr__*fet* $subckt]} {
            set garbled "the FET is not the subckt '$subckt'"
        }
        if {$garbled eq "" && [llength $plain] != 5} {
            set garbled "[expr {[llength $plain] - 1}] nodes, a FET has 4"
        }
        foreach key {w l nf} {
            if {$garbled eq "" && ![dict exists $params $key]} {
                set garbled "no $key="
            }
        }
        if {$garbled ne ""} {
            lappend findings "$where: $head: cannot be read, $garbled"
            continue
        }

        # the kit's refusal
        try {
            refuse $subckt [dict get $params l] [dict get $params w] [dict get $params nf] $kit
        } trap {DIPSIT KIT REFUSED} msg {
            lappend findings "$where: $head: $msg"
        } trap {DIPSIT KIT DEVICE} msg {
            lappend findings "$where: $head: $msg"
        }
    }
    return $findings
}

# card_values DEVICE W L KEYS ?KIT?: the values of KEYS on the model card of the bin
# that holds one finger of W by L (um), as numbers
proc dipsit::kit::card_values {device w l keys {kit ""}} {
    variable models
    if {$kit eq ""} {
        variable default_kit
        set kit $default_kit
    }
    set b [bins $device $kit]
    set file [file join [root $kit] $models]
    set entry [parse $file]
    set model [dict get $b model]
    set short [regsub {^sky130_fd_pr__} [string tolower $device] {}]
    foreach {name value} [list W $w L $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "kit $kit: $short $name '$value' is not a size in um"
        }
    }
    # the bins' edges in 5 nm counts, the size rounded onto that grid
    set lc [expr {round($l * 200)}]
    set wc [expr {round($w * 200)}]
    foreach {card limits values} [model_cards $file $entry $model] {
        lassign $limits lmin lmax wmin wmax
        if {$lc < $lmin || $lc >= $lmax || $wc < $wmin || $wc >= $wmax} {
            continue
        }
        set result [dict create]
        foreach key $keys {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "kit $kit: $file: .model $card has no number $key"
            }
            dict set result $key [expr {double([dict get $values $key])}]
        }
        return $result
    }
    error "kit $kit: no bin of $short holds W $w um by L $l um"
}

# model_cards FILE ENTRY MODEL: each bin's card of MODEL in a parsed models file, with its
# L and W limits in 5 nm counts and its values by lower-case name, kept while the file
# is unchanged
proc dipsit::kit::model_cards {file entry model} {
    variable cards_read
    set key [list $file [dict get $entry stamp] $model]
    if {[dict exists $cards_read $key]} {
        return [dict get $cards_read $key]
    }
    set list {}
    foreach card [dict keys [dict get $entry cards]] {
        if {![string match $model.* $card]} {
            continue
        }
        set values [dict create]
        foreach pair [dict get $entry texts $card] {
            foreach {-> name value} [regexp -all -nocase -inline {(?:^|[\s+])([a-z0-9_]+)\s*=\s*(\S+)} [lindex $pair 1]] {
                dict set values [string tolower $name] $value
            }
        }
        set limits {}
        foreach name {lmin lmax wmin wmax} sign {1 -1 1 -1} {
            lappend limits [steps [metres [dict get $values $name] "$card $name"] $sign]
        }
        lappend list $card $limits $values
    }
    dict set cards_read $key $list
    return $list
}

# text FILE: a kit file's text, or an error that names the missing file
proc dipsit::kit::text {file} {
    if {![file readable $file]} {
        error "kit: $file is missing"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    return $text
}

# mim_values CAP ?KIT?: the densities camimc in F/um2 and cpmimc in F/um of
# sky130_fd_pr__cap_mim_m3_1 at the kit's capacitor setting CAP (nominal, high or low),
# and its edge bias in um, as the kit's files give them
proc dipsit::kit::mim_values {cap {kit ""}} {
    set names {nominal typical high high low low}
    if {![dict exists $names $cap]} {
        error "kit: cap '$cap' is none of nominal, high and low"
    }
    set rescap [file join [root $kit] libs.tech combined rescap res_[dict get $names $cap]__cap_[dict get $names $cap]]
    set resistors [file join [root $kit] libs.tech combined continuous models_resistors.spice]
    set values [dict create]
    foreach {file keys} [list $rescap.spice {tol_m3} ${rescap}__lin.spice {camimc cpmimc} $resistors {m3_dw}] {
        set text [text $file]
        foreach key $keys {
            if {![regexp -line "^\\+\\s*$key\\s*=\\s*(\[-+0-9.eE\]+)(u?)" $text -> value micro]} {
                error "kit: $file gives no $key"
            }
            # lengths in um, densities in F/um2 and F/um as the files give them
            if {$key in {tol_m3 m3_dw} && $micro ne "u"} {
                set value [expr {$value * 1e6}]
            }
            dict set values $key $value
        }
    }
    dict create camimc [dict get $values camimc] cpmimc [dict get $values cpmimc] \
        bias [expr {[dict get $values m3_dw] + [dict get $values tol_m3]}]
}

# mim W L CAP ?KIT?: the capacitance in F of one sky130_fd_pr__cap_mim_m3_1 of W by L um
# at the kit's capacitor setting CAP, by the kit's own equation of area and perimeter
proc dipsit::kit::mim {w l cap {kit ""}} {
    set values [mim_values $cap $kit]
    foreach {name value} [list W $w L $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "kit: MIM $name '$value' is not a size in um"
        }
    }
    set wc [expr {$w + [dict get $values bias]}]
    set lc [expr {$l + [dict get $values bias]}]
    expr {[dict get $values camimc] * $wc * $lc + [dict get $values cpmimc] * 2 * ($wc + $lc)}
}

# mim_side C CAP ?KIT?: the side in um, on the kit's 5 nm grid, of the square
# sky130_fd_pr__cap_mim_m3_1 whose capacitance at the setting CAP comes nearest to C in F.
# The side must lie within the kit generator's 2 to 30 um.
proc dipsit::kit::mim_side {c cap {kit ""}} {
    variable mim_range
    if {![string is double -strict $c] || !($c > 0) || $c == Inf} {
        error "kit: MIM capacitance '$c' is not a capacitance in F"
    }
    set values [mim_values $cap $kit]
    dict with values {}

    # camimc x^2 + 4 cpmimc x = C with x the side plus the bias
    set x [expr {(-4 * $cpmimc + sqrt(16 * $cpmimc * $cpmimc + 4 * $camimc * $c)) / (2 * $camimc)}]
    set steps [expr {($x - $bias) / 0.005}]
    set best ""
    foreach count [list [expr {int(floor($steps))}] [expr {int(ceil($steps))}]] {
        if {$count <= 0} {
            continue
        }
        set side [format %.3f [expr {$count * 0.005}]]
        set miss [expr {abs([mim $side $side $cap $kit] - $c)}]
        if {$best eq "" || $miss < $best_miss} {
            set best $side
            set best_miss $miss
        }
    }
    lassign $mim_range low high
    if {$best eq "" || $best < $low || $best > $high} {
        error [format "kit: a MIM of %.4g F needs a side of %.3f um, outside the kit's %g to %g um" $c \
                   [expr {$x - $bias}] $low $high]
    }
    return [string trimright [string trimright $best 0] .]
}

# poly_cap CAP ?KIT?: the capacitance in F/um2 of a poly resistor's body to the substrate
# at the kit's capacitor setting CAP, as the kit's resistor model lumps it at its ends
proc dipsit::kit::poly_cap {cap {kit ""}} {
    set names {nominal nom high high low low}
    if {![dict exists $names $cap]} {
        error "kit: cap '$cap' is none of nominal, high and low"
    }
    set folder [file join [root $kit] libs.tech combined continuous]
    set found [dict create]
    foreach {file pattern} [list models_capacitors.spice {crpf_precision\s*=\s*([-+0-9.eE]+)} \
                                parameters_cap_[dict get $names $cap].spice \
                                {sw_fox_poly_cap\s*=\s*\{1\.0\+corner_factor\*([-+0-9.eE]+)\}}] {
        set path [file join $folder $file]
        if {![regexp $pattern [text $path] -> value]} {
            error "kit: $path gives no [lindex [split $pattern \\] 0]"
        }
        dict set found $file $value
    }

    # crpf_precision is in pF/um2, and the benches run at corner_factor 1
    expr {[lindex [dict values $found] 0] * 1e-12 * (1 + [lindex [dict values $found] 1])}
}
