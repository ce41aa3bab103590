source [file join [file dirname [file normalize [info script]]] measure.tcl]

set rows [measure::read_table [file join $env(SIGNOFF_DIR) chain.dat] 6]
set figures [measure::chain_figures [measure::column $rows 0] [measure::column $rows 3] \
    [measure::column $rows 1] [measure::column $rows 5]]
measure::report gain_db [dict get $figures gain_db]
measure::report offset_uv [dict get $figures offset_uv]
