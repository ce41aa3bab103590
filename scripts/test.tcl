set passed 0
set failed 0

# MEASUREMENT TESTS
set status [catch {exec tclsh tests/all.tcl 2>@1} output]
puts $output
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total unit_passed skipped unit_failed]} {
    puts "tcltest printed no totals"
    incr failed
} else {
    incr passed $unit_passed
    incr failed $unit_failed
    if {$skipped > 0} { incr failed $skipped }
}

# MODEL TESTBENCH
# verchop_tb in Icarus and in Verilator, and the parameter files that must stop the model
if {[catch {exec make model-check >@stdout 2>@1}]} {
    puts "make model-check: failed"
    incr failed
} else {
    incr passed
}

# SIGN-OFF
foreach config $argv {
    set status [catch {exec signoff run $config >@stdout 2>@1} message]
    set verdict ""
    set report [file join build signoff [file rootname [file tail $config]] report.json]
    if {[file exists $report]} {
        set handle [open $report]
        regexp {"verdict"\s*:\s*"([A-Z]+)"} [read $handle] -> verdict
        close $handle
    }
    puts "signoff run $config: [expr {$verdict eq "" ? "no verdict" : "SIGNOFF $verdict"}]"
    if {$verdict in {PASS OPEN} && $status == 0} { incr passed } else { incr failed }
}
if {[llength $argv] == 0} {
    puts "no configuration given"
    incr failed
}

# DATASHEET
# written from this run into build/, so the committed datasheet stays as it was made
set sheet build/datasheet/check
file mkdir $sheet
file copy -force doc/frontend_layout.png $sheet
if {[catch {exec tclsh scripts/datasheet.tcl --doc $sheet --work build/datasheet/work >@stdout 2>@1}]} {
    puts "datasheet from this run: failed"
    incr failed
} else {
    puts "datasheet from this run: $sheet/datasheet.md"
    incr passed
}

# OPEN ITEMS
puts "\nsignoff/pending:"
set handle [open signoff/pending]
puts [string trimright [read $handle]]
close $handle

puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
