source [file join [file dirname [file normalize [info script]]] measure.tcl]

set methods [measure::report_operating_points $env(SIGNOFF_DIR)]

# A state from ngspice's transient fallback counts only once the circuit has left it: by 2 ms
# every virtual ground must be within 0.1 V of its vcm, before any plateau is read.
if {"transient" in $methods} {
    set text [measure::read_text [file join $env(SIGNOFF_DIR) run.log] "run log"]
    set departure [measure::level_departure $text 2m]
    measure::report fallback_departure_v $departure
    if {$departure > 0.1} {
        error "post_chain: the state from the transient fallback has not recovered by 2 ms ($departure V from vcm)"
    }
}

set rows [measure::read_table [file join $env(SIGNOFF_DIR) chain.dat] 6]
set figures [measure::chain_figures [measure::column $rows 0] [measure::column $rows 3] \
    [measure::column $rows 1] [measure::column $rows 5]]
measure::report gain_db [dict get $figures gain_db]
measure::report offset_uv [dict get $figures offset_uv]
measure::report ripple_pp_mv [expr {1e3 * [dict get $figures ripple_pp_v]}]
