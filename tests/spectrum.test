package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl spectrum.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Coherent tone of unit amplitude at a bin, with extra tones given as {bin amplitude phase}.
proc tones {count bin extras} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {sin(2.0 * $pi * $bin * $index / $count)}]
        foreach extra $extras {
            lassign $extra extra_bin amplitude phase
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $extra_bin * $index / $count + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# Seeded Gaussian samples of a given sigma (Box-Muller on Tcl's own generator).
proc gaussian {count sigma seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        lappend values [expr {$sigma * $radius * cos(2.0 * $pi * rand())}]
    }
    return $values
}

# THD

test thd-third {a third harmonic 40 dB down reads -40 dB} -body {
    near [measure::thd_db [tones 1024 11 {{33 0.01 0.7}}] 11 {2 3 4 5 6 7 8 9 10}] -40.0 0.1
} -result 1

test thd-sum {second and third harmonics add as powers} -body {
    # 0.01 and 0.02 give 10 log10(5e-4) = -33.01 dB
    near [measure::thd_db [tones 1024 11 {{22 0.02 0.3} {33 0.01 1.1}}] 11 {2 3 4 5 6 7 8 9 10}] -33.0103 0.1
} -result 1

test thd-listed-only {a harmonic left out of the list is not summed} -body {
    near [measure::thd_db [tones 1024 11 {{22 0.1 0.0} {33 0.01 0.0}}] 11 {3}] -40.0 0.1
} -result 1

test thd-noise-floor {a -60 dB third harmonic over a noise floor 40 dB below it still reads -60 dB} -body {
    set sine [tones 4096 11 {{33 0.001 0.4}}]
    set values {}
    foreach value $sine noise [gaussian 4096 1e-4 7] { lappend values [expr {$value + $noise}] }
    near [measure::thd_db $values 11 {2 3 4 5 6 7 8 9 10}] -60.0 0.2
} -result 1

test thd-folded {a harmonic past Nyquist is read where it folds} -body {
    # in 512 samples the third harmonic of bin 100 lies at 300 and folds to 212
    near [measure::thd_db [tones 512 100 {{212 0.01 0.0}}] 100 {3}] -40.0 0.1
} -result 1

test thd-not-power-of-two {a record of 2^k + 1 samples fails} -body {
    measure::thd_db [tones 1025 11 {}] 11 {2 3}
} -returnCodes error -match glob -result {*not a power of two*}

test thd-bad-bin {a fundamental bin outside the spectrum fails} -body {
    measure::thd_db [tones 64 11 {}] 40 {2 3}
} -returnCodes error -match glob -result {*outside*}

# SFDR

test sfdr-spur {the largest spur up to the last bin sets the SFDR} -body {
    set values [tones 1024 11 {{37 3.1622776601683794e-4 0.2} {5 1e-4 0.0}}]
    list [near [measure::sfdr_db $values 11 100] 70.0 0.1] [near [measure::sfdr_db $values 11 30] 80.0 0.1]
} -result {1 1}

# WORST OF TWO RANGES

test worst-thd-low {the higher THD is taken when it is the second} -body {
    measure::worst_thd {high -62.5 low -55.0}
} -result {-55.0 low}

test worst-thd-high {the higher THD is taken when it is the first} -body {
    measure::worst_thd {high -55.0 low -62.5}
} -result {-55.0 high}

test worst-thd-garbled {a THD that is not a number fails} -body {
    measure::worst_thd {high -55.0 low n/a}
} -returnCodes error -match glob -result {*not numeric*}

# SPECTRUM

test spectrum-relative {the fundamental sits at 0 dB at its frequency, a -40 dB tone where it was put} -body {
    set rows [measure::spectrum_db [tones 1024 11 {{33 0.01 0.0}}] 1e-3 11]
    list [llength $rows] [near [lindex $rows 11 0] [expr {11 / 1.024}] 1e-9] [near [lindex $rows 11 1] 0.0 1e-9] \
        [near [lindex $rows 33 1] -40.0 1e-6]
} -result {513 1 1 1}

# NOISE DENSITY

test psd-white {seeded white noise of 10 nV/rtHz reads within 5 percent} -body {
    # sigma = density sqrt(rate / 2)
    set step 1e-6
    set sigma [expr {10e-9 * sqrt(0.5 / $step)}]
    set density [measure::psd [gaussian 16384 $sigma 3] $step 256]
    set power 0.0
    foreach row [lrange $density 1 end-1] { set power [expr {$power + pow([lindex $row 1], 2)}] }
    near [expr {sqrt($power / ([llength $density] - 2))}] 10e-9 0.5e-9
} -result 1

test psd-band-rms {a band around a 1 V tone holds its rms, a band beside it none of it} -body {
    set step 1e-4
    set values [tones 4096 256 {}]
    set density [measure::psd $values $step 512]
    # the tone sits at 256 / 4096 of the rate, 625 Hz
    list [near [measure::band_rms $density 500 750] [expr {sqrt(0.5)}] 0.01] \
        [expr {[measure::band_rms $density 1000 2000] < 1e-6}]
} -result {1 1}

test psd-noise-band {white noise in half the band holds half its power} -body {
    set step 1e-6
    set density [measure::psd [gaussian 16384 1.0 11] $step 256]
    near [measure::band_rms $density 0 250e3] [expr {sqrt(0.5)}] 0.035
} -result 1

test psd-segment {a segment that is not 2^k samples fails} -body {
    measure::psd [gaussian 1024 1.0 1] 1e-6 100
} -returnCodes error -match glob -result {*power of two*}

# RECORDS

test record-good {a record of 16 samples reads back} -body {
    llength [measure::read_record [file join $cases record_16.dat] 4]
} -result 16

test record-odd-length {a record of 2^4 + 1 samples fails} -body {
    measure::read_record [file join $cases record_odd_length.dat] 4
} -returnCodes error -match glob -result {*not a power of two*}

test record-garbled {a garbled record fails} -body {
    measure::read_record [file join $cases record_garbled.dat] 4
} -returnCodes error -match glob -result {*not numeric*}

test record-missing {a missing record fails} -body {
    measure::read_record [file join $cases no_such_record.dat] 4
} -returnCodes error -match glob -result {*no data file*}

test record-step {a record whose time step changes fails} -body {
    measure::record_step {0 1 2 3 5 6 7 8}
} -returnCodes error -match glob -result {*not uniform*}

cleanupTests
