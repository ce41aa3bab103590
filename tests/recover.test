package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# RECORD
# The recover bench's timeline: the phases start at 2 ms and each event is followed by 2 ms at
# vd = 0, 2.4 ms at +40 uV and 2.4 ms at -40 uV. The overload of 800 uV fills the 2 ms before its
# event, and the range pin is low from range_low to range_high.
set timeline {ramp 2.0e-3 cm_up 8.8e-3 cm_down 15.6e-3 overload 24.4e-3 range_low 31.2e-3 range_high 38.0e-3}
set recovery 2e-3
set plateau 2.4e-3

proc event_at {time} {
    set found {}
    foreach {name start} $::timeline {
        if {$time >= $start} { set found $name }
    }
    return $found
}

proc input_at {time} {
    if {$time >= 22.4e-3 && $time < 24.4e-3} { return 800e-6 }
    set event [event_at $time]
    if {$event eq ""} { return 0.0 }
    set since [expr {$time - [dict get $::timeline $event]}]
    if {$since < $::recovery} { return 0.0 }
    if {$since < $::recovery + $::plateau} { return 40e-6 }
    if {$since < $::recovery + 2 * $::plateau} { return -40e-6 }
    return 0.0
}

# Writes recover.dat and events.txt as the deck does, sampled every microsecond. gains holds the
# chain's gain after each event; departures holds each event's {fe_vgp fe_vgn vga_vgp vga_vgn}
# departures from vcm, held from the event to the next; offsets holds a differential DC at the VGA
# output for the events it names.
proc write_recover_case {folder gains departures {offsets {}}} {
    set record [open [file join $folder recover.dat] w]
    for {set index 0} {$index <= 44801} {incr index} {
        set time [expr {$index * 1e-6}]
        set event [event_at $time]
        set vd [input_at $time]
        set running [expr {$time >= 2e-3}]
        set phase [expr {fmod($time - 2e-3, 200e-6) / 200e-6}]
        set clock [expr {$running && $phase < 0.4995 ? 1.8 : 0.0}]
        set range [expr {$time >= 31.2e-3 && $time < 38.0e-3 ? 0.0 : 1.8}]
        set gain [expr {$event eq "" ? 0.0 : [dict get $gains $event]}]
        set ripple [expr {$running ? ($phase < 0.5 ? 2e-3 : -2e-3) : 0.0}]
        set output [expr {max(-1.0, min(1.0, $gain * $vd)) + $ripple}]
        lassign [expr {$event eq "" ? {0.3 0.3 0.2 0.2} : [dict get $departures $event]}] fe_p fe_n vga_p vga_n
        set offset [expr {[dict exists $offsets $event] ? [dict get $offsets $event] : 0.0}]
        set levels [list [expr {0.6 + $fe_p}] [expr {0.6 + $fe_n}] 0.6 [expr {0.81 + $vga_p}] [expr {0.81 + $vga_n}] 0.81 \
            [expr {0.81 + 0.5 * ($output + $offset)}] [expr {0.81 - 0.5 * ($output + $offset)}]]
        puts $record "$time $output $vd $clock $range [join $levels]"
    }
    close $record
    set events [open [file join $folder events.txt] w]
    foreach {name start} $::timeline {
        puts $events "$name $start [expr {$start + $::recovery}] [expr {$start + $::recovery + 2 * $::plateau}]"
    }
    close $events
}

proc uniform {value} {
    set all {}
    foreach {name -} $::timeline { lappend all $name $value }
    return $all
}

proc run_post_recover {folder} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $::here .. tcl post_recover.tcl]} result]
    array set ::env $saved
    return [list $code $result]
}

proc figures {output name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^$name = (\\S+)$" $output] { lappend values $value }
    return $values
}

proc all_near {values expected tolerance} {
    set verdicts {}
    foreach value $values { lappend verdicts [near $value $expected $tolerance] }
    return $verdicts
}

# PAIR GAIN

proc pair_record {gain overload} {
    set times {}
    set input {}
    set output {}
    for {set index 0} {$index <= 8000} {incr index} {
        set time [expr {$index * 1e-6}]
        set vd [expr {$time < 1e-3 ? $overload : ($time < 3e-3 ? 0.0 : ($time < 5.4e-3 ? 40e-6 : ($time < 7.8e-3 ? -40e-6 : 0.0)))}]
        lappend times $time
        lappend input $vd
        lappend output [expr {$gain * $vd + (fmod($time, 200e-6) < 100e-6 ? 2e-3 : -2e-3)}]
    }
    return [list $times $input $output]
}

test pair-gain-known {a gain of 10,000 reads 80 dB from the pair in its window} -body {
    lassign [pair_record 1e4 0.0] times input output
    near [measure::pair_gain_db $times $input $output 200e-6 3e-3 7.8e-3] 80.0 0.001
} -result 1

test pair-gain-halved {half the gain reads 6 dB less, outside any row} -body {
    lassign [pair_record 5e3 0.0] times input output
    near [measure::pair_gain_db $times $input $output 200e-6 3e-3 7.8e-3] 73.979 0.001
} -result 1

test pair-gain-swapped {an inverted chain fails} -body {
    lassign [pair_record -1e4 0.0] times input output
    measure::pair_gain_db $times $input $output 200e-6 3e-3 7.8e-3
} -returnCodes error -match glob -result {*swapped*}

test pair-gain-overload-outside {an overload before the window does not set the step} -body {
    lassign [pair_record 1e4 800e-6] times input output
    near [measure::pair_gain_db $times $input $output 200e-6 3e-3 7.8e-3] 80.0 0.001
} -result 1

test pair-gain-empty {a window with no pair fails} -body {
    lassign [pair_record 1e4 0.0] times input output
    measure::pair_gain_db $times $input $output 200e-6 1e-3 2.9e-3
} -returnCodes error -match glob -result {*never leaves*}

# WORST DEPARTURE

test departure-worst-last {the largest departure is taken when it comes last} -body {
    near [measure::worst_departure {0.61 0.59 0.80 0.95} {0.6 0.6 0.81 0.81}] 0.14 1e-12
} -result 1

test departure-worst-first {the largest departure is taken when it comes first, below its vcm} -body {
    near [measure::worst_departure {0.30 0.59 0.80 0.82} {0.6 0.6 0.81 0.81}] 0.3 1e-12
} -result 1

test departure-unpaired {levels without a reference each fail} -body {
    measure::worst_departure {0.61 0.59 0.80} {0.6 0.6}
} -returnCodes error -match glob -result {*do not pair*}

test departure-garbled {a level that is not a number fails} -body {
    measure::worst_departure {0.61 nan} {0.6 0.6}
} -returnCodes error -match glob -result {*not a number*}

# EVENTS

proc events_file {text} {
    set path [makeFile $text events_case.txt]
    return $path
}

test events-read {events come back in order with their times} -body {
    set events [measure::read_events [events_file "ramp 0.002 0.004 0.0088\ncm_up 0.0088 0.0108 0.0156\n"]]
    list [llength $events] [dict get [lindex $events 1] name] [dict get [lindex $events 1] settled]
} -cleanup {
    removeFile events_case.txt
} -result {2 cm_up 0.0108}

test events-garbled {a line with a missing time fails} -body {
    measure::read_events [events_file "ramp 0.002 0.004\n"]
} -cleanup {
    removeFile events_case.txt
} -returnCodes error -match glob -result {*garbled*}

test events-word {a time that is not a number fails} -body {
    measure::read_events [events_file "ramp 0.002 soon 0.0088\n"]
} -cleanup {
    removeFile events_case.txt
} -returnCodes error -match glob -result {*garbled*}

test events-order {an event read before it happens fails} -body {
    measure::read_events [events_file "ramp 0.004 0.002 0.0088\n"]
} -cleanup {
    removeFile events_case.txt
} -returnCodes error -match glob -result {*out of order*}

test events-twice {an event named twice fails} -body {
    measure::read_events [events_file "ramp 0.002 0.004 0.0088\nramp 0.0088 0.0108 0.0156\n"]
} -cleanup {
    removeFile events_case.txt
} -returnCodes error -match glob -result {*twice*}

test events-missing {a missing event file fails} -body {
    measure::read_events [file join $cases no_such_events.txt]
} -returnCodes error -match glob -result {*no event file*}

# POST SCRIPT

test post-recover-known {five high-range gains, the low-range gain and six departures, each printed} -setup {
    set folder [makeDirectory recover_known]
    set gains [uniform 1e4]
    dict set gains range_low 1e3
    set departures [uniform {0.01 -0.02 0.03 0.0}]
    dict set departures overload {0.01 -0.02 0.03 -0.25}
    write_recover_case $folder $gains $departures
} -body {
    lassign [run_post_recover $folder] code output
    list $code [all_near [figures $output gain_db] 80.0 0.001] [all_near [figures $output gain_low_db] 60.0 0.001] \
        [figures $output vg_dev_v] [llength [regexp -all -inline -line {^[a-z_]+ at [0-9.]+ ms and [0-9.]+ ms: fe_vgp } $output]]
} -cleanup {
    removeDirectory recover_known
} -result {0 {1 1 1 1 1} 1 {0.03 0.03 0.03 0.25 0.03 0.03} 6}

test post-recover-vga-dc {the VGA output DC after each recovery reads its magnitude in mV} -setup {
    set folder [makeDirectory recover_dc]
    set gains [uniform 1e4]
    dict set gains range_low 1e3
    write_recover_case $folder $gains [uniform {0.0 0.0 0.0 0.0}] {cm_up 0.3 overload -0.05}
} -body {
    lassign [run_post_recover $folder] code output
    set values {}
    foreach value [figures $output vga_dc_mv] { lappend values [format %.1f $value] }
    list $code $values
} -cleanup {
    removeDirectory recover_dc
} -result {0 {0.0 300.0 0.0 50.0 0.0 0.0}}

test post-recover-one-short {a gain 6 dB short after one event is printed as such} -setup {
    set folder [makeDirectory recover_short]
    set gains [uniform 1e4]
    dict set gains range_low 1e3
    dict set gains cm_down 5e3
    write_recover_case $folder $gains [uniform {0.0 0.0 0.0 0.0}]
} -body {
    lassign [run_post_recover $folder] code output
    list $code [all_near [figures $output gain_db] 80.0 0.001]
} -cleanup {
    removeDirectory recover_short
} -result {0 {1 1 0 1 1}}

test post-recover-inverted {an inverted pair fails the run, and the other events still print} -setup {
    set folder [makeDirectory recover_inverted]
    set gains [uniform 1e4]
    dict set gains range_low 1e3
    dict set gains cm_up -1e4
    write_recover_case $folder $gains [uniform {0.0 0.0 0.0 0.0}]
} -body {
    lassign [run_post_recover $folder] code output
    list $code [llength [figures $output gain_db]] [llength [figures $output vg_dev_v]] [regexp {cm_up: .*swapped} $output]
} -cleanup {
    removeDirectory recover_inverted
} -result {1 4 6 1}

test post-recover-garbled {a garbled record fails} -setup {
    set folder [makeDirectory recover_garbled]
    write_recover_case $folder [uniform 1e4] [uniform {0.0 0.0 0.0 0.0}]
    file copy -force [file join $cases garbled.dat] [file join $folder recover.dat]
} -body {
    lindex [run_post_recover $folder] 0
} -cleanup {
    removeDirectory recover_garbled
} -result 1

test post-recover-no-events {a run without its event file fails} -setup {
    set folder [makeDirectory recover_no_events]
    write_recover_case $folder [uniform 1e4] [uniform {0.0 0.0 0.0 0.0}]
    file delete [file join $folder events.txt]
} -body {
    lindex [run_post_recover $folder] 0
} -cleanup {
    removeDirectory recover_no_events
} -result 1

cleanupTests
