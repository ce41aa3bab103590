package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Sampled square wave of amplitude 1 about a mean, with 5 ns edges, 200 samples a period.
proc square_wave {mean period periods} {
    set times {}
    set values {}
    set step [expr {$period / 200.0}]
    for {set index 0} {$index <= 200 * $periods} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time, $period) / $period}]
        lappend times $time
        lappend values [expr {$mean + ($phase < 0.5 ? 1.0 : -1.0)}]
    }
    return [list $times $values]
}

# AVERAGES

test window-ramp {average of a ramp over [1, 3] is 2} -body {
    measure::window_average {0 1 2 3 4} {0 1 2 3 4} 1 3
} -result 2.0

test window-interpolated {window ends between samples are interpolated} -body {
    near [measure::window_average {0 10} {0 10} 2.5 7.5] 5.0 1e-12
} -result 1

test period-average-square {whole periods cancel a chopping square wave} -body {
    lassign [square_wave 0.25 200e-6 10] times values
    near [measure::period_average $times $values 400e-6 200e-6 8] 0.25 1e-9
} -result 1

test period-average-half {a half period does not cancel, so the window length matters} -body {
    lassign [square_wave 0.25 200e-6 10] times values
    near [measure::window_average $times $values 400e-6 500e-6] 1.25 0.02
} -result 1

test period-average-outside {a window past the record fails} -body {
    lassign [square_wave 0.0 200e-6 4] times values
    measure::period_average $times $values 400e-6 200e-6 8
} -returnCodes error -match glob -result {*outside the record*}

test period-average-fraction {a fractional period count fails} -body {
    measure::period_average {0 1 2} {0 0 0} 0 0.5 1.5
} -returnCodes error -match glob -result {*whole count*}

# GAIN AND OFFSET

test gain-80db {0.8 V between the +40 uV and -40 uV plateaus is 80 dB} -body {
    near [measure::chopped_gain_db 0.4 -0.4 40e-6] 80.0 1e-9
} -result 1

test gain-60db {low range} -body {
    near [measure::chopped_gain_db 0.041 -0.039 40e-6] 60.0 1e-9
} -result 1

test gain-swapped {swapped plateaus give a negative gain, which fails} -body {
    measure::chopped_gain_db -0.4 0.4 40e-6
} -returnCodes error -match glob -result {*swapped*}

test gain-dead {an output that barely moves reads its magnitude below 0 dB, whatever its sense} -body {
    list [near [measure::chopped_gain_db 0.8000001 0.8 40e-6] [expr {20.0 * log10(1e-7 / 80e-6)}] 1e-6] \
        [near [measure::chopped_gain_db 0.8 0.8000001 40e-6] [expr {20.0 * log10(1e-7 / 80e-6)}] 1e-6]
} -result {1 1}

test gain-flat {equal plateaus are an error, not a figure} -body {
    measure::chopped_gain_db 0.8 0.8 40e-6
} -returnCodes error -match glob -result {*flat*}

test offset-sign {offset keeps its sign and is referred through the gain} -body {
    list [near [measure::offset_uv 0.01 80.0] 1.0 1e-9] [near [measure::offset_uv -0.03 60.0] -30.0 1e-9]
} -result {1 1}

# CORNERS

proc bandpass {low high} {
    set frequencies {}
    set magnitudes {}
    for {set exponent 0.0} {$exponent <= 7.0} {set exponent [expr {$exponent + 0.05}]} {
        set frequency [expr {pow(10.0, $exponent)}]
        set highpass [expr {($frequency / $low) / hypot(1.0, $frequency / $low)}]
        set lowpass [expr {1.0 / hypot(1.0, $frequency / $high)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {40.0 + 20.0 * log10($highpass * $lowpass)}]
    }
    return [list $frequencies $magnitudes]
}

test corner-upper {upper -3 dB corner of a 100 Hz to 250 kHz band} -body {
    lassign [bandpass 100.0 250e3] frequencies magnitudes
    near [measure::upper_corner $frequencies $magnitudes] 250e3 2.5e3
} -result 1

test corner-lower {lower -3 dB corner of the same band} -body {
    lassign [bandpass 100.0 250e3] frequencies magnitudes
    near [measure::lower_corner $frequencies $magnitudes] 100.0 1.0
} -result 1

test corner-lower-distinct {corners at 30 Hz and 3 MHz are not mixed up} -body {
    lassign [bandpass 30.0 3e6] frequencies magnitudes
    list [near [measure::lower_corner $frequencies $magnitudes] 30.0 0.3] \
        [near [measure::upper_corner $frequencies $magnitudes] 3e6 3e4]
} -result {1 1}

test corner-missing {a flat response has no corner} -body {
    measure::upper_corner {1 10 100} {0 0 0}
} -returnCodes error -match glob -result {*does not fall*}

# LOOP GAIN

# A loop with a driving source e = -G v(load) behind Zs into a load Zl: T = G Zl / (Zs + Zl).
proc injected_runs {g zs zl} {
    # voltage run: v(load) - v(driver) = 1, one series current i
    set i [measure::cdiv {1.0 0.0} [measure::cadd $zs [measure::cmul [measure::cadd $g {1.0 0.0}] $zl]]]
    set v_load [measure::cmul $zl $i]
    set v_driver [measure::cadd $v_load {-1.0 0.0}]
    # current run: 1 A into the loaded side
    set one_plus_g [measure::cadd $g {1.0 0.0}]
    set admittance [measure::cadd [measure::cdiv $one_plus_g $zs] [measure::cdiv {1.0 0.0} $zl]]
    set v_node [measure::cdiv {1.0 0.0} $admittance]
    set i_driver [measure::cscale [measure::cdiv [measure::cmul $one_plus_g $v_node] $zs] -1.0]
    set i_source [measure::cscale $i_driver -1.0]
    return [list $v_driver $v_load $i_source]
}

test loop-gain-exact {Middlebrook's combination returns G Zl / (Zs + Zl)} -body {
    set g {200.0 -50.0}
    set zs {1000.0 300.0}
    set zl {2000.0 -4000.0}
    lassign [injected_runs $g $zs $zl] v_driver v_load i_source
    lassign [measure::loop_gain $v_driver $v_load $i_source {1.0 0.0}] re im
    lassign [measure::cdiv [measure::cmul $g $zl] [measure::cadd $zs $zl]] want_re want_im
    list [near $re $want_re 1e-6] [near $im $want_im 1e-6]
} -result {1 1}

test loop-gain-not-voltage-ratio {with a load near the source impedance the voltage ratio alone is wrong} -body {
    set g {100.0 0.0}
    set zs {1000.0 0.0}
    set zl {1000.0 0.0}
    lassign [injected_runs $g $zs $zl] v_driver v_load i_source
    lassign [measure::loop_gain $v_driver $v_load $i_source {1.0 0.0}] re
    near $re 50.0 1e-6
} -result 1

proc two_pole {unity pole} {
    set frequencies {}
    set gains {}
    for {set exponent 2.0} {$exponent <= 9.0} {set exponent [expr {$exponent + 0.02}]} {
        set frequency [expr {pow(10.0, $exponent)}]
        # T = (unity / jf) / (1 + jf / pole)
        set integrator [list 0.0 [expr {-$unity / $frequency}]]
        lappend gains [measure::cdiv $integrator [list 1.0 [expr {$frequency / $pole}]]]
        lappend frequencies $frequency
    }
    return [list $frequencies $gains]
}

test phase-margin-45 {an integrator with a pole where |T| = 1 has 45 degrees} -body {
    lassign [two_pole [expr {sqrt(2.0) * 1e6}] 1e6] frequencies gains
    lassign [measure::phase_margin $frequencies $gains] margin frequency
    list [near $margin 45.0 0.3] [near $frequency 1e6 2e4]
} -result {1 1}

test phase-margin-90 {a lone integrator has 90 degrees at its unity frequency} -body {
    lassign [two_pole 1e5 1e12] frequencies gains
    lassign [measure::phase_margin $frequencies $gains] margin frequency
    list [near $margin 90.0 0.3] [near $frequency 1e5 1e3]
} -result {1 1}

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

test phase-margin-worst-first {the worse of two crossings is taken when it comes first} -body {
    set gains [list [polar 10 -150] [polar 0.5 -150] [polar 2 -100] [polar 0.5 -100] [polar 0.1 -100]]
    near [lindex [measure::phase_margin {1 10 100 1000 10000} $gains] 0] 30.0 1e-9
} -result 1

test phase-margin-worst-last {the worse of two crossings is taken when it comes last} -body {
    set gains [list [polar 10 -100] [polar 0.5 -100] [polar 2 -150] [polar 0.5 -150] [polar 0.1 -150]]
    near [lindex [measure::phase_margin {1 10 100 1000 10000} $gains] 0] 30.0 1e-9
} -result 1

test phase-margin-wrapped {phase past -180 is unwrapped, giving a negative margin} -body {
    set gains [list [polar 10 -120] [polar 5 -170] [polar 2 170] [polar 0.5 150]]
    expr {[lindex [measure::phase_margin {1 10 100 1000} $gains] 0] < 0}
} -result 1

test phase-margin-none {a loop gain under unity everywhere fails} -body {
    measure::phase_margin {1 10 100} [list [polar 0.5 0] [polar 0.2 -90] [polar 0.1 -120]]
} -returnCodes error -match glob -result {*never falls*}

# PLATEAUS

test clock-period {period from the rising edges of a 5 kHz clock} -body {
    set times {}
    set clock {}
    for {set index 0} {$index < 4000} {incr index} {
        set time [expr {$index * 1e-6}]
        lappend times $time
        lappend clock [expr {fmod($time + 0.5e-6, 200e-6) < 100e-6 ? 1.8 : 0.0}]
    }
    near [measure::clock_period $times $clock] 200e-6 1e-9
} -result 1

test plateau-longest-first {the longest stretch at a level is taken when it comes first} -body {
    measure::plateau {0 1 2 3 4 5 6} {0 0 0 1 1 0 1} 0.0 1e-6
} -result {0 2}

test plateau-longest-last {the longest stretch at a level is taken when it comes last} -body {
    measure::plateau {0 1 2 3 4 5 6} {0 1 1 0 0 0 1} 0.0 1e-6
} -result {3 5}

test plateau-missing {a level the input never reaches fails} -body {
    measure::plateau {0 1 2} {0 0 0} 1.0 1e-6
} -returnCodes error -match glob -result {*never sits*}

test plateau-short {a plateau too short to settle fails} -body {
    measure::plateau_average {0 1 2 3 4 5} {0 0 0 0 0 0} {0 0 0 0 0 0} 0.0 1e-6 1.0 4 2
} -returnCodes error -match glob -result {*too short*}

# Twelve 200 us periods sampled every microsecond, the input at level from the sample at edge on.
proc twelve_periods {edge} {
    set times {}
    set input {}
    for {set index 0} {$index <= 2400} {incr index} {
        lappend times [expr {$index * 1e-6}]
        lappend input [expr {$index < $edge ? 0.0 : 1.0}]
    }
    return [list $times $input]
}

test plateau-edge {twelve periods less the input's 1 us edge still settle and average} -body {
    lassign [twelve_periods 1] times input
    measure::plateau_average $times $input $input 1.0 1e-6 200e-6 8 4
} -result 1.0

test plateau-edge-short {twelve periods less 20 us are too short} -body {
    lassign [twelve_periods 20] times input
    measure::plateau_average $times $input $input 1.0 1e-6 200e-6 8 4
} -returnCodes error -match glob -result {*too short*}

# SLICES

test slice-bracket {a window between samples keeps the samples around its ends} -body {
    measure::slice {0 1 2 3 4 5} {10 11 12 13 14 15} 1.5 3.5
} -result {{1 2 3 4} {11 12 13 14}}

test value-at-interpolated {a value between samples is interpolated} -body {
    list [measure::value_at {0 1 2} {0.0 1.0 4.0} 1.5] [measure::value_at {0 1 2} {0.0 1.0 4.0} 2]
} -result {2.5 4.0}

test value-at-outside {a time outside the record fails} -body {
    measure::value_at {0 1 2} {0 1 4} 2.5
} -returnCodes error -match glob -result {*outside the record*}

test peak-to-peak-window {only the window counts, with its ends interpolated} -body {
    # a spike of 5 at t = 1 lies outside [1.5, 3.5]
    measure::peak_to_peak {0 1 2 3 4} {0 5 1 -1 0} 1.5 3.5
} -result 4.0

test peak-to-peak-outside {a window past the record fails} -body {
    measure::peak_to_peak {0 1 2} {0 1 0} 1 3
} -returnCodes error -match glob -result {*outside the record*}

# FILES

test table-garbled {a row with a word fails the read} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*not numeric*}

test table-ragged {a row with a missing column fails the read} -body {
    measure::read_table [file join $cases ragged.dat]
} -returnCodes error -match glob -result {*columns*}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*no data file*}

test table-good {a clean table reads back} -body {
    measure::read_table [file join $cases ramp.dat]
} -result {{0.0 0.0} {1.0 2.0} {2.0 4.0}}

test report-nan {a missing value is never printed} -body {
    measure::report gain_db NaN
} -returnCodes error -match glob -result {*no value*}

cleanupTests
