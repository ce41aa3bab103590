package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tcl measure.tcl]

proc log_methods {name} {
    measure::operating_points [measure::read_text [file join $::cases $name] log]
}

# METHODS FROM NGSPICE'S LOG

test methods-direct {an operating point with no note was found directly} -body {
    log_methods ngspice_direct.log
} -result direct

test methods-gmin {gmin stepping that fails its dynamic form and completes its true form} -body {
    log_methods ngspice_gmin.log
} -result {gmin gmin}

test methods-source {source stepping} -body {
    log_methods ngspice_source.log
} -result source

test methods-transient {the transient fallback} -body {
    log_methods ngspice_transient.log
} -result transient

test methods-uic {a hold run: two solved operating points, then a start from uic} -body {
    log_methods ngspice_hold.log
} -result {gmin gmin uic}

test methods-failed {a transient fallback that fails is not read as found} -body {
    log_methods ngspice_failed.log
} -result failed

test methods-no-analysis {a log with no analysis fails} -body {
    log_methods garbled.dat
} -returnCodes error -match glob -result {*no analysis*}

# READABLE LINES

test lines-single {one analysis gives one plain line} -body {
    measure::operating_point_lines transient
} -result {{operating point: from the transient fallback}}

test lines-grouped {analyses that reached theirs the same way share a line} -body {
    measure::operating_point_lines {gmin gmin gmin uic}
} -result {{operating points of analyses 1 to 3: found by gmin stepping} {operating point of analysis 4: none, the analysis starts from its initial conditions (uic)}}

test lines-interleaved {a different method between two alike keeps its own line} -body {
    measure::operating_point_lines {gmin source gmin gmin}
} -result {{operating point of analysis 1: found by gmin stepping} {operating point of analysis 2: found by source stepping} {operating points of analyses 3 and 4: found by gmin stepping}}

test lines-failed {a failed operating point is an error, not a line} -body {
    measure::operating_point_lines {gmin failed}
} -returnCodes error -match glob -result {*analysis 2 found no operating point*}

# POST SCRIPT

proc run_post_operating_point {log} {
    set folder [makeDirectory operating_point_run]
    if {$log ne ""} { file copy [file join $::cases $log] [file join $folder run.log] }
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $::here .. tcl post_operating_point.tcl]} result]
    array set ::env $saved
    removeDirectory operating_point_run
    return [list $code $result]
}

test post-hold {the hold bench's log gives its two lines and no figure} -body {
    run_post_operating_point ngspice_hold.log
} -result {0 {operating points of analyses 1 and 2: found by gmin stepping
operating point of analysis 3: none, the analysis starts from its initial conditions (uic)}}

test post-missing {a run folder without ngspice's log fails} -body {
    lindex [run_post_operating_point ""] 0
} -result 1

test post-failed {a log whose operating point failed fails} -body {
    lindex [run_post_operating_point ngspice_failed.log] 0
} -result 1

# SMALL-SIGNAL BENCHES

test solved-gmin {a small-signal bench takes operating points found by gmin stepping} -body {
    set folder [makeDirectory solved_run]
    file copy -force [file join $::cases ngspice_gmin.log] [file join $folder run.log]
    set methods [measure::require_solved_operating_points $folder]
    removeDirectory solved_run
    set methods
} -output {operating points of analyses 1 and 2: found by gmin stepping
} -result {gmin gmin}

test solved-transient {a small-signal bench whose operating point came from the transient fallback fails} -body {
    set folder [makeDirectory solved_run]
    file copy -force [file join $::cases ngspice_transient.log] [file join $folder run.log]
    set code [catch {measure::require_solved_operating_points $folder} result]
    removeDirectory solved_run
    list $code $result
} -output {operating point: from the transient fallback
} -result {1 {measure: an operating point came from ngspice's transient fallback, so no small-signal figure is read from it}}

# RECOVERY FROM THE FALLBACK

set chain_log "levels at 1u: fe_vgp=1.12 fe_vgn=1.12 vcm_fe=0.6 vga_vgp=-0.23 vga_vgn=-0.23 vcm_vga=0.81
levels at 2m: fe_vgp=0.62 fe_vgn=0.61 vcm_fe=0.6 vga_vgp=0.78 vga_vgn=0.8 vcm_vga=0.81
levels at 7.75m: fe_vgp=0.6 fe_vgn=0.6 vcm_fe=0.6 vga_vgp=0.81 vga_vgn=0.81 vcm_vga=0.81
"

test departure-start {the worst departure of the start levels is the VGA's} -body {
    format %.3f [measure::level_departure $chain_log 1u]
} -result 1.040

test departure-2ms {the levels at 2 ms, with 1u and 7.75m beside them} -body {
    format %.3f [measure::level_departure $chain_log 2m]
} -result 0.030

test departure-missing {a log without the asked time fails} -body {
    measure::level_departure $chain_log 3m
} -returnCodes error -match glob -result {*no levels at 3m*}

test departure-unreadable {a level that is not a number fails} -body {
    measure::level_departure "levels at 2m: fe_vgp=nan fe_vgn=0.6 vcm_fe=0.6 vga_vgp=0.8 vga_vgn=0.8 vcm_vga=0.8" 2m
} -returnCodes error -match glob -result {*unreadable level*}

test departure-node-missing {levels without a VGA virtual ground fail} -body {
    measure::level_departure "levels at 2m: fe_vgp=0.6 fe_vgn=0.6 vcm_fe=0.6 vcm_vga=0.8" 2m
} -returnCodes error -match glob -result {*no vga_vgp*}

cleanupTests
