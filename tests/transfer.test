package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# HALF PERIODS

# A 5 kHz square of +-1 about 0.25 sampled every 0.5 us, high in the first half of each period.
proc square_record {periods} {
    set times {}
    set values {}
    for {set index 0} {$index <= 400 * $periods} {incr index} {
        set time [expr {$index * 0.5e-6}]
        lappend times $time
        lappend values [expr {fmod($time, 200e-6) < 100e-6 ? 1.25 : -0.75}]
    }
    return [list $times $values]
}

test half-averages {each half of a square reads its own level, in order} -body {
    lassign [square_record 4] times values
    set averages [measure::half_period_averages $times $values 200e-6 200e-6 4]
    set result {}
    foreach average $averages { lappend result [near $average [expr {[llength $result] % 2 ? -0.75 : 1.25}] 0.01] }
    set result
} -result {1 1 1 1}

test half-differences {half-differences drop the common level and alternate in sign} -body {
    measure::half_differences {1.25 -0.75 1.25 -0.75}
} -result {1.0 -1.0 1.0}

test half-averages-outside {halves past the end of the record fail} -body {
    lassign [square_record 2] times values
    measure::half_period_averages $times $values 200e-6 200e-6 4
} -returnCodes error -match glob -result {*outside the record*}

# ODD POLYNOMIAL

# Points of y = c1 x + c3 x^3 + c5 x^5 on both signs of x up to a largest input.
proc odd_points {largest c1 c3 c5} {
    set xs {}
    set ys {}
    for {set index -10} {$index <= 10} {incr index} {
        set x [expr {$largest * $index / 10.0}]
        lappend xs $x
        lappend ys [expr {$c1 * $x + $c3 * pow($x, 3) + $c5 * pow($x, 5)}]
    }
    return [list $xs $ys]
}

test fit-cubic {a known cubic comes back, with no fifth-order term} -body {
    lassign [odd_points 1.0 2.0 -0.5 0.0] xs ys
    lassign [measure::odd_fit $xs $ys 5] c1 c3 c5
    list [near $c1 2.0 1e-9] [near $c3 -0.5 1e-9] [near $c5 0.0 1e-9]
} -result {1 1 1}

test fit-millivolts {a VGA-like transfer on a 10 mV input keeps its normalised terms} -body {
    # y = u - 0.02 u^3 + 0.004 u^5 with u = 100 x
    lassign [odd_points 10e-3 100.0 [expr {-0.02 * 1e6}] [expr {0.004 * 1e10}]] xs ys
    lassign [measure::odd_fit $xs $ys 5] c1 c3 c5
    list [near $c1 100.0 1e-6] [near [expr {$c3 / pow($c1, 3)}] -0.02 1e-9] [near [expr {$c5 / pow($c1, 5)}] 0.004 1e-9]
} -result {1 1 1}

test fit-one-sided {points on one side of zero also set the terms} -body {
    lassign [odd_points 1.0 3.0 0.25 -0.1] xs ys
    lassign [measure::odd_fit [lrange $xs 11 end] [lrange $ys 11 end] 5] c1 c3 c5
    list [near $c1 3.0 1e-6] [near $c3 0.25 1e-6] [near $c5 -0.1 1e-6]
} -result {1 1 1}

test fit-flat-zero {an output that never moves is refused} -body {
    lassign [odd_points 1.0 0.0 0.0 0.0] xs ys
    measure::odd_fit $xs $ys 5
} -returnCodes error -match glob -result {*flat*}

test fit-flat-level {an output that stays at one level is refused} -body {
    lassign [odd_points 1.0 0.0 0.0 0.0] xs ys
    measure::odd_fit $xs [lrepeat [llength $xs] 0.4] 5
} -returnCodes error -match glob -result {*flat*}

test fit-no-slope {an output with no linear slope is refused} -body {
    lassign [odd_points 1.0 0.0 1.0 0.0] xs ys
    measure::odd_fit $xs $ys 5
} -returnCodes error -match glob -result {*no linear slope*}

test fit-few-points {two points do not set three coefficients} -body {
    measure::odd_fit {0.1 0.2} {1.0 2.0} 5
} -returnCodes error -match glob -result {*fewer than the 3 unknowns*}

test fit-repeated-points {three points at one input do not set three coefficients} -body {
    measure::odd_fit {0.1 0.1 0.1} {1.0 1.1 1.2} 5
} -returnCodes error -match glob -result {*do not set*}

test fit-garbled {a point that is not a number fails} -body {
    measure::odd_fit {0.1 0.2 0.3 0.4} {1.0 2.0 3.x 4.0} 5
} -returnCodes error -match glob -result {*not numeric*}

# CHAIN FIGURES

# A plateau record as the chain benches write it, for a gain, an input offset and a 2 mV chopping
# ripple, sampled every 0.5 us with ph1 high in the first half of each period.
proc plateau_record {gain offset} {
    set times {}
    set input {}
    set output {}
    set clock {}
    for {set index 0} {$index <= 15602} {incr index} {
        set time [expr {$index * 0.5e-6}]
        set vd [expr {$time < 2.6e-3 ? 0.0 : ($time < 5.2e-3 ? 40e-6 : -40e-6)}]
        lappend times $time
        lappend input $vd
        lappend output [expr {$gain * ($vd + $offset) + (fmod($time, 200e-6) < 100e-6 ? 2e-3 : -2e-3)}]
        lappend clock [expr {fmod($time, 200e-6) < 99.9e-6 ? 1.0 : 0.0}]
    }
    return [list $times $input $output $clock]
}

test chain-figures {80 dB and 3 uV come back from a plateau record} -body {
    set figures [measure::chain_figures {*}[plateau_record 1e4 3e-6]]
    list [near [dict get $figures gain_db] 80.0 0.01] [near [dict get $figures offset_uv] 3.0 0.05]
} -result {1 1}

test chain-figures-low {60 dB and a negative offset are not mixed up} -body {
    set figures [measure::chain_figures {*}[plateau_record 1e3 -20e-6]]
    list [near [dict get $figures gain_db] 60.0 0.01] [near [dict get $figures offset_uv] -20.0 0.2]
} -result {1 1}

test chain-figures-inverted {an inverting record is refused} -body {
    measure::chain_figures {*}[plateau_record -1e4 0.0]
} -returnCodes error -match glob -result {*swapped*}

cleanupTests
