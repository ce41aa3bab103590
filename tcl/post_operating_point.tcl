source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::report_operating_points $env(SIGNOFF_DIR)
