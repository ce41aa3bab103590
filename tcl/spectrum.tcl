source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require math::fourier

# COHERENT RECORDS

proc measure::power_of_two {count} {
    expr {$count >= 2 && ($count & ($count - 1)) == 0}
}

# Reads a record of 2^k samples and returns its rows. The time step, from the first column, must
# be the same throughout.
proc measure::read_record {path columns} {
    set rows [read_table $path $columns]
    if {![power_of_two [llength $rows]]} {
        error "measure: $path holds [llength $rows] samples, not a power of two"
    }
    record_step [column $rows 0]
    return $rows
}

proc measure::record_step {times} {
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    if {$step <= 0} { error "measure: the record's time does not rise" }
    set previous {}
    foreach time $times {
        if {$previous ne "" && abs($time - $previous - $step) > 1e-3 * $step} {
            error "measure: the record's time step is not uniform at $time"
        }
        set previous $time
    }
    return $step
}

# Magnitudes of bins 0 to N/2 of a record of N = 2^k samples, for which math::fourier takes the FFT.
proc measure::magnitudes {values} {
    set count [llength $values]
    if {![power_of_two $count]} { error "measure: $count samples are not a power of two" }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} { error "measure: sample $value is not numeric" }
    }
    set bins [math::fourier::dft $values]
    set result {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $bins $bin] re im
        lappend result [expr {hypot($re, $im)}]
    }
    return $result
}

# The bin that a harmonic of a coherent tone lands in, folded about the Nyquist bin.
proc measure::harmonic_bin {fundamental_bin harmonic count} {
    set bin [expr {($fundamental_bin * $harmonic) % $count}]
    if {$bin > $count / 2} { set bin [expr {$count - $bin}] }
    return $bin
}

proc measure::check_fundamental {fundamental_bin count} {
    if {![string is integer -strict $fundamental_bin] || $fundamental_bin < 1 || $fundamental_bin >= $count / 2} {
        error "measure: fundamental bin $fundamental_bin lies outside 1 to [expr {$count / 2 - 1}]"
    }
}

# DISTORTION

# THD in dB of a coherent record: the power of the listed harmonics against the fundamental's.
proc measure::thd_db {values fundamental_bin harmonics} {
    set count [llength $values]
    set spectrum [magnitudes $values]
    check_fundamental $fundamental_bin $count
    set fundamental [lindex $spectrum $fundamental_bin]
    if {$fundamental == 0.0} { error "measure: the record holds no fundamental" }
    if {[llength $harmonics] == 0} { error "measure: no harmonics to sum" }
    set power 0.0
    foreach harmonic $harmonics {
        if {![string is integer -strict $harmonic] || $harmonic < 2} { error "measure: harmonic $harmonic is not an integer above 1" }
        set bin [harmonic_bin $fundamental_bin $harmonic $count]
        if {$bin == 0 || $bin == $fundamental_bin} {
            error "measure: harmonic $harmonic folds onto bin $bin"
        }
        set power [expr {$power + pow([lindex $spectrum $bin], 2)}]
    }
    if {$power == 0.0} { error "measure: the harmonics are exactly zero" }
    return [expr {10.0 * log10($power / pow($fundamental, 2))}]
}

# SFDR in dB: the fundamental against the largest other bin from 1 to last_bin.
proc measure::sfdr_db {values fundamental_bin last_bin} {
    set count [llength $values]
    set spectrum [magnitudes $values]
    check_fundamental $fundamental_bin $count
    if {![string is integer -strict $last_bin] || $last_bin < 2 || $last_bin > $count / 2} {
        error "measure: last bin $last_bin lies outside 2 to [expr {$count / 2}]"
    }
    set spur 0.0
    for {set bin 1} {$bin <= $last_bin} {incr bin} {
        if {$bin != $fundamental_bin} { set spur [expr {max($spur, [lindex $spectrum $bin])}] }
    }
    if {$spur == 0.0} { error "measure: no spur up to bin $last_bin" }
    return [expr {20.0 * log10([lindex $spectrum $fundamental_bin] / $spur)}]
}

# Spectrum of a coherent record as {frequency dB} pairs for bins 0 to N/2, relative to the
# fundamental. Empty bins read -400 dB.
proc measure::spectrum_db {values step fundamental_bin} {
    set count [llength $values]
    set spectrum [magnitudes $values]
    check_fundamental $fundamental_bin $count
    set fundamental [lindex $spectrum $fundamental_bin]
    if {$fundamental == 0.0} { error "measure: the record holds no fundamental" }
    set rows {}
    set bin 0
    foreach magnitude $spectrum {
        set level [expr {$magnitude > 0.0 ? 20.0 * log10($magnitude / $fundamental) : -400.0}]
        lappend rows [list [expr {$bin / ($count * $step)}] [expr {max($level, -400.0)}]]
        incr bin
    }
    return $rows
}

# The higher, so worse, of THDs given as a dictionary of range and dB. Returns {dB range}.
proc measure::worst_thd {thds} {
    if {[dict size $thds] == 0} { error "measure: no THD to compare" }
    set worst {}
    dict for {range value} $thds {
        if {![string is double -strict $value] || $value != $value} { error "measure: THD of $range is not numeric" }
        if {$worst eq "" || $value > [lindex $worst 0]} { set worst [list $value $range] }
    }
    return $worst
}

# NOISE

# One-sided power spectral density in V/rtHz by Welch's method: Hann-windowed segments of 2^k
# samples with half overlap, each with its mean removed. Returns {frequency density} pairs.
proc measure::psd {values step segment} {
    set count [llength $values]
    if {![power_of_two $segment]} { error "measure: segment of $segment samples is not a power of two" }
    if {$segment > $count} { error "measure: segment of $segment samples is longer than the record" }
    if {$step <= 0} { error "measure: sample step must be positive" }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} { error "measure: sample $value is not numeric" }
    }
    set pi [expr {acos(-1)}]
    set window {}
    set window_power 0.0
    for {set index 0} {$index < $segment} {incr index} {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $segment)}]
        lappend window $weight
        set window_power [expr {$window_power + $weight * $weight}]
    }

    set hop [expr {$segment / 2}]
    set segments 0
    set half [expr {$segment / 2}]
    for {set bin 0} {$bin <= $half} {incr bin} { set power($bin) 0.0 }
    for {set first 0} {$first + $segment <= $count} {incr first $hop} {
        set piece [lrange $values $first [expr {$first + $segment - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$piece] / double($segment)}]
        set weighted {}
        foreach value $piece weight $window { lappend weighted [expr {($value - $mean) * $weight}] }
        set bins [math::fourier::dft $weighted]
        for {set bin 0} {$bin <= $half} {incr bin} {
            lassign [lindex $bins $bin] re im
            set power($bin) [expr {$power($bin) + $re * $re + $im * $im}]
        }
        incr segments
    }

    set rate [expr {1.0 / $step}]
    set rows {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set sides [expr {$bin == 0 || $bin == $half ? 1.0 : 2.0}]
        set density [expr {$sides * $power($bin) / ($segments * $rate * $window_power)}]
        lappend rows [list [expr {$bin * $rate / $segment}] [expr {sqrt($density)}]]
    }
    return $rows
}

# RMS in V of the noise between two frequencies, from the bins of a density.
proc measure::band_rms {density low high} {
    if {$high <= $low} { error "measure: empty band $low to $high" }
    if {[llength $density] < 2} { error "measure: density has fewer than two bins" }
    set width [expr {[lindex $density 1 0] - [lindex $density 0 0]}]
    set power 0.0
    set bins 0
    foreach row $density {
        lassign $row frequency value
        if {$frequency >= $low && $frequency <= $high} {
            set power [expr {$power + $value * $value * $width}]
            incr bins
        }
    }
    if {$bins == 0} { error "measure: no bin between $low and $high" }
    return [expr {sqrt($power)}]
}
