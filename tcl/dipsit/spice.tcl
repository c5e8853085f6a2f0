# The tool's own ngspice runs of the cells at a corner point

namespace eval dipsit::spice {
    namespace export models header batch figures
    # runs side by side, one thread each
    variable width 5
}

# models PROCESS RES CAP ?KIT?: the parameter and include lines of a process corner with
# its resistor and capacitor settings, as signoff loads them. The kit's library sections
# load nominal resistors and capacitors, so the parameter files of res and cap are
# included one by one.
proc dipsit::spice::models {process res cap {kit ""}} {
    set levels {nominal nom high high low low}
    set names {nominal typical high high low low}
    foreach {key value} [list res $res cap $cap] {
        if {![dict exists $levels $value]} {
            error "spice: $key '$value' is none of nominal, high and low"
        }
    }
    set combined [file join [dipsit::kit::root $kit] libs.tech combined]
    set rescap [dict get $names $res]__cap_[dict get $names $cap]
    set lines {}
    foreach p {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $p"
    }
    foreach f [list continuous/parameters_fet_$process.spice \
                   continuous/parameters_res_[dict get $levels $res].spice \
                   continuous/parameters_cap_[dict get $levels $cap].spice \
                   continuous/models_global.spice continuous/models_fet.spice \
                   continuous/models_resistors.spice continuous/models_capacitors.spice \
                   corners/$process.spice corners/$process/specialized_cells.spice \
                   rescap/res_$rescap.spice rescap/res_${rescap}__lin.spice] {
        set path [file join $combined $f]
        if {![file readable $path]} {
            error "spice: kit file $path is missing for process $process"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# header POINT ?KIT?: the model lines of a corner point {process vdd temp res cap}, its
# temperature and its supply
proc dipsit::spice::header {point {kit ""}} {
    foreach key {process vdd temp res cap} {
        if {![dict exists $point $key]} {
            error "spice: the corner point has no $key: $point"
        }
    }
    dict with point {
        return [list "* run at $process, $vdd V, $temp C, res $res, cap $cap" \
                    {*}[models $process $res $cap $kit] ".temp $temp" ".param vdd=$vdd"]
    }
}

# figures LOG: the "name = number" lines that ngspice printed, as a dict
proc dipsit::spice::figures {log} {
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
            && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# batch RUNS: RUNS is a list of folders and deck texts in pairs. Each deck runs in its
# own folder, WIDTH at a time, and the figures of each come back in order. A run that
# fails, or whose log holds an error, fails the batch.
proc dipsit::spice::batch {runs} {
    variable width
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folders {}
    foreach {folder text} $runs {
        file delete -force $folder
        file mkdir $folder
        dipsit::tables::write_file [file join $folder .spiceinit] $dipsit::tables::spiceinit
        dipsit::tables::write_file [file join $folder run.sp] $text
        lappend folders $folder
    }

    set results {}
    for {set first 0} {$first < [llength $folders]} {incr first $width} {
        set pipes {}
        foreach folder [lrange $folders $first [expr {$first + $width - 1}]] {
            # ngspice reads .spiceinit from the folder it starts in
            set here [pwd]
            cd $folder
            try {
                lappend pipes $folder [open "|ngspice -b run.sp 2>@1" r]
            } finally {
                cd $here
            }
        }
        set failed {}
        foreach {folder pipe} $pipes {
            set log [file join $folder run.log]
            set fh [open $log w]
            puts -nonewline $fh [read $pipe]
            close $fh
            if {[catch {close $pipe} message]} {
                lappend failed "ngspice failed in $folder: $message"
            }
        }
        if {[llength $failed]} {
            error [join $failed \n]
        }
        foreach {folder pipe} $pipes {
            dipsit::tables::check_log $folder [file join $folder run.log]
            lappend results [figures [file join $folder run.log]]
        }
    }
    return $results
}
