# SNDR of a bit record by the specification's method for row 4
package require math::fourier

namespace eval dipsit::spectrum {
    namespace export window sndr bins

    # record length and the band's last bin, fs/(2 OSR) over fs/N
    variable points 4096
    variable edge 8

    # bins 0 and 1 count as DC
    variable first 2
}

# periodic Hann window, w(n) = (1 - cos(2 pi n / N)) / 2, kept by its length
proc dipsit::spectrum::window {n} {
    variable windows
    if {[info exists windows($n)]} {
        return $windows($n)
    }
    set pi [expr {acos(-1)}]
    set w {}
    for {set i 0} {$i < $n} {incr i} {
        lappend w [expr {0.5 * (1 - cos(2 * $pi * $i / $n))}]
    }
    set windows($n) $w
}

proc dipsit::spectrum::checked {record} {
    variable points
    if {[llength $record] != $points} {
        error "spectrum: the record holds [llength $record] points, not $points"
    }
    set i 0
    foreach x $record {
        # string is double accepts NaN and Inf, which the record may not hold
        if {![string is double -strict $x] || [catch {expr {$x * 0.0 == 0.0}} finite] || !$finite} {
            error "spectrum: point $i of the record is '$x', not a finite number"
        }
        incr i
    }
}

# power of bins 0 to the band edge of the windowed record
proc dipsit::spectrum::bins {record} {
    variable edge
    checked $record
    set windowed [lmap x $record w [window [llength $record]] {expr {$x * $w}}]
    set powers {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 $edge] {
        lassign $bin re im
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

# signal bins k-1 to k+1; noise and distortion the other bins from 2 to the edge,
# scaled to all of them
proc dipsit::spectrum::sndr {record k} {
    variable edge
    variable first
    if {![string is integer -strict $k]} {
        error "spectrum: input bin '$k' is not a whole bin, so the record cannot be coherent"
    }
    if {$k - 1 < $first || $k + 1 > $edge} {
        error "spectrum: input bin $k puts the signal bins [expr {$k - 1}] to [expr {$k + 1}] outside $first to $edge"
    }
    set powers [bins $record]

    # a coherent sine at bin k holds the band's largest bin
    set peak $first
    for {set i $first} {$i <= $edge} {incr i} {
        if {[lindex $powers $i] > [lindex $powers $peak]} {
            set peak $i
        }
    }
    if {$peak != $k} {
        error "spectrum: the band's largest bin is $peak, not the input bin $k; the record is not coherent with it"
    }

    set signal 0.0
    set noise 0.0
    set used 0
    for {set i $first} {$i <= $edge} {incr i} {
        if {abs($i - $k) <= 1} {
            set signal [expr {$signal + [lindex $powers $i]}]
        } else {
            set noise [expr {$noise + [lindex $powers $i]}]
            incr used
        }
    }
    set all [expr {$edge - $first + 1}]
    set noise [expr {$noise * $all / double($used)}]
    if {$noise <= 0} {
        error "spectrum: the noise bins hold no power, so SNDR is not defined"
    }
    return [dict create sndr_db [expr {10 * log10($signal / $noise)}] signal $signal noise $noise \
        noise_bins $used]
}
