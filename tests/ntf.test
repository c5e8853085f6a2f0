# The loop of the reference paper: derivation, roots, pole radii, own m
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval ntftest {
    variable pi [expr {acos(-1)}]

    proc near {a b tolerance} {
        expr {abs($a - $b) <= $tolerance}
    }

    # each root of A within TOLERANCE of its own root of B
    proc matched {a b tolerance} {
        foreach r $a {
            set best -1
            set i 0
            foreach s $b {
                if {hypot([lindex $r 0] - [lindex $s 0], [lindex $r 1] - [lindex $s 1]) <= $tolerance} {
                    set best $i
                    break
                }
                incr i
            }
            if {$best < 0} {
                return "no match for $r in {$b}"
            }
            set b [lreplace $b $best $best]
        }
        return ok
    }

}

# Derivation

test ntf-1.0 {B3 of eq. (3) equals the paper's eqs. (4) and (5)} -body {
    lmap n {2 3} {
        dipsit::poly::equal [dict get [dipsit::ntf::derive $n] b3] [dict get [dipsit::ntf::paper $n] b3]
    }
} -result {1 1}

test ntf-1.1 {order 2: the derived D, and an NTF numerator of (1 - z^-1)(1 - a3 z^-1)} -body {
    set loop [dipsit::ntf::derive 2]
    set factored [dipsit::poly::mul [dipsit::poly::polynomial {1 -1}] [dipsit::poly::polynomial {1 {a3 -1}}]]
    list [dipsit::poly::print [dict get $loop D]] \
        [dipsit::poly::equal [dict get $loop NTF] $factored] \
        [dipsit::poly::equal [dipsit::poly::substitute [dict get $loop NTF] {a3 1}] \
             [dipsit::poly::power [dipsit::poly::polynomial {1 -1}] 2]] \
        [dipsit::poly::print [dict get $loop STF]]
} -result {{1 - (1 + a3 + b m1) z^-1 + (a3 - b m2) z^-2} 1 1 {b1 z^-2}}

test ntf-1.2 {order 3: NTF numerator (1 - z^-1)(1 - 2 a3 z^-1 + a3 z^-2), (1 - z^-1)^3 at a3 = 1} -body {
    set loop [dipsit::ntf::derive 3]
    set factored [dipsit::poly::mul [dipsit::poly::polynomial {1 -1}] [dipsit::poly::polynomial {1 {a3 -2} a3}]]
    list [dipsit::poly::equal [dict get $loop NTF] $factored] \
        [dipsit::poly::equal [dipsit::poly::substitute [dict get $loop NTF] {a3 1}] \
             [dipsit::poly::power [dipsit::poly::polynomial {1 -1}] 3]]
} -result {1 1}

test ntf-1.3 {the terms that differ from the paper, each zero where a3, b and b1 are 1} -body {
    lmap n {2 3} {
        lmap d [dipsit::ntf::differences $n] {
            list [dict get $d part] [dict get $d power] [dict keys [dict get $d at_one]] [dict get $d vanishes]
        }
    }
} -result {{{D 1 {a3 b} 1} {D 2 {a3 b} 1} {NTF 1 a3 1} {NTF 2 a3 1} {STF 2 b1 1}} {{D 1 {a3 b} 1} {D 2 {a3 b} 1} {D 3 {a3 b} 1} {NTF 1 a3 1} {NTF 2 a3 1} {NTF 3 a3 1} {STF 3 b1 1}}}

test ntf-1.4 {the NTF numerator's difference from the paper is 1 - a3 at z^-1 (order 2)} -body {
    set d [lindex [dipsit::ntf::differences 2] 2]
    list [dict get $d part] [dipsit::poly::print_sum [dict get $d difference]]
} -result {NTF {1 - a3}}

test ntf-1.5 {the derivation refuses an order other than 2 and 3} -body {
    dipsit::ntf::derive 4
} -returnCodes error -result {order '4': the loop is derived for order 2 or 3}

# Roots

test ntf-2.0 {hand calculation: the paper's m reduce D to 1 - z^-1 + z^-2, poles at radius 1} -body {
    lmap {n m} {2 {-1 0} 3 {-2 2 -1}} {
        set s [dipsit::ntf::study $n $m]
        set radii [dict get $s radii]
        list [dict get $s D] [ntftest::near [lindex $radii 0] 1 1e-9] [ntftest::near [lindex $radii 1] 1 1e-9] \
            [lrange $radii 2 end] [dict get $s inside] [dipsit::ntf::check $s]
    }
} -result {{{1.0 -1.0 1.0} 1 1 {} 0 {{poles not inside the unit circle: largest radius 1.000000000}}} {{1.0 -1.0 1.0 0.0} 1 1 0.0 0 {{poles not inside the unit circle: largest radius 1.000000000}}}}

test ntf-2.1 {companion matrix and Durand-Kerner agree with each other and with known roots} -body {
    set cases {
        {1 -1.1 0.03 0.135}        {{0.5 0} {-0.3 0} {0.9 0}}
        {1 -1 1}                   {{0.5 0.8660254037844386} {0.5 -0.8660254037844386}}
        {1 -1.2 0.21 0.098}        {{0.7 0} {0.7 0} {-0.2 0}}
    }
    lmap {c known} $cases {
        set a [dipsit::ntf::companion $c]
        set b [dipsit::ntf::durand_kerner $c]
        list [ntftest::matched $a $known 1e-6] [ntftest::matched $b $known 1e-6] [ntftest::matched $a $b 1e-6] [llength [dipsit::ntf::roots $c]]
    }
} -result {{ok ok ok 3} {ok ok ok 2} {ok ok ok 3}}

test ntf-2.2 {simple roots agree far closer than the cross-check's margin} -body {
    set a [dipsit::ntf::companion {1 -1.1 0.03 0.135}]
    set b [dipsit::ntf::durand_kerner {1 -1.1 0.03 0.135}]
    ntftest::matched $a $b 1e-12
} -result ok

test ntf-2.3 {a root finder that does not converge within its count fails} -body {
    list [catch {dipsit::ntf::companion {1 -1.1 0.03 0.135} 1} a] $a \
        [catch {dipsit::ntf::durand_kerner {1 -1.1 0.03 0.135} 2} b] $b
} -result {1 {roots: the QR steps did not converge in 1 steps on '1 -1.1 0.03 0.135'} 1 {roots: Durand-Kerner did not converge in 2 steps on '1 -1.1 0.03 0.135'}}

test ntf-2.4 {garbled coefficients fail} -body {
    lmap c {{1 x} {0 1 1} {1} {}} {
        catch {dipsit::ntf::roots $c} msg
        set msg
    }
} -result {{roots: coefficient 'x' is not a number} {roots: '0 1 1' has no z^0 term or no higher term} {roots: '1' has no z^0 term or no higher term} {roots: '' has no z^0 term or no higher term}}

test ntf-2.5 {the largest radius, unequal values in both orders} -body {
    list [dipsit::ntf::largest {0.5 0.9}] [dipsit::ntf::largest {0.9 0.5}] [dipsit::ntf::largest {0.9 0.9}]
} -result {0.9 0.9 0.9}

test ntf-2.6 {poles come out largest radius first whatever the order of the factors} -body {
    lmap c {{1 -1.1 0.03 0.135} {1 -0.4 -0.45}} {
        format %.6f [lindex [dipsit::ntf::roots $c] 0 0]
    }
} -result {0.900000 0.900000}

# Verdict

test ntf-3.0 {a pole just inside the unit circle passes, one just outside fails} -body {
    lmap r {0.999999 1.000001} {
        set c [expr {$r * $r}]
        set s [dipsit::ntf::study 2 [list [expr {$c - 2}] [expr {1 - $c}]]]
        list [format %.6f [dict get $s radius]] [dict get $s inside] [llength [dipsit::ntf::check $s]]
    }
} -result {{0.999999 1 0} {1.000001 0 1}}

test ntf-3.1 {order 2: sum(m) other than -1 without an input ratio is refused} -body {
    dipsit::ntf::study 2 {-1.2 0.4}
} -returnCodes error -result {order 2: sum(m) = -0.8, not -1, and no input ratio is given; STF(1) would be -1/sum(m) = 1.25 (design review R1)}

test ntf-3.2 {with an input ratio, STF(1) = -b1/sum(m) (hand: 0.2/0.8)} -body {
    format %.12f [dict get [dipsit::ntf::study 2 {-1.2 0.4} -b1 0.2] stf1]
} -result 0.250000000000

test ntf-3.3 {order 3 without an input ratio takes b1 = D(1), so STF(1) = 1} -body {
    set s [dipsit::ntf::study 3 {-1.2 1.5 -0.5}]
    list [format %.12f [dict get $s b1]] [format %.12f [dict get $s stf1]]
} -result {0.200000000000 1.000000000000}

test ntf-3.4 {a B3 ratio a3 moves the second zero of order 2 to z = a3 (hand)} -body {
    lmap a3 {0.98 1.02} {
        format %.9f [lindex [dict get [dipsit::ntf::study 2 {-1.625 0.625} -a3 $a3] zeros] 1 0]
    }
} -result {0.980000000 1.020000000}

test ntf-3.5 {garbled m, b1 and a3 fail with a message} -body {
    set result {}
    catch {dipsit::ntf::study 2 "\{-1 0"} msg
    lappend result [string equal $msg "m '\{-1 0' is not a list of 2 numbers"]
    foreach {n m options} {2 {-1 x} {} 2 {-1} {} 3 {-1 0} {} 2 {-1 0} {-b1 -1} 2 {-1 0} {-a3 no} 2 {-1 0} {-c 1}} {
        catch {dipsit::ntf::study $n $m {*}$options} msg
        lappend result $msg
    }
    set result
} -result {1 {m '-1 x' is not a list of 2 numbers ('x')} {m '-1' is not a list of 2 numbers} {m '-1 0' is not a list of 3 numbers} {input ratio b1 '-1' is not a positive number} {B3 ratio a3 'no' is not a positive number} {study: options are -b1 and -a3, not '-c 1'}}

# Response

test ntf-4.0 {hand calculation: for small c the NTF peaks at z = -1 at 4/(1 + 2c)} -body {
    set s [dipsit::ntf::study 2 {-1.875 0.875}]
    list [format %.9f [dict get $s peak]] [format %.9f [expr {4 / 1.25}]] [format %.6f [dict get $s peak_w]]
} -result {3.200000000 3.200000000 3.141593}

test ntf-4.1 {second calculation: the peak at c = 0.375 against a dense grid of the closed form} -body {
    set c 0.375
    set best 0
    for {set i 0} {$i <= 200000} {incr i} {
        set w [expr {$i * $ntftest::pi / 200000}]
        set num [expr {pow(2 - 2 * cos($w), 2)}]
        set re [expr {1 - $c * cos($w) + $c * cos(2 * $w)}]
        set im [expr {$c * sin($w) - $c * sin(2 * $w)}]
        set best [expr {max($best, sqrt($num / ($re * $re + $im * $im)))}]
    }
    set tool [dict get [dipsit::ntf::study 2 [list [expr {$c - 2}] [expr {1 - $c}]]] peak]
    list [ntftest::near $tool $best 1e-7] [expr {$tool >= $best - 1e-12}]
} -result {1 1}

test ntf-4.2 {the peak search finds the greatest gain wherever it lies, in both orders} -body {
    list [lmap v [dipsit::ntf::peak {1 -1} {1}] {format %.6f $v}] \
        [lmap v [dipsit::ntf::peak {1 1} {1}] {format %.6f $v}]
} -result {{2.000000 3.141593} {2.000000 0.000000}}

test ntf-4.3 {hand calculation: in-band figures of order 2 and 3} -body {
    set osr $dipsit::ntf::osr
    set two [dipsit::ntf::study 2 {-1.625 0.625}]
    set edge [expr {20 * log10(pow(2 * sin($ntftest::pi / $osr / 2), 2))}]
    set power [expr {10 * log10(pow($ntftest::pi, 4) / (5 * pow($osr, 5)))}]
    set three [dict get [dipsit::ntf::own 3] chosen]
    set d1 [dict get $three b1]
    set power3 [expr {10 * log10(pow($ntftest::pi, 6) / (7 * pow($osr, 7)) / ($d1 * $d1))}]
    list [ntftest::near [dict get $two edge_db] $edge 0.05] [ntftest::near [dict get $two power_db] $power 0.05] \
        [ntftest::near [dict get $three power_db] $power3 0.1]
} -result {1 1 1}

test ntf-4.4 {hand calculation: the B3 ratio that doubles the in-band noise, order 2 and 3} -body {
    set wb [expr {$ntftest::pi / $dipsit::ntf::osr}]
    set double [expr {10 * log10(2)}]
    set two [dipsit::ntf::a3_tolerance [dipsit::ntf::study 2 {-1.625 0.625}] $double]
    set three [dipsit::ntf::a3_tolerance [dict get [dipsit::ntf::own 3] chosen] $double]

    # order 2: w^2 (d^2 + w^2) integrated; order 3: w^2 (d -+ w^2)^2, d = k wb^2
    set root [expr {sqrt(36 / 25.0 + 12 / 7.0)}]
    set hand [list [expr {$wb * sqrt(0.6)}] [expr {$wb * sqrt(0.6)}] \
        [expr {(1.2 + $root) / 2 * $wb * $wb}] [expr {(-1.2 + $root) / 2 * $wb * $wb}]]
    set tool [list [dict get $two below] [dict get $two above] [dict get $three below] [dict get $three above]]
    lmap t $tool h $hand {expr {abs($t / $h - 1) < 0.03}}
} -result {1 1 1 1}

test ntf-4.5 {an a3 tolerance out of reach within 0.5 fails} -body {
    dipsit::ntf::a3_tolerance [dipsit::ntf::study 2 {-1.625 0.625}] 200
} -returnCodes error -result {a3 tolerance: the in-band noise stays within 200 dB for a3 below 1 up to 0.5}

# Own m

test ntf-5.0 {order 2: c on eighths, the least NTF peak is at c = 0.375} -body {
    set own [dipsit::ntf::own 2]
    set chosen [dict get $own chosen]
    list [llength [dict get $own candidates]] [dict get $chosen c] [dict get $chosen m] \
        [format %.9f [dict get $chosen radius]] [format %.9f [expr {sqrt(0.375)}]] [dict get $chosen stf1]
} -result {7 0.375 {-1.625 0.625} 0.612372436 0.612372436 1.0}

test ntf-5.1 {the least peak is chosen from unequal candidates in both orders, the first of equal ones} -body {
    set a {inside 1 peak 2.8 name a}
    set b {inside 1 peak 2.7 name b}
    set c {inside 1 peak 2.7 name c}
    set outside {inside 0 name d}
    list [dict get [dipsit::ntf::least_peak [list $a $b]] name] [dict get [dipsit::ntf::least_peak [list $b $a]] name] \
        [dict get [dipsit::ntf::least_peak [list $b $c]] name] [dict get [dipsit::ntf::least_peak [list $outside $a]] name] \
        [catch {dipsit::ntf::least_peak [list $outside]}]
} -result {b b b a 1}

test ntf-5.2 {order 3: the flat poles meet the peak bound, b1 = D(1), STF(1) = 1} -body {
    set chosen [dict get [dipsit::ntf::own 3] chosen]
    set m [dict get $chosen m]
    list [ntftest::near [dict get $chosen peak] 1.5 1e-6] [ntftest::near [dict get $chosen peak_w] $ntftest::pi 1e-3] \
        [dict get $chosen inside] [ntftest::near [dict get $chosen stf1] 1 1e-12] \
        [ntftest::near [dict get $chosen b1] [expr {-([lindex $m 0] + [lindex $m 1] + [lindex $m 2])}] 1e-12]
} -result {1 1 1 1 1}

test ntf-5.3 {order 3: a bound just over 1 works, 1 and 8 are refused} -body {
    list [ntftest::near [dict get [dipsit::ntf::own 3 -bound 1.01] chosen peak] 1.01 1e-6] \
        [catch {dipsit::ntf::own 3 -bound 1} a] $a [catch {dipsit::ntf::own 3 -bound 8} b] $b \
        [ntftest::near [dict get [dipsit::ntf::own 3 -bound 7.9] chosen peak] 7.9 1e-6]
} -result {1 1 {peak bound 1.0: an NTF with its zeros at z = 1 peaks above 1} 1 {peak bound 8.0: (1 - z^-1)^3 with every pole at z = 0 peaks at 8, no higher} 1}

test ntf-5.4 {own refuses options of the other order} -body {
    list [catch {dipsit::ntf::own 2 -bound 2} a] $a [catch {dipsit::ntf::own 3 -step 0.1} b] $b
} -result {1 {own: order 2 takes -step only, not '-bound 2'} 1 {own: order 3 takes -bound only, not '-step 0.1'}}

# Command

test ntf-6.0 {dipsit ntf: the paper's claim and its verdict, the own m, exit 0} -body {
    lmap n {2 3} {
        lassign [cases::dipsit ntf --order $n] code out
        list $code [regexp {claim      inside; verdict: false, the largest radius is 1.000000000} $out] \
            [regexp {The paper's form holds only at a3 = 1} $out] [regexp {B3 ratio a3 from 0.98 to 1.02} $out]
    }
} -result {{0 1 1 1} {0 1 1 1}}

test ntf-6.1 {dipsit ntf --m: exit 1 for the paper's m, 0 for the own m} -body {
    list [lindex [cases::dipsit ntf --order 2 --m {-1 0}] 0] [lindex [cases::dipsit ntf --order 2 --m {-1.625 0.625}] 0]
} -result {1 0}

test ntf-6.2 {dipsit ntf: garbled or missing arguments fail with a message} -body {
    lassign [cases::dipsit ntf --order 2 --m "\{-1 0"] code out
    set garbled [list $code [string equal $out "dipsit ntf: error: m '\{-1 0' is not a list of 2 numbers"]]
    concat [list $garbled] [lmap words {{--m {-1 0}} {--order 2 --m {-1 0} --step 0.1} {--order 2 --a3 1} {--order 2 --m}} {
        lassign [cases::dipsit ntf {*}$words] code out
        list $code [lindex [split $out \n] 0]
    }]
} -result {{2 1} {2 {dipsit ntf: error: option --order is missing}} {2 {dipsit ntf: error: --step chooses the own m and does not go with --m}} {2 {dipsit ntf: error: --a3 goes with --m}} {2 {dipsit ntf: error: options come in pairs: --order 2 --m}}}

# Shared realisation

test ntf-7.0 {shared: g the common factor; at e1 = e2 = 0 the split cancels, D as resampled at a3 = 1} -body {
    set loop [dipsit::ntf::derive_shared]
    set parts [lmap part {D NTF STF} {
        dipsit::poly::print [dipsit::poly::substitute [dipsit::ntf::divide_out [dict get $loop $part] g] {e1 0 e2 0}]
    }]
    list [dict get $loop factor] {*}$parts
} -result {g {1 - (2 + b m1) z^-1 + (1 - b m2) z^-2} {1 - 2 z^-1 + z^-2} {b1 z^-2}}

test ntf-7.1 {hand calculation: with leaks the split stays only in b e1 s at z^-2} -body {
    set D [dipsit::ntf::divide_out [dict get [dipsit::ntf::derive_shared] D] g]
    set hand [dipsit::poly::sub [dipsit::poly::mul [dipsit::ntf::leaky_step e1] [dipsit::ntf::leaky_step e2]] \
        [dipsit::poly::collect {{1 {{b m1} 1}} {2 {{b m2} 1 {b e1 s} 1}}}]]
    dipsit::poly::equal $D $hand
} -result 1

test ntf-7.2 {shared NTF and STF equal the resampled ones at g = 1 and 0.5, split a number or a symbol} -body {
    lmap {g split} {1 -1.625 0.5 -1.625 0.5 0.625 1 s 0.5 s 0.5 m1} {
        dipsit::ntf::shared_check $g $split
    }
} -result {{NTF 1 STF 1} {NTF 1 STF 1} {NTF 1 STF 1} {NTF 1 STF 1} {NTF 1 STF 1} {NTF 1 STF 1}}

test ntf-7.3 {a phase-B DAC tap built without g fails the check at g = 0.5, passes at g = 1} -body {
    set wrong [dipsit::ntf::derive_shared 2 {{b s} 1}]
    list [dict get $wrong factor] [dipsit::ntf::shared_check 0.5 s $wrong] [dipsit::ntf::shared_check 0.5 -1.625 $wrong] \
        [dipsit::ntf::shared_check 1 s $wrong]
} -result {{} {NTF 0 STF 0} {NTF 0 STF 0} {NTF 1 STF 1}}

test ntf-7.4 {shared zeros at 1 - e1 and 1 - e2, unequal leaks in both orders, both 1 without leaks} -body {
    set m {-m {-1.625 0.625}}
    set result {}
    foreach {e1 e2} {1e-3 2e-3 2e-3 1e-3} {
        set zeros [dict get [dipsit::ntf::shared_study -e1 $e1 -e2 $e2 {*}$m] shared zeros]
        lappend result [lmap z $zeros hand {0.999 0.998} {
            expr {[ntftest::near [lindex $z 0] $hand 1e-9] && abs([lindex $z 1]) <= 1e-9}
        }]
    }
    set zeros [dict get [dipsit::ntf::shared_study -e1 0 -e2 0 {*}$m] shared zeros]
    lappend result [lmap z $zeros {expr {hypot([lindex $z 0] - 1, [lindex $z 1]) <= 1e-6}}]
} -result {{1 1} {1 1} {1 1}}

test ntf-7.5 {hand calculation: the resampled loop with e = 1e-3 has its zeros on the unit circle at +-acos(1 - e/2)} -body {
    set zeros [dict get [dipsit::ntf::shared_study -e1 1e-3 -m {-1.625 0.625}] resampled zeros]
    set hand [expr {acos(1 - 1e-3 / 2)}]
    list [format %.4f $hand] {*}[lmap z $zeros sign {1 -1} {
        list [ntftest::near [dipsit::ntf::c_abs $z] 1 1e-9] \
            [ntftest::near [expr {atan2([lindex $z 1], [lindex $z 0])}] [expr {$sign * $hand}] 1e-3] \
            [ntftest::near [expr {atan2([lindex $z 1], [lindex $z 0])}] [expr {$sign * 0.0316}] 1e-3]
    }]
} -result {0.0316 {1 1 1} {1 1 1}}

test ntf-7.6 {shared: garbled options and an unknown one fail with a message} -body {
    catch {dipsit::ntf::shared_study -m "\{-1 0"} msg
    set result [list [string equal $msg "shared: -m '\{-1 0' is not a list of 2 finite numbers"]]
    foreach words {{-g 0} {-g -1} {-g x} {-e1 1} {-e2 -0.1} {-m {-1 x}} {-m -1} {-split NaN} {-c 1} {-g}} {
        catch {dipsit::ntf::shared_study -b 1 {*}$words} msg
        lappend result $msg
    }
    set result
} -result {1 {shared: -g '0' is not a positive number} {shared: -g '-1' is not a positive number} {shared: -g 'x' is not a positive number} {shared: -e1 '1' is not a leak from 0 to under 1} {shared: -e2 '-0.1' is not a leak from 0 to under 1} {shared: -m '-1 x' is not a list of 2 finite numbers} {shared: -m '-1' is not a list of 2 finite numbers} {shared: -split 'NaN' is not a finite number} {shared: unknown option '-c', the options are -g, -split, -e1, -e2, -m, -b, -b1 and -sets} {shared: options come in pairs, not '-b 1 -g'}}

test ntf-7.7 {shared report: the verdicts and the zeros of both realisations} -body {
    set lines [dipsit::ntf::shared_report -g 0.5]
    list [llength [lsearch -all -regexp $lines {^  g = 0.5, s (= -1.625|a symbol) +NTF equal, STF equal$}]] \
        [llength [lsearch -all $lines {    NTF zeros  0.999000, 0.999000}]] \
        [llength [lsearch -all $lines {    NTF zeros  0.999500 + 0.031619j, 0.999500 - 0.031619j}]]
} -result {2 1 1}

namespace delete ntftest
test ntf-7.8 {dipsit ntf --realisation shared: the verdicts and zeros, exit 0; options of the other realisation or a garbled value exit 2} -body {
    lassign [cases::dipsit ntf --realisation shared --g 0.5 --e1 1e-3 --e2 2e-3] code out
    list $code [regexp {g = 0.5, s = -1.625 +NTF equal, STF equal} $out] [regexp {NTF zeros  0.999000, 0.998000} $out] \
        [lindex [cases::dipsit ntf --realisation shared --a3 1] 0] [lindex [cases::dipsit ntf --realisation shared --g 0] 0] \
        [lindex [cases::dipsit ntf --realisation shared --order 3] 0] [lindex [cases::dipsit ntf --order 2 --g 1] 0] \
        [lindex [cases::dipsit ntf --realisation folded] 0]
} -result {0 1 1 2 2 2 2 2}

# One-set variant

test ntf-8.0 {hand calculation: one set, D with s in place of m1, NTF (1 - z^-1)^2, STF b1 z^-1; at s = m1 the two-set D with leaks} -body {
    set one [dipsit::ntf::derive_shared 1]
    set two [dipsit::ntf::derive_shared 2]
    set parts [lmap part {D NTF STF} {
        dipsit::poly::print [dipsit::poly::substitute [dipsit::ntf::divide_out [dict get $one $part] g] {e1 0 e2 0}]
    }]
    list [dict get $one factor] {*}$parts \
        [dipsit::poly::equal [dipsit::poly::substitute [dict get $one D] {s m1}] [dipsit::poly::substitute [dict get $two D] {s m1}]]
} -result {g {1 - (2 + b s) z^-1 + (1 - b m2) z^-2} {1 - 2 z^-1 + z^-2} {b1 z^-1} 1}

test ntf-8.1 {one set: NTF equal to the resampled one and STF equal to it advanced one clock, g 1 and 0.5, m1 a number or a symbol; the STF unadvanced fails} -body {
    set one [dipsit::ntf::derive_shared 1]
    set checks [lmap {g split} {1 -1.625 0.5 -1.625 1 m1 0.5 m1 0.5 s} {
        dipsit::ntf::shared_check $g $split $one
    }]
    set two [dipsit::ntf::derive_shared 2]
    dict set two sets 1
    dict set one sets 2
    lappend checks [dipsit::ntf::shared_check 0.5 m1 $two] [dipsit::ntf::shared_check 0.5 m1 $one]
} -result {{NTF 1 STF 1} {NTF 1 STF 1} {NTF 1 STF 1} {NTF 1 STF 1} {NTF 1 STF 1} {NTF 1 STF 0} {NTF 1 STF 0}}

test ntf-8.2 {one set: b1 set to -b (m1 + m2) (hand: 0.125 at b = 0.125), the split m1; other sets, splits and b1 refused} -body {
    set opts [dipsit::ntf::shared_options {-sets 1 -b 0.125}]
    set result [list [dict get $opts -b1] [dict get $opts -split] \
        [dict get [dipsit::ntf::shared_options {-sets 1 -b 0.125 -b1 0.125}] -b1]]
    foreach words {{-sets 3} {-sets x} {-sets 1 -split 0.625} {-sets 1 -b1 0.5} {-sets 1 -m {-1 1}}} {
        catch {dipsit::ntf::shared_options $words} msg
        lappend result $msg
    }
    catch {dipsit::ntf::derive_shared 3} msg
    lappend result $msg
} -result {0.125 -1.625 0.125 {shared: -sets '3' is neither 1 nor 2} {shared: -sets 'x' is neither 1 nor 2} {shared: the one-set variant takes the split m1 = -1.625, not 0.625} {shared: the one-set variant's b1 is -b (m1 + m2) = 1, not 0.5} {shared: the one-set variant needs b (m1 + m2) under 0, not 0} {ntf: sets '3' is neither 1 nor 2}}

test ntf-8.3 {dipsit ntf --sets 1: phase A and the verdicts, exit 0; with the resampled realisation or a garbled value exit 2} -body {
    lassign [cases::dipsit ntf --realisation shared --sets 1 --g 0.5] code out
    set verdict {NTF equal, STF equal to the resampled STF advanced by one clock}
    list $code [expr {[string first {e[n] = (1 - e1) e[n-1] + b1 (u[n-1] - y[n-2])} $out] >= 0}] \
        [regexp -all "g = 0.5, s = m1 (= -1.625|a symbol) +$verdict\n" $out] \
        [lindex [cases::dipsit ntf --realisation resampled --sets 1] 0] [lindex [cases::dipsit ntf --order 2 --sets 1] 0] \
        [lindex [cases::dipsit ntf --realisation shared --sets 3] 0]
} -result {0 1 2 2 2 2}

cleanupTests
