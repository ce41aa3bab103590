package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# BALANCE POINT

test zero-falling {a falling line crosses where its value is zero} -body {
    near [measure::zero_crossing {-0.04 -0.01 0.0 0.01 0.04} {4e-12 1e-12 0.0 -1e-12 -4e-12}] 0.0 1e-15
} -result 1

test zero-offset {the crossing between samples is interpolated, not the nearest sample} -body {
    near [measure::zero_crossing {-0.04 -0.01 0.01 0.04} {3e-12 1e-12 -1e-12 -3e-12}] 0.0 1e-15
} -result 1

test zero-shifted {a line through 15 mV is read at 15 mV, not at the sample beside it} -body {
    set xs {-0.04 -0.02 0.0 0.02 0.04}
    set ys {}
    foreach x $xs { lappend ys [expr {-1e-10 * ($x - 0.015)}] }
    near [measure::zero_crossing $xs $ys] 0.015 1e-12
} -result 1

test zero-rising {a rising curve gives its crossing with the same sign} -body {
    near [measure::zero_crossing {-0.02 0.0 0.02} {-3e-12 -1e-12 1e-12}] 0.01 1e-12
} -result 1

test zero-none {a curve that keeps its sign has no balance point and must fail} -body {
    measure::zero_crossing {-0.02 0.0 0.02} {1e-12 2e-12 3e-12}
} -returnCodes error -match glob -result {*no zero crossing*}

test zero-garbled {a point that is not a number must fail} -body {
    measure::zero_crossing {-0.02 0.0 0.02} {1e-12 nan? -1e-12}
} -returnCodes error -match glob -result {*not numeric*}

test zero-unordered {offsets out of order must fail rather than pick a wrong pair} -body {
    measure::zero_crossing {0.02 0.0 -0.02} {-1e-12 0.5e-12 1e-12}
} -returnCodes error -match glob -result {*does not rise*}

test zero-lengths {unequal lists must fail} -body {
    measure::zero_crossing {0.0 0.01} {1e-12}
} -returnCodes error -match glob -result {*differ in length*}

cleanupTests
