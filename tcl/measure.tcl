package require Tcl 8.6

namespace eval measure {
    namespace export *

    # chopping periods of a plateau that settle, that are averaged, and that the ripple spans
    variable settle_periods 4
    variable average_periods 8
    variable ripple_periods 3
}

# TABLES

# The whole text of a file, which must be there; what names the file in the error.
proc measure::read_text {path what} {
    if {![file readable $path]} { error "measure: no $what $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Reads a whitespace table of numbers, as ngspice's wrdata writes it. Every row must have the
# same count of columns, and a row that is not numbers fails the read.
proc measure::read_table {path {columns 0}} {
    set text [read_text $path "data file"]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach field $line {
            if {![string is double -strict $field]} {
                error "measure: $path line $number is not numeric: $line"
            }
            lappend row [expr {double($field)}]
        }
        if {$columns == 0} { set columns [llength $row] }
        if {[llength $row] != $columns} {
            error "measure: $path line $number has [llength $row] columns, not $columns"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "measure: $path holds fewer than two rows" }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows { lappend values [lindex $row $index] }
    return $values
}

# WINDOW AVERAGES

# Time average of a sampled waveform over [start, stop], trapezoidal, with the ends interpolated.
proc measure::window_average {times values start stop} {
    if {[llength $times] != [llength $values]} { error "measure: times and values differ in length" }
    if {$stop <= $start} { error "measure: empty window $start to $stop" }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "measure: window $start to $stop lies outside the record"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {$time < $previous_time} { error "measure: time runs backwards at $time" }
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            if {$right > $left} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set value_left [expr {$previous_value + $slope * ($left - $previous_time)}]
                set value_right [expr {$previous_value + $slope * ($right - $previous_time)}]
                set area [expr {$area + 0.5 * ($value_left + $value_right) * ($right - $left)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($stop - $start)}]
}

# Average over a whole count of chopping periods from start, so the chopping ripple cancels.
proc measure::period_average {times values start period count} {
    if {$period <= 0 || $count < 1 || $count != int($count)} {
        error "measure: need a positive period and a whole count of periods"
    }
    return [window_average $times $values $start [expr {$start + $period * $count}]]
}

# The samples of a waveform from the one at or before start to the one at or after stop, so that a
# window between samples keeps its ends, as {times values}.
proc measure::slice {times values start stop} {
    if {[llength $times] != [llength $values]} { error "measure: times and values differ in length" }
    set first [expr {max(0, [lsearch -bisect -real -increasing $times $start])}]
    set last [lsearch -bisect -real -increasing $times $stop]
    if {$last >= 0 && $last < [llength $times] - 1 && [lindex $times $last] < $stop} { incr last }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# Value of a sampled waveform at a time, linear between the samples around it.
proc measure::value_at {times values time} {
    lassign [slice $times $values $time $time] near_times near_values
    if {[llength $near_times] == 0 || [lindex $near_times 0] > $time || [lindex $near_times end] < $time} {
        error "measure: $time lies outside the record"
    }
    lassign $near_times left right
    lassign $near_values left_value right_value
    if {[llength $near_times] == 1 || $right == $left} { return [expr {double($left_value)}] }
    return [expr {$left_value + ($right_value - $left_value) * ($time - $left) / ($right - $left)}]
}

# Peak-to-peak of a sampled waveform over [start, stop], with the ends interpolated.
proc measure::peak_to_peak {times values start stop} {
    if {$stop <= $start} { error "measure: empty window $start to $stop" }
    set levels [list [value_at $times $values $start] [value_at $times $values $stop]]
    lassign [slice $times $values $start $stop] window_times window_values
    foreach time $window_times value $window_values {
        if {$time > $start && $time < $stop} { lappend levels $value }
    }
    return [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
}

# CHOPPED GAIN AND OFFSET

# Gain in dB from the output plateaus at +step and -step of the input. An output that moves by
# less than the input, in either sense, reads its magnitude (below 0 dB, which fails every gain
# row); an inverted chain with gain, or an output that does not move at all, is an error.
proc measure::chopped_gain_db {out_positive out_negative step} {
    if {$step <= 0} { error "measure: input step must be positive" }
    set gain [expr {($out_positive - $out_negative) / (2.0 * $step)}]
    if {$gain <= -1.0} { error "measure: gain $gain is negative; output plateaus are swapped" }
    if {$gain == 0.0} { error "measure: the output plateaus are equal; the output is flat" }
    return [expr {20.0 * log10(abs($gain))}]
}

# Input-referred offset in uV from the zero-input plateau and the gain in dB.
proc measure::offset_uv {out_zero gain_db} {
    return [expr {1e6 * $out_zero / pow(10.0, $gain_db / 20.0)}]
}

# FREQUENCY RESPONSES

# Frequencies where a magnitude in dB crosses a level, interpolated on a log frequency axis. Each
# crossing is {frequency direction}, with direction down or up as the frequency rises.
proc measure::crossings {frequencies magnitudes_db level} {
    set found {}
    set previous_frequency {}
    foreach frequency $frequencies magnitude $magnitudes_db {
        if {$frequency <= 0} { error "measure: frequency $frequency is not positive" }
        if {$previous_frequency ne ""} {
            set before [expr {$previous_magnitude - $level}]
            set after [expr {$magnitude - $level}]
            if {($before > 0 && $after <= 0) || ($before < 0 && $after >= 0)} {
                set share [expr {$before / ($before - $after)}]
                set log_frequency [expr {log($previous_frequency) + $share * (log($frequency) - log($previous_frequency))}]
                lappend found [list [expr {exp($log_frequency)}] [expr {$before > 0 ? "down" : "up"}]]
            }
        }
        set previous_frequency $frequency
        set previous_magnitude $magnitude
    }
    return $found
}

# Upper and lower -3 dB corners of a band-pass response, against its peak.
proc measure::upper_corner {frequencies magnitudes_db} {
    set peak [tcl::mathfunc::max {*}$magnitudes_db]
    set peak_index [lsearch -exact -real $magnitudes_db $peak]
    set tail_frequencies [lrange $frequencies $peak_index end]
    set tail_magnitudes [lrange $magnitudes_db $peak_index end]
    foreach crossing [crossings $tail_frequencies $tail_magnitudes [expr {$peak - 3.0103}]] {
        if {[lindex $crossing 1] eq "down"} { return [lindex $crossing 0] }
    }
    error "measure: response does not fall 3 dB above its peak"
}

proc measure::lower_corner {frequencies magnitudes_db} {
    set peak [tcl::mathfunc::max {*}$magnitudes_db]
    set peak_index [lsearch -exact -real $magnitudes_db $peak]
    set head_frequencies [lrange $frequencies 0 $peak_index]
    set head_magnitudes [lrange $magnitudes_db 0 $peak_index]
    set corner {}
    foreach crossing [crossings $head_frequencies $head_magnitudes [expr {$peak - 3.0103}]] {
        if {[lindex $crossing 1] eq "up"} { set corner [lindex $crossing 0] }
    }
    if {$corner eq ""} { error "measure: response does not rise 3 dB below its peak" }
    return $corner
}

# LOOP GAIN

# Complex numbers are {re im} pairs.
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} { error "measure: division by zero" }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc measure::cscale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

# Loop gain from Middlebrook's two injections at one break. A series source from the driving side
# (driver) to the loaded side (load) sets v(load) - v(driver) in the first run; a current source into
# the loaded side gives the second run, in which i_source is the branch current of the series source
# (ngspice's sign: into its positive terminal, the loaded side). Then
#   Tv = -v(driver)/v(load), Ti = -i_driver/(i_driver + i_injected) with i_driver = -i_source,
#   T = (Tv Ti - 1)/(Tv + Ti + 2).
proc measure::loop_gain {v_driver v_load i_source i_injected} {
    set tv [cscale [cdiv $v_driver $v_load] -1.0]
    set i_driver [cscale $i_source -1.0]
    set ti [cscale [cdiv $i_driver [cadd $i_driver $i_injected]] -1.0]
    set numerator [cadd [cmul $tv $ti] {-1.0 0.0}]
    set denominator [cadd [cadd $tv $ti] {2.0 0.0}]
    return [cdiv $numerator $denominator]
}

# Phase margin of a return ratio T(f) (positive at low frequency for negative feedback): at each
# frequency where |T| falls through one, 180 degrees plus the unwrapped phase. The worst of all such
# crossings is returned as {margin frequency}.
proc measure::phase_margin {frequencies loop_gains} {
    if {[llength $frequencies] != [llength $loop_gains]} { error "measure: frequencies and loop gains differ in length" }
    set magnitudes {}
    set phases {}
    set offset 0.0
    set previous {}
    foreach value $loop_gains {
        lassign $value re im
        lappend magnitudes [expr {20.0 * log10(hypot($re, $im))}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1) + $offset}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}]; set offset [expr {$offset - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}]; set offset [expr {$offset + 360.0}] }
        }
        lappend phases $phase
        set previous $phase
    }
    set worst {}
    foreach crossing [crossings $frequencies $magnitudes 0.0] {
        lassign $crossing frequency direction
        if {$direction ne "down"} continue
        set phase [interpolate_log $frequencies $phases $frequency]
        set margin [expr {180.0 + $phase}]
        if {$worst eq "" || $margin < [lindex $worst 0]} { set worst [list $margin $frequency] }
    }
    if {$worst eq ""} { error "measure: loop gain never falls through unity" }
    return $worst
}

proc measure::interpolate_log {frequencies values frequency} {
    set previous_frequency {}
    foreach current_frequency $frequencies value $values {
        if {$previous_frequency ne "" && $frequency >= $previous_frequency && $frequency <= $current_frequency} {
            set share [expr {(log($frequency) - log($previous_frequency)) / (log($current_frequency) - log($previous_frequency))}]
            return [expr {$previous_value + $share * ($value - $previous_value)}]
        }
        set previous_frequency $current_frequency
        set previous_value $value
    }
    error "measure: $frequency lies outside the sweep"
}

# FIGURES

# Prints one figure as "name = value", the form the sign-off reads.
proc measure::report {name value {format %.6g}} {
    if {![string is double -strict $value] || $value != $value} { error "measure: $name has no value" }
    puts "$name = [format $format $value]"
}

# PLATEAUS

# Rising crossings of a clock through half its swing give the mean period.
proc measure::clock_period {times clock} {
    set threshold [expr {0.5 * ([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock])}]
    set edges {}
    set previous_time {}
    foreach time $times value $clock {
        if {$previous_time ne "" && $previous_value < $threshold && $value >= $threshold} {
            lappend edges [expr {$previous_time + ($threshold - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {[llength $edges] < 3} { error "measure: fewer than three clock edges" }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

# The longest stretch of samples where the input sits within tolerance of level, as {start end}.
# A step from +vd to -vd passes through zero, so a lone sample there must not count.
proc measure::plateau {times input level tolerance} {
    set found {}
    set longest -1.0
    set start {}
    foreach time $times value $input {
        if {abs($value - $level) <= $tolerance} {
            if {$start eq ""} { set start $time }
            set end $time
            if {$end - $start > $longest} {
                set longest [expr {$end - $start}]
                set found [list $start $end]
            }
        } else {
            set start {}
        }
    }
    if {$found eq ""} { error "measure: the input never sits at $level" }
    return $found
}

# Output average over the last count periods of the plateau at level. The plateau must leave at
# least settle periods before that window, less a twentieth of a period for the input's own edges
# and the sampling of the record.
proc measure::plateau_average {times input output level tolerance period count settle} {
    lassign [plateau $times $input $level $tolerance] start end
    set window_start [expr {$end - $count * $period}]
    if {$window_start < $start + ($settle - 0.05) * $period} {
        error "measure: the plateau at $level is too short to settle and average"
    }
    return [window_average $times $output $window_start $end]
}

# BALANCE POINTS

# The abscissa where a sampled curve crosses zero, linear between the two samples that bracket it.
# The samples must be in rising order of x; a curve that never changes sign has no balance point.
proc measure::zero_crossing {xs ys} {
    if {[llength $xs] != [llength $ys]} { error "measure: x and y differ in length" }
    if {[llength $xs] < 2} { error "measure: fewer than two points" }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "measure: point $x $y is not numeric"
        }
    }
    set previous_x {}
    foreach x $xs y $ys {
        if {$previous_x ne ""} {
            if {$x <= $previous_x} { error "measure: x does not rise at $x" }
            if {$y == 0.0} { return [expr {double($x)}] }
            if {($previous_y < 0) != ($y < 0) && $previous_y != 0.0} {
                return [expr {$previous_x + ($x - $previous_x) * $previous_y / ($previous_y - $y)}]
            }
        } elseif {$y == 0.0} {
            return [expr {double($x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "measure: no zero crossing between $xs"
}

# CHAIN FIGURES

# Half the span of an input that steps between +step and -step.
proc measure::half_span {input} {
    set step [expr {0.5 * ([tcl::mathfunc::max {*}$input] - [tcl::mathfunc::min {*}$input])}]
    if {$step <= 0} { error "measure: the input never leaves its first level" }
    return $step
}

# Chopped gain in dB from the plateaus at +step and -step of the input between start and stop,
# where step is half the input's span inside that window. Each plateau is averaged over its last
# eight chopping periods after at least four to settle.
proc measure::pair_gain_db {times input output period start stop} {
    variable settle_periods
    variable average_periods
    lassign [slice $times $input $start $stop] window_times window_input
    lassign [slice $times $output $start $stop] - window_output
    set inside {}
    foreach time $window_times value $window_input {
        if {$time >= $start && $time <= $stop} { lappend inside $value }
    }
    if {[llength $inside] < 2} { error "measure: the record holds no pair between $start and $stop" }
    set step [half_span $inside]
    set tolerance [expr {1e-3 * $step}]
    foreach {name level} [list positive $step negative [expr {-$step}]] {
        set average($name) [plateau_average $window_times $window_input $window_output $level $tolerance \
            $period $average_periods $settle_periods]
    }
    return [chopped_gain_db $average(positive) $average(negative) $step]
}

# Chopped gain, offset and ripple from a plateau record at zero, +step and -step of the input. The
# ripple is the output's peak-to-peak over the last three chopping periods of the zero plateau.
proc measure::chain_figures {times input output clock} {
    variable settle_periods
    variable average_periods
    variable ripple_periods
    set period [clock_period $times $clock]
    set gain_db [pair_gain_db $times $input $output $period [lindex $times 0] [lindex $times end]]
    set tolerance [expr {1e-3 * [half_span $input]}]
    set zero [plateau_average $times $input $output 0.0 $tolerance $period $average_periods $settle_periods]
    lassign [plateau $times $input 0.0 $tolerance] - zero_end
    set ripple [peak_to_peak $times $output [expr {$zero_end - $ripple_periods * $period}] $zero_end]
    return [dict create gain_db $gain_db offset_uv [offset_uv $zero $gain_db] ripple_pp_v $ripple]
}

# RECOVERY EVENTS

# Events as the recover bench writes them, a line each: name, time, the time at which the virtual
# grounds are read, and the end of the pair of plateaus that follows. Returned as a list of dicts.
proc measure::read_events {path} {
    set text [read_text $path "event file"]
    set events {}
    set names {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 4 || ![regexp {^[a-z_]+$} [lindex $line 0]]} {
            error "measure: $path has a garbled line: $line"
        }
        lassign $line name time settled end
        foreach value [list $time $settled $end] {
            if {![string is double -strict $value]} { error "measure: $path has a garbled line: $line" }
        }
        if {!($time < $settled && $settled < $end)} { error "measure: event $name is out of order: $line" }
        if {$name in $names} { error "measure: event $name appears twice in $path" }
        lappend names $name
        lappend events [dict create name $name time $time settled $settled end $end]
    }
    if {[llength $events] == 0} { error "measure: $path holds no event" }
    return $events
}

# The largest magnitude of the departures of levels from their references, taken pair by pair.
proc measure::worst_departure {levels references} {
    if {[llength $levels] == 0 || [llength $levels] != [llength $references]} {
        error "measure: levels and references do not pair up"
    }
    set worst 0.0
    foreach level $levels reference $references {
        if {![string is double -strict $level] || ![string is double -strict $reference]
                || $level != $level || $reference != $reference} {
            error "measure: level $level or reference $reference is not a number"
        }
        set worst [expr {max($worst, abs($level - $reference))}]
    }
    return $worst
}

# OPERATING POINTS

# How ngspice reached the operating point of each analysis in a run log, in order: direct, gmin,
# source or transient (its fallback), uic for an analysis that skipped it, and failed.
proc measure::operating_points {text} {
    set starts [regexp -all -indices -inline -line {^Doing analysis at TEMP} $text]
    if {[llength $starts] == 0} { error "measure: the log shows no analysis" }
    set methods {}
    foreach start $starts next [lrange $starts 1 end] {
        set last [expr {$next eq "" ? [string length $text] : [lindex $next 0] - 1}]
        set section [string range $text [lindex $start 0] $last]
        if {[string match "*skipped by 'uic'*" $section]} {
            lappend methods uic
        } elseif {[string match "*Transient op started*" $section]} {
            lappend methods [expr {[string match "*Transient op finished successfully*" $section] ? "transient" : "failed"}]
        } elseif {[string match -nocase "*starting source stepping*" $section]} {
            lappend methods [expr {[string match -nocase "*source stepping completed*" $section] ? "source" : "failed"}]
        } elseif {[regexp -nocase {starting (dynamic |true |spice3 )?gmin stepping} $section]} {
            lappend methods [expr {[regexp -nocase {gmin stepping completed} $section] ? "gmin" : "failed"}]
        } else {
            lappend methods direct
        }
    }
    return $methods
}

# Readable lines for the operating points of a run log, one for each run of analyses that reached
# theirs the same way. A failed operating point is an error.
proc measure::operating_point_lines {methods} {
    set words [dict create direct "found directly" gmin "found by gmin stepping" \
        source "found by source stepping" transient "from the transient fallback" \
        uic "none, the analysis starts from its initial conditions (uic)"]
    if {[llength $methods] == 0} { error "measure: no analysis to report" }
    if {[llength $methods] == 1} {
        if {![dict exists $words $methods]} { error "measure: the analysis found no operating point" }
        return [list "operating point: [dict get $words $methods]"]
    }
    set lines {}
    set count [llength $methods]
    set first 0
    for {set index 0} {$index < $count} {incr index} {
        set method [lindex $methods $index]
        if {![dict exists $words $method]} { error "measure: analysis [expr {$index + 1}] found no operating point" }
        if {$index + 1 < $count && [lindex $methods $index+1] eq $method} continue
        if {$first == $index} {
            set heading "operating point of analysis [expr {$index + 1}]"
        } else {
            set joint [expr {$index == $first + 1 ? "and" : "to"}]
            set heading "operating points of analyses [expr {$first + 1}] $joint [expr {$index + 1}]"
        }
        lappend lines "$heading: [dict get $words $method]"
        set first [expr {$index + 1}]
    }
    return $lines
}

# Prints how each analysis of the run in folder reached its operating point, from ngspice's log,
# and returns the methods.
proc measure::report_operating_points {folder} {
    set text [read_text [file join $folder run.log] "run log"]
    set methods [operating_points $text]
    foreach line [operating_point_lines $methods] { puts $line }
    return $methods
}

# The worst departure of the chain's virtual grounds from their vcm in the line "levels at <at>:"
# of a run log, which the chain benches echo.
proc measure::level_departure {text at} {
    set pattern "(?n)^levels at [string map {. \\.} $at]: (.*)$"
    if {![regexp $pattern $text -> line]} { error "measure: the log has no levels at $at" }
    set levels [dict create]
    foreach pair [split [string trim $line]] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> name value] || ![string is double -strict $value] || $value != $value} {
            error "measure: unreadable level '$pair' at $at"
        }
        dict set levels $name $value
    }
    set worst 0.0
    foreach {node reference} {fe_vgp vcm_fe fe_vgn vcm_fe vga_vgp vcm_vga vga_vgn vcm_vga} {
        if {![dict exists $levels $node] || ![dict exists $levels $reference]} {
            error "measure: no $node or $reference in the levels at $at"
        }
        set worst [expr {max($worst, abs([dict get $levels $node] - [dict get $levels $reference]))}]
    }
    return $worst
}

# As report_operating_points, for a bench whose figures are small-signal ones at its operating
# point: a state from ngspice's transient fallback is one the circuit was not brought to, and no
# later part of the run can show that it recovers, so it is an error.
proc measure::require_solved_operating_points {folder} {
    set methods [report_operating_points $folder]
    if {"transient" in $methods} {
        error "measure: an operating point came from ngspice's transient fallback, so no small-signal figure is read from it"
    }
    return $methods
}

# HALF PERIODS

# Averages of a waveform over count successive half periods from start, one value for each half.
proc measure::half_period_averages {times values start period count} {
    if {$period <= 0 || $count < 1 || $count != int($count)} {
        error "measure: need a positive period and a whole count of half periods"
    }
    if {[llength $times] != [llength $values]} { error "measure: times and values differ in length" }
    set averages {}
    set half [expr {0.5 * $period}]
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {$start + $index * $half}]
        set right [expr {$left + $half}]
        lappend averages [window_average {*}[slice $times $values $left $right] $left $right]
    }
    return $averages
}

# Half-differences of successive values, which drop a level common to both halves.
proc measure::half_differences {values} {
    set differences {}
    foreach current [lrange $values 0 end-1] next [lrange $values 1 end] {
        lappend differences [expr {0.5 * ($current - $next)}]
    }
    return $differences
}

# ODD POLYNOMIAL

# Least-squares fit of y = c1 x + c3 x^3 + ... up to the odd order, returned as {c1 c3 ...}. The
# abscissa is scaled to its largest magnitude first, so the normal equations stay well conditioned.
proc measure::odd_fit {xs ys {order 5}} {
    if {$order < 1 || $order != int($order) || $order % 2 == 0} { error "measure: order $order is not odd" }
    if {[llength $xs] != [llength $ys]} { error "measure: x and y differ in length" }
    set unknowns [expr {($order + 1) / 2}]
    if {[llength $xs] < $unknowns} {
        error "measure: [llength $xs] points are fewer than the $unknowns unknowns"
    }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y] || $x != $x || $y != $y} {
            error "measure: point $x $y is not numeric"
        }
    }
    set scale 0.0
    set largest_y 0.0
    foreach x $xs y $ys {
        set scale [expr {max($scale, abs($x))}]
        set largest_y [expr {max($largest_y, abs($y))}]
    }
    if {$scale == 0.0} { error "measure: the input never moves" }
    if {[tcl::mathfunc::max {*}$ys] == [tcl::mathfunc::min {*}$ys]} {
        error "measure: the transfer is flat"
    }

    # normal equations
    for {set row 0} {$row < $unknowns} {incr row} {
        for {set column 0} {$column <= $unknowns} {incr column} { set matrix($row,$column) 0.0 }
    }
    foreach x $xs y $ys {
        set t [expr {double($x) / $scale}]
        set powers {}
        for {set index 0} {$index < $unknowns} {incr index} { lappend powers [expr {pow($t, 2 * $index + 1)}] }
        for {set row 0} {$row < $unknowns} {incr row} {
            set p [lindex $powers $row]
            for {set column 0} {$column < $unknowns} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $p * [lindex $powers $column]}]
            }
            set matrix($row,$unknowns) [expr {$matrix($row,$unknowns) + $p * $y}]
        }
    }

    # elimination with partial pivoting
    set reference $matrix(0,0)
    for {set pivot 0} {$pivot < $unknowns} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $unknowns} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} { set best $row }
        }
        if {abs($matrix($best,$pivot)) <= 1e-12 * $reference} {
            error "measure: the points do not set $unknowns coefficients"
        }
        if {$best != $pivot} {
            for {set column 0} {$column <= $unknowns} {incr column} {
                set swap $matrix($pivot,$column)
                set matrix($pivot,$column) $matrix($best,$column)
                set matrix($best,$column) $swap
            }
        }
        for {set row [expr {$pivot + 1}]} {$row < $unknowns} {incr row} {
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $unknowns} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    for {set row [expr {$unknowns - 1}]} {$row >= 0} {incr row -1} {
        set sum $matrix($row,$unknowns)
        for {set column [expr {$row + 1}]} {$column < $unknowns} {incr column} {
            set sum [expr {$sum - $matrix($row,$column) * $scaled($column)}]
        }
        set scaled($row) [expr {$sum / $matrix($row,$row)}]
    }

    set coefficients {}
    for {set index 0} {$index < $unknowns} {incr index} {
        lappend coefficients [expr {$scaled($index) / pow($scale, 2 * $index + 1)}]
    }

    # A transfer whose linear term moves the output by less than a thousandth of its largest value
    # has no slope to normalise the odd terms by.
    if {abs([lindex $coefficients 0]) * $scale <= 1e-3 * $largest_y} {
        error "measure: the transfer is flat, with no linear slope"
    }
    return $coefficients
}
