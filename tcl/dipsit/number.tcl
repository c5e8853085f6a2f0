# Numbers given to the tool's steps

namespace eval dipsit {}

# number WHO NAME VALUE ?LOW? ?HIGH?: VALUE if it is a number from LOW to HIGH, else an
# error that starts with WHO. NaN passes string is double but fails as an operand.
proc dipsit::number {who name value {low -Inf} {high Inf}} {
    if {![string is double -strict $value] || [catch {expr {$value + 0.0}}]} {
        error "$who: $name '$value' is not a number"
    }
    if {$value < $low || $value > $high} {
        error "$who: $name $value lies outside $low to $high"
    }
    return $value
}
