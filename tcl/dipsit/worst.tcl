# Worst and best corner point of a figure, by the sense of its limit

namespace eval dipsit::worst {
    namespace export pick
}

# how bad VALUE is under SENSE: greater is worse
proc dipsit::worst::badness {sense value} {
    switch -- [lindex $sense 0] {
        min {
            return [expr {-$value}]
        }
        max {
            return $value
        }
        window {
            lassign $sense - low high
            return [expr {abs($value - ($low + $high) / 2.0)}]
        }
    }
}

proc dipsit::worst::check_sense {sense} {
    if {$sense in {min max}} {
        return
    }
    if {[lindex $sense 0] eq "window" && [llength $sense] == 3} {
        lassign $sense - low high
        foreach x [list $low $high] {
            if {![string is double -strict $x] || [catch {expr {$x + 0.0}}]} {
                error "worst: window limit '$x' is not a number"
            }
        }
        if {$low > $high} {
            error "worst: window $low to $high is empty"
        }
        return
    }
    error "worst: unknown sense '$sense' (min, max or window LOW HIGH)"
}

# pick SENSE POINTS: POINTS is a list of point names and values in pairs. The worst is
# the least value under a min limit, the greatest under a max limit and the farthest from
# the centre of a window; the best is the other end. Names carry no meaning here, so a
# corner called sf is judged by its value alone. Of equal values the first listed wins.
proc dipsit::worst::pick {sense points} {
    check_sense $sense
    if {![llength $points]} {
        error "worst: no points to pick from"
    }
    if {[llength $points] % 2} {
        error "worst: points come as name and value pairs: $points"
    }
    set worst ""
    set best ""
    foreach {name value} $points {
        if {![string is double -strict $value] || [catch {expr {$value + 0.0}}]} {
            error "worst: point $name has '$value', not a number"
        }
        set bad [badness $sense $value]
        if {$worst eq "" || $bad > [lindex $worst 2]} {
            set worst [list $name $value $bad]
        }
        if {$best eq "" || $bad < [lindex $best 2]} {
            set best [list $name $value $bad]
        }
    }
    return [dict create worst [lindex $worst 0] worst_value [lindex $worst 1] \
                best [lindex $best 0] best_value [lindex $best 1]]
}
