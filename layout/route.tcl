# Pins, via stacks, trunk router and port labels

namespace eval lay {
    variable pins {}   ;# {net x0 y0 x1 y1 fixed} met2 straps, um, top cell
    variable obs3 {}   ;# {net x0 y0 x1 y1} met3 already drawn
    variable obs4 {}   ;# {net x0 y0 x1 y1} met4 already drawn
    variable trunks    ;# net -> {y x0 x1}
    array set trunks {}
    variable hints     ;# net -> preferred trunk height, um
    array set hints {}
    variable w3 0.42
    variable w4 0.40
    variable sp 0.34
}

# A coordinate in um, on the 0.005 um grid, for the box command.
proc lay::um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

# Paint one rectangle (um).
proc lay::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {set t $x0; set x0 $x1; set x1 $t}
    if {$y1 < $y0} {set t $y0; set y0 $y1; set y1 $t}
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Vias centred on (cx, cy), um; enclosures as the kit's sky130::viaN_draw.
proc lay::via1 {cx cy} {
    rect via1 [expr {$cx-0.13}] [expr {$cy-0.13}] [expr {$cx+0.13}] [expr {$cy+0.13}]
    rect m2   [expr {$cx-0.13}] [expr {$cy-0.18}] [expr {$cx+0.13}] [expr {$cy+0.18}]
    rect m1   [expr {$cx-0.18}] [expr {$cy-0.13}] [expr {$cx+0.18}] [expr {$cy+0.13}]
}
proc lay::via2 {cx cy} {
    rect via2 [expr {$cx-0.14}] [expr {$cy-0.14}] [expr {$cx+0.14}] [expr {$cy+0.14}]
    rect m2   [expr {$cx-0.14}] [expr {$cy-0.19}] [expr {$cx+0.14}] [expr {$cy+0.19}]
    rect m3   [expr {$cx-0.19}] [expr {$cy-0.165}] [expr {$cx+0.19}] [expr {$cy+0.165}]
}
proc lay::via3 {cx cy} {
    rect via3 [expr {$cx-0.16}] [expr {$cy-0.16}] [expr {$cx+0.16}] [expr {$cy+0.16}]
    rect m4   [expr {$cx-0.165}] [expr {$cy-0.165}] [expr {$cx+0.165}] [expr {$cy+0.165}]
    rect m3   [expr {$cx-0.21}] [expr {$cy-0.16}] [expr {$cx+0.21}] [expr {$cy+0.16}]
}

# Register a pin (met2 strap, um, top cell) of a net.
#   fixed 1: the strap is too narrow to choose the vertical's x (routed first).
#   prefs: x positions (um) where the vertical is best put (its own stripes or gates).
proc lay::pin {net x0 y0 x1 y1 {prefs {}}} {
    variable pins
    set fixed [expr {($x1 - $x0) < 1.0}]
    if {$prefs eq {}} {set prefs [list [expr {($x0 + $x1) / 2.0}]]}
    lappend pins [list $net $x0 $y0 $x1 $y1 $fixed $prefs]
}

# Register metal drawn outside the router (divider, MIMs) as obstacles.
proc lay::obstacle {layer net x0 y0 x1 y1} {
    variable obs3
    variable obs4
    if {$layer eq "m3"} {lappend obs3 [list $net $x0 $y0 $x1 $y1]}
    if {$layer eq "m4"} {lappend obs4 [list $net $x0 $y0 $x1 $y1]}
}

# A rectangle is free when it keeps the spacing from every rect already planned.
#   DRC is geometric: a rect of the same net must keep the spacing too, unless the two
#   merge: x ranges within 0.30 um of each other (their via3s at the trunk then overlap
#   into one) and y ranges that overlap.
proc lay::free {obsvar net x0 y0 x1 y1} {
    variable sp
    upvar $obsvar obs
    foreach o $obs {
        lassign $o n a0 b0 a1 b1
        if {$n eq $net && abs($a0 - $x0) <= 0.3 && abs($a1 - $x1) <= 0.3
                && $y0 < $b1 && $b0 < $y1} continue
        if {$x0 - $sp < $a1 && $a0 < $x1 + $sp && $y0 - $sp < $b1 && $b0 < $y1 + $sp} {
            return 0
        }
    }
    return 1
}

# A vertical's y range from its pin centre yc to its trunk yt: 0.2 um past each via,
# and at least 0.6 um long (met3 minimum area 0.24 um2 at 0.42 um width).
proc lay::vspan {yc yt} {
    set ya [expr {min($yc, $yt) - 0.2}]
    set yb [expr {max($yc, $yt) + 0.2}]
    if {$yb - $ya < 0.6} {
        set m [expr {($ya + $yb) / 2.0}]
        set ya [expr {$m - 0.3}]
        set yb [expr {$m + 0.3}]
    }
    return [list $ya $yb]
}

# Try one trunk height for a net: choose each vertical's x; return the plan
# {x ...} or {} when a vertical or the trunk does not fit.
proc lay::try_trunk {net plist yt} {
    variable obs3
    variable obs4
    variable w3
    variable w4
    set h3 [expr {$w3 / 2.0}]
    set tmp3 $obs3
    set xs {}
    foreach p $plist {
        lassign $p n x0 y0 x1 y1 fixed
        set yc [expr {($y0 + $y1) / 2.0}]
        lassign [vspan $yc $yt] ya yb
        set lo [expr {$x0 + 0.2}]
        set hi [expr {$x1 - 0.2}]
        set prefs [lindex $p 6]
        # candidates on a 0.05 um grid, nearest a preferred x first
        set cl {}
        set n [expr {int(($hi - $lo) / 0.05 + 1e-6)}]
        for {set k 0} {$k <= $n} {incr k} {
            set x [expr {round(($lo + $k * 0.05) * 200.0) / 200.0}]
            set d 1e9
            foreach q $prefs {set d [expr {min($d, abs($x - $q))}]}
            lappend cl [list $x $d]
        }
        set found ""
        foreach c [lsort -real -index 1 $cl] {
            set x [lindex $c 0]
            if {[free tmp3 $net [expr {$x-$h3}] $ya [expr {$x+$h3}] $yb]} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            return {}
        }
        lappend xs $found
        lappend tmp3 [list $net [expr {$found-$h3}] $ya [expr {$found+$h3}] $yb]
    }
    set xa [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 1.0) - 0.25}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    set h4 [expr {$w4 / 2.0}]
    if {![free obs4 $net $xa [expr {$yt-$h4}] $xb [expr {$yt+$h4}]]} {
        return {}
    }
    return $xs
}

# Prefer a trunk height for a net (um), instead of its pins' median.
proc lay::hint {net y} {
    variable hints
    set hints($net) $y
}

# Route every net: trunk heights tried nearest the pins' median first.
#   The plan is made without drawing. When nets fail, they go to the front of the order
#   and the plan starts again from the obstacles drawn outside the router; at most
#   `tries` plans are made (a count, not a time). Only a complete plan is drawn.
proc lay::route {ylo yhi {order {}} {tries 40}} {
    variable obs3
    variable obs4
    set o3 $obs3
    set o4 $obs4
    for {set t 1} {$t <= $tries} {incr t} {
        set obs3 $o3
        set obs4 $o4
        lassign [plan $ylo $yhi $order] failed rects
        if {$failed eq {}} {
            puts "lay::route: plan $t of at most $tries routes every net"
            foreach r $rects {{*}$r}
            return $t
        }
        puts "lay::route: plan $t: no trunk for $failed"
        set new $failed
        foreach n $order {if {[lsearch -exact $new $n] < 0} {lappend new $n}}
        if {$new eq $order} break
        set order $new
    }
    error "lay::route: no trunk found for nets: $failed"
}

# One plan: returns {failed-nets drawing-commands}.
proc lay::plan {ylo yhi order} {
    variable pins
    variable obs3
    variable obs4
    variable trunks
    variable w3
    variable w4
    array unset trunks
    set rects {}
    set nets {}
    foreach p $pins {
        set n [lindex $p 0]
        if {[lsearch -exact $nets $n] < 0} {lappend nets $n}
    }
    # nets named in order first, then by decreasing pin count
    set cnt {}
    foreach n $nets {
        set c 0
        foreach p $pins {if {[lindex $p 0] eq $n} {incr c}}
        lappend cnt [list $n $c]
    }
    set rest {}
    foreach nc [lsort -integer -decreasing -index 1 $cnt] {
        if {[lsearch -exact $order [lindex $nc 0]] < 0} {lappend rest [lindex $nc 0]}
    }
    set failed {}
    foreach net [concat $order $rest] {
        set plist {}
        set ys {}
        foreach p $pins {
            if {[lindex $p 0] ne $net} continue
            lappend plist $p
            lappend ys [expr {([lindex $p 2] + [lindex $p 4]) / 2.0}]
        }
        if {$plist eq {}} continue
        # narrow pins choose first
        set plist [lsort -integer -decreasing -index 5 $plist]
        set ys [lsort -real $ys]
        set nys [llength $ys]
        set ymed [expr {([lindex $ys [expr {($nys - 1) / 2}]] + [lindex $ys [expr {$nys / 2}]]) / 2.0}]
        variable hints
        if {[info exists hints($net)]} {set ymed $hints($net)}
        set cands {}
        for {set y $ylo} {$y <= $yhi} {set y [expr {$y + 0.1}]} {
            lappend cands [list [expr {round($y * 200.0) / 200.0}] [expr {abs($y - $ymed)}]]
        }
        set done 0
        foreach c [lsort -real -index 1 $cands] {
            set yt [lindex $c 0]
            set xs [try_trunk $net $plist $yt]
            if {$xs eq {}} continue
            set h3 [expr {$w3 / 2.0}]
            set h4 [expr {$w4 / 2.0}]
            foreach p $plist x $xs {
                lassign $p n x0 y0 x1 y1
                set yc [expr {($y0 + $y1) / 2.0}]
                lassign [vspan $yc $yt] ya yb
                lappend rects [list lay::rect m3 [expr {$x-$h3}] $ya [expr {$x+$h3}] $yb]
                lappend rects [list lay::via2 $x $yc]
                lappend rects [list lay::via3 $x $yt]
                lappend obs3 [list $net [expr {$x-$h3}] $ya [expr {$x+$h3}] $yb]
            }
            set xa [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 1.0) - 0.25}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            lappend rects [list lay::rect m4 $xa [expr {$yt-$h4}] $xb [expr {$yt+$h4}]]
            lappend obs4 [list $net $xa [expr {$yt-$h4}] $xb [expr {$yt+$h4}]]
            set trunks($net) [list $yt $xa $xb]
            set done 1
            break
        }
        if {!$done} {lappend failed $net}
    }
    return [list $failed $rects]
}

# Label a net as a port on its met4 trunk (in port order, index from 1).
proc lay::port {net idx} {
    variable trunks
    if {![info exists trunks($net)]} {error "lay::port: net $net has no trunk"}
    lassign $trunks($net) yt xa xb
    set xc [expr {($xa + $xb) / 2.0}]
    box values [um [expr {$xc-0.1}]] [um [expr {$yt-0.1}]] [um [expr {$xc+0.1}]] [um [expr {$yt+0.1}]]
    label $net c metal4
    ::magic::port make $idx
}
