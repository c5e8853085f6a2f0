# Worst and best corner point by the sense of a limit, and the senses of the locked rows
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval worsttest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff dipsit.limits.toml]

    proc pick {sense points} {
        set p [dipsit::worst::pick $sense $points]
        list [dict get $p worst] [dict get $p best]
    }

    # ID/W at VGS 0.6 V, VDS 0.6 V, 27 C of a device at L, at each process corner
    proc drives {device l} {
        variable root
        set points {}
        foreach corner {tt ss ff sf fs} {
            set table [dipsit::tables::load [file join $root tables $corner.tcl]]
            lappend points $corner [dict get [dipsit::tables::at_vgs $table $device $l 0.6 0 27 0.6] idw]
        }
        return $points
    }

    proc reversed {points} {
        set out {}
        foreach {name value} $points {
            set out [linsert $out 0 $name $value]
        }
        return $out
    }
}

# Senses

test worst-1.1 {a min limit: the least value is worst, in both orders} -body {
    list [worsttest::pick min {a 55.2 b 60.1}] [worsttest::pick min {b 60.1 a 55.2}]
} -result {{a b} {a b}}

test worst-1.2 {a max limit: the greatest value is worst, in both orders} -body {
    list [worsttest::pick max {a 0.08 b 0.12}] [worsttest::pick max {b 0.12 a 0.08}]
} -result {{b a} {b a}}

test worst-1.3 {a window: the farthest from the centre is worst, the nearest best, in both orders} -body {
    list [worsttest::pick {window -30 30} {a 5 b -20 c 12}] [worsttest::pick {window -30 30} {c 12 b -20 a 5}]
} -result {{b a} {b a}}

test worst-1.4 {a window off zero is judged from its own centre, 5, not from 0} -body {
    list [worsttest::pick {window 0 10} {a 1 b 8}] [worsttest::pick {window 0 10} {b 8 a 1}]
} -result {{a b} {a b}}

test worst-1.5 {equal values: the first listed is both worst and best} -body {
    list [worsttest::pick max {a 3 b 3}] [worsttest::pick max {b 3 a 3}]
} -result {{a a} {b b}}

test worst-1.6 {the values come back with the names} -body {
    dipsit::worst::pick min {tt 63.4 ss 60.65}
} -result {worst ss worst_value 60.65 best tt best_value 63.4}

# By value, not by name (design review R15)

test worst-2.1 {the weakest pfet_01v8_lvt is at sf, which the kit makes slow in P, not at ss} -body {
    set points [worsttest::drives pfet_01v8_lvt 0.35]
    list [dict get [dipsit::worst::pick min $points] worst] \
        [dict get [dipsit::worst::pick min [worsttest::reversed $points]] worst]
} -result {sf sf}

test worst-2.2 {the weakest nfet_01v8_lvt is at fs, and the strongest at sf} -body {
    set points [worsttest::drives nfet_01v8_lvt 0.15]
    list [worsttest::pick min $points] [worsttest::pick min [worsttest::reversed $points]]
} -result {{fs sf} {fs sf}}

# Refusals

test worst-3.1 {an empty list fails} -body {
    dipsit::worst::pick max {}
} -returnCodes error -result {worst: no points to pick from}

test worst-3.2 {a value that is not a number fails with its point} -body {
    dipsit::worst::pick max {tt 0.1 ss nan}
} -returnCodes error -result {worst: point ss has 'nan', not a number}

test worst-3.3 {a word for a value fails} -body {
    dipsit::worst::pick min {tt 63.4 ss high}
} -returnCodes error -result {worst: point ss has 'high', not a number}

test worst-3.4 {an unknown sense fails} -body {
    dipsit::worst::pick least {tt 1 ss 2}
} -returnCodes error -result {worst: unknown sense 'least' (min, max or window LOW HIGH)}

test worst-3.5 {a window without its high end fails} -body {
    dipsit::worst::pick {window -30} {tt 1}
} -returnCodes error -result {worst: unknown sense 'window -30' (min, max or window LOW HIGH)}

test worst-3.6 {an empty window fails} -body {
    dipsit::worst::pick {window 30 -30} {tt 1}
} -returnCodes error -result {worst: window 30 to -30 is empty}

test worst-3.7 {a name without its value fails} -body {
    dipsit::worst::pick max {tt 1 ss}
} -returnCodes error -result {worst: points come as name and value pairs: tt 1 ss}

# Senses of the locked rows

test worst-4.1 {rows 1, 2 and 3 read as min, max and a window} -body {
    lmap row {ota_gain settling ota_cm} {dipsit::spec::sense $worsttest::limits $row}
} -result {min max {window -30 30}}

test worst-4.2 {row 2 runs at three temperatures} -body {
    dict get [dipsit::spec::row $worsttest::limits settling] temps
} -result {-40 27 125}

test worst-4.3 {a row that is not there fails} -body {
    dipsit::spec::sense $worsttest::limits no_such_row
} -returnCodes error -match glob -result {specification *dipsit.limits.toml: no row 'no_such_row'}

test worst-4.4 {a row without min or max fails} -body {
    dipsit::spec::sense [cases::path limits_window_no_limit.toml] vocm
} -returnCodes error -match glob -result {specification *: row vocm has neither min nor max}

test worst-4.5 {a limit that is no value fails with its line} -body {
    dipsit::spec::sense [cases::path limits_garbled_value.toml] gain
} -returnCodes error -match glob -result {specification *, line 11: 'fifty-five' is no string, number, boolean, inline table or array}

test worst-4.6 {a missing limits file fails} -body {
    dipsit::spec::sense [file join $worsttest::root tests cases no_limits.toml] settling
} -returnCodes error -match glob -result {specification *no_limits.toml: missing or unreadable}

cleanupTests
