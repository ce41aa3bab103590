source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::require_solved_operating_points $env(SIGNOFF_DIR)

# Record: frequency and dB magnitude of the front end, the VGA and the chain to the VGA output.
set rows [measure::read_table [file join $env(SIGNOFF_DIR) ac.dat] 6]
set frequencies [measure::column $rows 0]

measure::report bw_fe [measure::upper_corner $frequencies [measure::column $rows 1]]
measure::report bw_vga [measure::upper_corner $frequencies [measure::column $rows 3]]
measure::report hp [measure::lower_corner $frequencies [measure::column $rows 5]]
measure::report hp_fe [measure::lower_corner $frequencies [measure::column $rows 1]]
measure::report hp_vga [measure::lower_corner $frequencies [measure::column $rows 3]]
