package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_post {script folder} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $::here .. tcl $script]} result]
    array set ::env $saved
    return [list $code $result]
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} { return "" }
    return $value
}

# Every value printed under a name, in order.
proc figures {output name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^$name = (\\S+)$" $output] { lappend values $value }
    return $values
}

# A run folder with ngspice's log of a run whose operating point came by gmin stepping.
proc run_folder {name} {
    set folder [makeDirectory $name]
    file copy [file join $::cases ngspice_gmin.log] [file join $folder run.log]
    return $folder
}

# CHAIN RECORD

# Writes a chain record as the chain benches do: time, output, time, vd, time, ph1. The output is
# gain times (vd + offset) behind a 4 mV peak-to-peak chopping ripple. The zero plateau ends at
# zero_end, each step plateau lasts 13 periods, and a spike may set the output 30 mV above its
# level for one sample.
proc write_chain_record {folder gain offset {zero_end 2.6e-3} {period 200e-6} {spike_at -1}} {
    set handle [open [file join $folder chain.dat] w]
    set plateau [expr {13 * $period}]
    set samples [expr {int(round(($zero_end + 2 * $plateau) / 0.5e-6)) + 2}]
    for {set index 0} {$index <= $samples} {incr index} {
        set time [expr {$index * 0.5e-6}]
        set vd [expr {$time <= $zero_end ? 0.0 : ($time <= $zero_end + $plateau ? 40e-6 : -40e-6)}]
        set phase [expr {fmod($time, $period) / $period}]
        set clock [expr {$phase < 0.4995 ? 1.8 : 0.0}]
        set output [expr {$gain * ($vd + $offset) + ($phase < 0.5 ? 2e-3 : -2e-3)}]
        if {$index == int(round($spike_at / 0.5e-6))} { set output [expr {$gain * ($vd + $offset) + 30e-3}] }
        puts $handle "$time $output $time $vd $time $clock"
    }
    close $handle
}

test post-chain-known {80 dB, 3 uV and the 4 mV ripple come back from a synthetic record} -setup {
    set folder [run_folder chain_known]
    write_chain_record $folder 1e4 3e-6
} -body {
    lassign [run_post post_chain.tcl $folder] code output
    list $code [near [figure $output gain_db] 80.0 0.01] [near [figure $output offset_uv] 3.0 0.05] \
        [near [figure $output ripple_pp_mv] 4.0 1e-6] [regexp -line {^operating points of analyses 1 and 2: found by gmin stepping$} $output]
} -cleanup {
    removeDirectory chain_known
} -result {0 1 1 1 1}

test post-chain-halved {a halved chain reads 6 dB low, not within the row} -setup {
    set folder [run_folder chain_halved]
    write_chain_record $folder 5e3 0.0
} -body {
    lassign [run_post post_chain.tcl $folder] code output
    list $code [near [figure $output gain_db] 73.98 0.01]
} -cleanup {
    removeDirectory chain_halved
} -result {0 1}

test post-chain-ripple-window {the ripple window ends with the zero plateau of the record, not at 2.6 ms} -setup {
    set folder [run_folder chain_late]
    # The spike at 2.35 ms lies in 2.0 to 2.6 ms but before the last three periods, 2.4 to 3.0 ms.
    write_chain_record $folder 1e4 0.0 3.0e-3 200e-6 2.35e-3
} -body {
    lassign [run_post post_chain.tcl $folder] code output
    list $code [near [figure $output ripple_pp_mv] 4.0 1e-6]
} -cleanup {
    removeDirectory chain_late
} -result {0 1}

test post-chain-ripple-period {the ripple window is three of the record's own periods} -setup {
    set folder [run_folder chain_slow]
    # With a 250 us period the last three periods start at 2.25 ms, so the spike counts.
    write_chain_record $folder 1e4 0.0 3.0e-3 250e-6 2.35e-3
} -body {
    lassign [run_post post_chain.tcl $folder] code output
    list $code [near [figure $output ripple_pp_mv] 32.0 1e-6]
} -cleanup {
    removeDirectory chain_slow
} -result {0 1}

test post-chain-inverted {an inverting chain is refused, not printed as a gain} -setup {
    set folder [run_folder chain_inverted]
    write_chain_record $folder -1e4 0.0
} -body {
    lassign [run_post post_chain.tcl $folder] code output
    list $code [regexp {gain_db =} $output]
} -cleanup {
    removeDirectory chain_inverted
} -result {1 0}

test post-chain-garbled {a garbled record fails} -setup {
    set folder [run_folder chain_garbled]
    file copy [file join $cases garbled.dat] [file join $folder chain.dat]
} -body {
    lindex [run_post post_chain.tcl $folder] 0
} -cleanup {
    removeDirectory chain_garbled
} -result 1

test post-chain-missing {a missing record fails} -setup {
    set folder [run_folder chain_missing]
} -body {
    lindex [run_post post_chain.tcl $folder] 0
} -cleanup {
    removeDirectory chain_missing
} -result 1

test post-chain-no-log {a run without ngspice's log fails} -setup {
    set folder [makeDirectory chain_no_log]
    write_chain_record $folder 1e4 0.0
} -body {
    lindex [run_post post_chain.tcl $folder] 0
} -cleanup {
    removeDirectory chain_no_log
} -result 1

# AC RECORD

proc bandpass_db {frequency low high gain_db} {
    set highpass [expr {($frequency / $low) / hypot(1.0, $frequency / $low)}]
    set lowpass [expr {1.0 / hypot(1.0, $frequency / $high)}]
    expr {$gain_db + 20.0 * log10($highpass * $lowpass)}
}

proc write_ac_record {folder} {
    set handle [open [file join $folder ac.dat] w]
    for {set exponent -3.0} {$exponent <= 8.0} {set exponent [expr {$exponent + 0.05}]} {
        set frequency [expr {pow(10.0, $exponent)}]
        set front_end [bandpass_db $frequency 20.0 300e3 40.0]
        set vga [bandpass_db $frequency 40.0 500e3 40.0]
        set chain [expr {$front_end + $vga}]
        puts $handle "$frequency $front_end $frequency $vga $frequency $chain"
    }
    close $handle
}

test post-ac-corners {stage bandwidths and the cascaded high-pass corner} -setup {
    set folder [run_folder ac_run]
    write_ac_record $folder
} -body {
    lassign [run_post post_ac.tcl $folder] code output
    # first-order high-pass corners at 20 Hz and 40 Hz in cascade give a -3 dB point at 47.8 Hz
    list $code [near [figure $output bw_fe] 300e3 3e3] [near [figure $output bw_vga] 500e3 5e3] \
        [near [figure $output hp] 47.8 0.5] [near [figure $output hp_fe] 20.0 0.2]
} -cleanup {
    removeDirectory ac_run
} -result {0 1 1 1 1}

test post-ac-ragged {a record with a missing column fails} -setup {
    set folder [run_folder ac_ragged]
    set handle [open [file join $folder ac.dat] w]
    puts $handle "1 0 1 0 1 0\n10 0 10 0 10"
    close $handle
} -body {
    lindex [run_post post_ac.tcl $folder] 0
} -cleanup {
    removeDirectory ac_ragged
} -result 1

# LOOP RECORDS

# Records of both injections for a loop whose driver is e = -G v(load) behind Zs into Zl, with
# G = unity / (jf (1 + jf / pole)), so that T = G Zl / (Zs + Zl) has a known margin.
proc write_loop_case {folder case unity pole} {
    set zs {1000.0 0.0}
    set zl {1000.0 0.0}
    set voltage [open [file join $folder ${case}_v.dat] w]
    set current [open [file join $folder ${case}_i.dat] w]
    for {set exponent 1.0} {$exponent <= 9.0} {set exponent [expr {$exponent + 0.02}]} {
        set frequency [expr {pow(10.0, $exponent)}]
        set g [measure::cdiv [list 0.0 [expr {-2.0 * $unity / $frequency}]] [list 1.0 [expr {$frequency / $pole}]]]
        set one_plus_g [measure::cadd $g {1.0 0.0}]
        set i [measure::cdiv {1.0 0.0} [measure::cadd $zs [measure::cmul $one_plus_g $zl]]]
        set v_load [measure::cmul $zl $i]
        set v_driver [measure::cadd $v_load {-1.0 0.0}]
        set v_node [measure::cdiv {1.0 0.0} [measure::cadd [measure::cdiv $one_plus_g $zs] [measure::cdiv {1.0 0.0} $zl]]]
        set i_source [measure::cdiv [measure::cmul $one_plus_g $v_node] $zs]
        puts $voltage "$frequency [join $v_driver] $frequency [join $v_load]"
        puts $current "$frequency [join $i_source]"
    }
    close $voltage
    close $current
}

test post-loop-margins {each case gives its own margin, and they are not mixed up} -setup {
    set folder [run_folder loop_run]
    # T = unity / (jf (1 + jf / pole)) after the halving by Zl / (Zs + Zl)
    write_loop_case $folder dm_high [expr {sqrt(2.0) * 1e6}] 1e6
    write_loop_case $folder dm_low 1e5 1e12
    write_loop_case $folder cm_high [expr {1e6 / cos(30.0 * acos(-1) / 180.0)}] [expr {1e6 / tan(30.0 * acos(-1) / 180.0)}]
} -body {
    lassign [run_post post_loop.tcl $folder] code output
    list $code [near [figure $output pm_high] 45.0 0.5] [near [figure $output pm_low] 90.0 0.5] \
        [near [figure $output pm_cm] 60.0 0.5]
} -cleanup {
    removeDirectory loop_run
} -result {0 1 1 1}

test post-loop-missing-case {a missing current record fails} -setup {
    set folder [run_folder loop_missing]
    write_loop_case $folder dm_high 1e6 1e6
    write_loop_case $folder dm_low 1e6 1e6
    write_loop_case $folder cm_high 1e6 1e6
    file delete [file join $folder cm_high_i.dat]
} -body {
    lindex [run_post post_loop.tcl $folder] 0
} -cleanup {
    removeDirectory loop_missing
} -result 1

cleanupTests
