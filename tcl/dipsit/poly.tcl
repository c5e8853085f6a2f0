# Polynomials in z^-1 whose coefficients are sums of products of symbols

namespace eval dipsit::poly {
    namespace export number symbol lift polynomial zpow collect add sub mul scale power \
        substitute equal numbers symbols degree coefficient print print_sum

    # zero threshold
    variable zero 1e-12
}

# Coefficients

# A coefficient is a sum, a dict from a monomial (its symbols sorted and joined by
# spaces, "" for a number) to that monomial's number. A polynomial is a list of
# coefficients, the entry at index k belonging to z^-k.

proc dipsit::poly::number {x} {
    if {![string is double -strict $x]} {
        error "poly: '$x' is not a number"
    }
    if {$x == 0} {
        return {}
    }
    return [dict create {} [expr {double($x)}]]
}

proc dipsit::poly::symbol {name} {
    if {![regexp {^[a-z][a-z0-9]*$} $name]} {
        error "poly: '$name' is not a symbol (a lower-case letter, then letters or digits)"
    }
    return [dict create $name 1.0]
}

# number, symbol or sum as a sum
proc dipsit::poly::lift {x} {
    if {[catch {llength $x} count]} {
        error "poly: '$x' is neither a number, a symbol nor a sum"
    }
    if {$count == 1} {
        if {[string is double -strict $x]} {
            return [number $x]
        }
        return [symbol $x]
    }
    if {$count % 2} {
        error "poly: '$x' is neither a number, a symbol nor a sum"
    }
    set sum {}
    foreach {monomial value} $x {
        if {![string is double -strict $value]} {
            error "poly: the term '$monomial' has no number but '$value'"
        }
        set term [number $value]
        foreach name $monomial {
            set term [sum_mul $term [symbol $name]]
        }
        set sum [sum_add $sum $term]
    }
    return $sum
}

proc dipsit::poly::sum_add {a b} {
    variable zero
    set sum $a
    dict for {monomial value} $b {
        if {[dict exists $sum $monomial]} {
            set value [expr {[dict get $sum $monomial] + $value}]
        }
        dict set sum $monomial $value
        if {abs($value) < $zero} {
            dict unset sum $monomial
        }
    }
    return $sum
}

proc dipsit::poly::sum_mul {a b} {
    set sum {}
    dict for {ma va} $a {
        dict for {mb vb} $b {
            set monomial [join [lsort [concat $ma $mb]] " "]
            set sum [sum_add $sum [dict create $monomial [expr {$va * $vb}]]]
        }
    }
    return $sum
}

# Polynomials

# Ck at z^-k
proc dipsit::poly::polynomial {coefficients} {
    return [lmap c $coefficients {lift $c}]
}

proc dipsit::poly::zpow {k {coefficient 1}} {
    if {![string is integer -strict $k] || $k < 0} {
        error "poly: power $k of z^-1 is not a whole number from 0"
    }
    return [concat [lrepeat $k {}] [list [lift $coefficient]]]
}

# polynomial of {power coefficient} pairs
proc dipsit::poly::collect {terms} {
    set p {}
    foreach term $terms {
        if {[llength $term] != 2} {
            error "poly: the term '$term' is not a pair of a power and a coefficient"
        }
        set p [add $p [zpow {*}$term]]
    }
    return $p
}

proc dipsit::poly::add {p args} {
    foreach q $args {
        set length [expr {max([llength $p], [llength $q])}]
        set sum {}
        for {set k 0} {$k < $length} {incr k} {
            lappend sum [sum_add [lindex $p $k] [lindex $q $k]]
        }
        set p $sum
    }
    return $p
}

proc dipsit::poly::scale {p coefficient} {
    set c [lift $coefficient]
    return [lmap a $p {sum_mul $a $c}]
}

proc dipsit::poly::sub {p q} {
    return [add $p [scale $q -1]]
}

proc dipsit::poly::mul {p args} {
    foreach q $args {
        if {![llength $p] || ![llength $q]} {
            return {}
        }
        set product [lrepeat [expr {[llength $p] + [llength $q] - 1}] {}]
        set i 0
        foreach a $p {
            set j 0
            foreach b $q {
                lset product [expr {$i + $j}] [sum_add [lindex $product [expr {$i + $j}]] [sum_mul $a $b]]
                incr j
            }
            incr i
        }
        set p $product
    }
    return $p
}

proc dipsit::poly::power {p n} {
    if {![string is integer -strict $n] || $n < 0} {
        error "poly: power $n is not a whole number"
    }
    set result [polynomial 1]
    for {set i 0} {$i < $n} {incr i} {
        set result [mul $result $p]
    }
    return $result
}

# symbols replaced by numbers, symbols or sums
proc dipsit::poly::substitute {p bindings} {
    if {[catch {dict size $bindings}]} {
        error "poly: bindings '$bindings' are not name and value pairs"
    }
    set values [dict map {name value} $bindings {
        symbol $name
        lift $value
    }]
    return [lmap a $p {
        set sum {}
        dict for {monomial number} $a {
            set term [dict create {} $number]
            foreach name $monomial {
                if {[dict exists $values $name]} {
                    set term [sum_mul $term [dict get $values $name]]
                } else {
                    set term [sum_mul $term [symbol $name]]
                }
            }
            set sum [sum_add $sum $term]
        }
        set sum
    }]
}

proc dipsit::poly::equal {p q} {
    foreach a [sub $p $q] {
        if {[dict size $a]} {
            return 0
        }
    }
    return 1
}

# coefficients as numbers
proc dipsit::poly::numbers {p} {
    set left [symbols $p]
    if {[llength $left]} {
        error "poly: symbols [join $left {, }] have no value"
    }
    return [lmap a $p {
        expr {[dict exists $a {}] ? [dict get $a {}] : 0.0}
    }]
}

proc dipsit::poly::symbols {p} {
    set names {}
    foreach a $p {
        foreach monomial [dict keys $a] {
            lappend names {*}$monomial
        }
    }
    return [lsort -unique $names]
}

proc dipsit::poly::degree {p} {
    return [expr {[llength $p] - 1}]
}

proc dipsit::poly::coefficient {p k} {
    return [lindex $p $k]
}

# Printing

proc dipsit::poly::format_number {x} {
    if {$x == round($x) && abs($x) < 1e15} {
        return [format %.0f $x]
    }
    return [format %.6g $x]
}

# repeats as powers
proc dipsit::poly::format_monomial {monomial} {
    set words {}
    set last ""
    set count 0
    foreach name [concat $monomial [list ""]] {
        if {$name eq $last} {
            incr count
            continue
        }
        if {$last ne ""} {
            lappend words [expr {$count > 1 ? "$last^$count" : $last}]
        }
        set last $name
        set count 1
    }
    return [join $words " "]
}

proc dipsit::poly::sorted_terms {sum} {
    return [lsort -command [list apply {{a b} {
        set order [expr {[llength [lindex $a 0]] - [llength [lindex $b 0]]}]
        if {$order} {
            return $order
        }
        return [string compare [lindex $a 0] [lindex $b 0]]
    }}] [lmap {monomial value} $sum {list $monomial $value}]]
}

proc dipsit::poly::format_term {monomial magnitude} {
    if {$monomial eq ""} {
        return [format_number $magnitude]
    }
    if {$magnitude == 1} {
        return [format_monomial $monomial]
    }
    return "[format_number $magnitude] [format_monomial $monomial]"
}

# numbers first, then by symbol count
proc dipsit::poly::print_sum {sum} {
    set sum [lift $sum]
    if {![dict size $sum]} {
        return 0
    }
    set text ""
    foreach term [sorted_terms $sum] {
        lassign $term monomial value
        set word [format_term $monomial [expr {abs($value)}]]
        if {$text eq ""} {
            set text [expr {$value < 0 ? "-$word" : $word}]
        } else {
            append text [expr {$value < 0 ? " - " : " + "}] $word
        }
    }
    return $text
}

# A zero at the highest power prints as "0 z^-k": it marks a root moved to z = 0.
proc dipsit::poly::print {p} {
    if {[equal $p {}]} {
        return 0
    }
    set parts {}
    set top [degree $p]
    for {set k 0} {$k <= $top} {incr k} {
        set a [lindex $p $k]
        set z [expr {$k == 0 ? "" : "z^-$k"}]
        if {![dict size $a]} {
            if {$k == $top && $k > 0} {
                lappend parts + "0 $z"
            }
            continue
        }
        set negative [expr {[lindex [sorted_terms $a] 0 1] < 0}]
        set magnitude [expr {$negative ? [sum_mul $a [number -1]] : $a}]
        if {[dict size $a] == 1} {
            lassign [lindex [sorted_terms $magnitude] 0] monomial value
            if {$z ne "" && $monomial eq "" && $value == 1} {
                set word $z
            } else {
                set word [string trim "[format_term $monomial $value] $z"]
            }
        } elseif {$k == 0} {
            set word [print_sum $magnitude]
            if {$negative} {
                set word "($word)"
            }
        } else {
            set word "([print_sum $magnitude]) $z"
        }
        lappend parts [expr {$negative ? "-" : "+"}] $word
    }
    if {![llength $parts]} {
        return 0
    }
    set text [expr {[lindex $parts 0] eq "-" ? "-[lindex $parts 1]" : [lindex $parts 1]}]
    foreach {sign word} [lrange $parts 2 end] {
        append text " $sign $word"
    }
    return $text
}
