source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::require_solved_operating_points $env(SIGNOFF_DIR)

# Each case has a voltage-injection record (frequency, v(ota side), v(loaded side)) and a
# current-injection record (frequency, i of the series source), all complex, 1 A injected.
proc case_margin {folder case} {
    set voltages [measure::read_table [file join $folder ${case}_v.dat] 6]
    set currents [measure::read_table [file join $folder ${case}_i.dat] 3]
    if {[llength $voltages] != [llength $currents]} { error "post_loop: $case records differ in length" }
    set frequencies {}
    set gains {}
    foreach voltage $voltages current $currents {
        lassign $voltage frequency driver_re driver_im check load_re load_im
        if {abs([lindex $current 0] - $frequency) > 1e-6 * $frequency} { error "post_loop: $case sweeps differ" }
        lappend frequencies $frequency
        lappend gains [measure::loop_gain [list $driver_re $driver_im] [list $load_re $load_im] \
            [lrange $current 1 2] {1.0 0.0}]
    }
    return [measure::phase_margin $frequencies $gains]
}

# Pairs of figure and case come from the command line; the chain's loop benches take all three.
set cases [expr {$argc > 0 ? $argv : {pm_high dm_high pm_low dm_low pm_cm cm_high}}]
if {[llength $cases] % 2} { error "post_loop: figures and cases must come in pairs: $cases" }
foreach {figure case} $cases {
    lassign [case_margin $env(SIGNOFF_DIR) $case] margin frequency
    measure::report $figure $margin %.2f
    measure::report ${figure}_unity_hz $frequency
}
