# Polynomials in z^-1 with symbolic coefficients
package require tcltest 2.5
namespace import ::tcltest::*
package require dipsit

namespace eval polytest {
    namespace import ::dipsit::poly::*
}

test poly-1.0 {(1 - z^-1)^2 multiplied out} -body {
    namespace eval polytest {
        set step [polynomial {1 -1}]
        list [numbers [power $step 2]] [print [power $step 2]] [print [power $step 0]]
    }
} -result {{1.0 -2.0 1.0} {1 - 2 z^-1 + z^-2} 1}

test poly-1.1 {a symbolic product collects by power and by monomial} -body {
    namespace eval polytest {
        print [mul [polynomial {1 -1}] [polynomial {1 {a3 -1}}]]
    }
} -result {1 - (1 + a3) z^-1 + a3 z^-2}

test poly-1.2 {repeated symbols print as powers; products of sums} -body {
    namespace eval polytest {
        print [mul [polynomial {a3 b}] [polynomial {a3 b}]]
    }
} -result {a3^2 + 2 a3 b z^-1 + b^2 z^-2}

test poly-1.3 {substitution by a number, a symbol and a sum} -body {
    namespace eval polytest {
        set p [mul [polynomial {1 -1}] [polynomial {1 {a3 -1}}]]
        list [equal [substitute $p {a3 1}] [power [polynomial {1 -1}] 2]] \
            [print [substitute $p {a3 a0}]] \
            [print [substitute $p {a3 {a0s 1 {a0s p1} 1 {a0s p2} -1}}]]
    }
} -result {1 {1 - (1 + a0) z^-1 + a0 z^-2} {1 - (1 + a0s + a0s p1 - a0s p2) z^-1 + (a0s + a0s p1 - a0s p2) z^-2}}

test poly-1.4 {collect adds like powers; sub cancels to zero} -body {
    namespace eval polytest {
        set p [collect {{0 1} {1 a3} {1 1} {2 -1} {1 {a3 -1}}}]
        list [print $p] [equal [sub $p $p] {}] [print [sub $p $p]]
    }
} -result {{1 + z^-1 - z^-2} 1 0}

test poly-1.5 {a zero at the highest power is printed, zeros below it are not} -body {
    namespace eval polytest {
        list [print [polynomial {1 -1 1 0}]] [print [polynomial {0 1 -1}]] [print [zpow 2 b1]]
    }
} -result {{1 - z^-1 + z^-2 + 0 z^-3} {z^-1 - z^-2} {b1 z^-2}}

test poly-1.6 {numbers refuses a polynomial with symbols left, naming them} -body {
    namespace eval polytest {
        numbers [polynomial {1 {{b m1} 1} a3}]
    }
} -returnCodes error -result {poly: symbols a3, b, m1 have no value}

test poly-1.7 {garbled coefficients fail} -body {
    namespace eval polytest {
        lmap c {{1 2 3} 1x Bad {{} x}} {
            catch {polynomial [list $c]} msg
            set msg
        }
    }
} -result {{poly: '1 2 3' is neither a number, a symbol nor a sum} {poly: '1x' is not a symbol (a lower-case letter, then letters or digits)} {poly: 'Bad' is not a symbol (a lower-case letter, then letters or digits)} {poly: the term '' has no number but 'x'}}

test poly-1.8 {a bad power of z^-1 fails} -body {
    namespace eval polytest {
        list [catch {zpow -1} a] $a [catch {power [polynomial {1 -1}] 1.5} b] $b
    }
} -result {1 {poly: power -1 of z^-1 is not a whole number from 0} 1 {poly: power 1.5 is not a whole number}}

namespace delete polytest
cleanupTests
