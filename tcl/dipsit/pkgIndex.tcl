# Package dipsit, one file a concern
package ifneeded dipsit 0.1 [list apply {{dir} {
    foreach f {sizes.tcl kit.tcl spec.tcl tables.tcl poly.tcl ntf.tcl spectrum.tcl dsm.tcl} {
        source [file join $dir $f]
    }
    package provide dipsit 0.1
}} $dir]
