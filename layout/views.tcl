# Build the OTA cell and write its GDS

if {[catch {
    drc off
    snap internal
    units microns
    set here [file dirname [file normalize [info script]]]
    set root [file dirname $here]
    foreach f {route devices dummies guard centroid divider dipsit_ota} {
        source [file join $here $f.tcl]
    }
    source [file join $root design ota.sizes.tcl]
    ota::build $sizes [file join $root cells dipsit_ota.spice]
    file mkdir [file join $root build layout]
    gds write [file join $root build layout dipsit_ota.gds]
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set bw [expr {$bx1 - $bx0}]
    set bh [expr {$by1 - $by0}]
    puts [format "views: dipsit_ota bbox = %.3f um x %.3f um = %.1f um2" $bw $bh [expr {$bw * $bh}]]
} err]} {
    puts stderr "views: FAILED: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
