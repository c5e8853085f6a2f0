# layout/dummies.tcl: draws the dummy devices at both ends of the matched rows of cell
# dipsit_ota (input pair, folding sources, sinks). A dummy copies the finger width and
# length of its row's devices, which come from design/ota.sizes.tcl.
#
# One dummy (proc dum::mos):
#   1. dev::mos draws one finger (nf = 1) with the row's finger width and length.
#   2. One met2 plate joins its source, drain and gate pins: all terminals on one net.
#   3. Its one pin T goes to vss (NMOS) or vdd (PMOS), the bulk's net, so that LVS drops
#      it as a shorted dummy.

namespace eval dum {}

proc dum::mos {cell model wf l} {
    dev::mos $cell $model $wf $l 1
    set pins [dict get $dev::cells($cell) pins]
    lassign [dict get $pins S] sx0 sy0 sx1 sy1
    lassign [dict get $pins D] dx0 dy0 dx1 dy1
    lassign [dict get $pins G] gx0 gy0 gx1 gy1
    pushstack $cell
    set y0 [expr {min($sy0, $dy0)}]
    lay::rect m2 $sx0 $y0 $dx1 $gy1
    popstack
    dict set dev::cells($cell) pins [dict create T [list $sx0 $y0 $dx1 $gy1]]
    return $cell
}
