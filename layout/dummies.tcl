# Shorted dummies at the ends of the matched rows

namespace eval dum {}

# The caller puts pin T on the bulk's net, vss or vdd, so that LVS drops the device as a
# shorted dummy.
proc dum::mos {cell model wf l} {
    dev::mos $cell $model $wf $l 1
    set pins [dict get $dev::cells($cell) pins]
    lassign [dict get $pins S] sx0 sy0 sx1 sy1
    lassign [dict get $pins D] dx0 dy0 dx1 dy1
    lassign [dict get $pins G] gx0 gy0 gx1 gy1
    pushstack $cell
    # one met2 plate over S, D and G
    set y0 [expr {min($sy0, $dy0)}]
    lay::rect m2 $sx0 $y0 $dx1 $gy1
    popstack
    dict set dev::cells($cell) pins [dict create T [list $sx0 $y0 $dx1 $gy1]]
    return $cell
}
