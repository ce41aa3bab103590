source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::require_solved_operating_points $env(SIGNOFF_DIR)

# Record: held offset of the virtual grounds from vcm, then the mean current that the elements of
# the front end and of the VGA drive into their virtual grounds at that offset.
set rows [measure::read_table [file join $env(SIGNOFF_DIR) rectify.dat] 3]
set offsets [measure::column $rows 0]

# A floating virtual ground settles where the elements drive no mean current.
foreach {stage column} {fe 1 vga 2} {
    set shift [measure::zero_crossing $offsets [measure::column $rows $column]]
    measure::report ${stage}_shift_mv [expr {1e3 * abs($shift)}]
}
