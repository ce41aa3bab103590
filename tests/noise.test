package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]

proc run_post_noise {record} {
    set folder [makeDirectory noise_run]
    file copy [file join $::cases ngspice_gmin.log] [file join $folder run.log]
    if {$record ne ""} { file copy -force $record [file join $folder noise_devices.txt] }
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $::here .. tcl post_noise.tcl]} result]
    array set ::env $saved
    removeDirectory noise_run
    return [list $code $result]
}

test noise-ranked {contributions are referred through the gain and ranked} -body {
    lassign [run_post_noise [file join $cases noise_devices.txt]] code result
    list $code [lrange [lsearch -all -inline [split $result \n] {* = *}] 0 2]
} -result {0 {{en_xdut_xfe_xota_xm1_nv = 10.000} {en_rbp_nv = 8.000} {en_xdut_xfe_xota_xm3_nv = 6.000}}}

test noise-subentries {sub-entries such as 1overf and _thermal are not listed as devices} -body {
    lassign [run_post_noise [file join $cases noise_devices.txt]] code result
    list [regexp {1overf|thermal} $result] [llength [lsearch -all -inline [split $result \n] {* = *}]]
} -result {0 4}

test noise-garbled {a garbled record fails} -body {
    lindex [run_post_noise [file join $cases garbled.dat]] 0
} -result 1

test noise-missing {a missing record fails} -body {
    lindex [run_post_noise ""] 0
} -result 1

cleanupTests
