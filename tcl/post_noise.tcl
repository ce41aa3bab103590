source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::require_solved_operating_points $env(SIGNOFF_DIR)

# Input-referred noise of each device at the one frequency of the run, largest first. The record is
# ngspice's "print all" of the noise1 plot; contributions are output densities in V/rtHz.
proc device_contributions {path} {
    if {![file readable $path]} { error "post_noise: no record $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set values [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "post_noise: unparsed line: $line"
        }
        dict set values $name $value
    }
    foreach total {onoise_spectrum inoise_spectrum} {
        if {![dict exists $values $total]} { error "post_noise: record has no $total" }
    }
    set input [dict get $values inoise_spectrum]
    if {$input <= 0} { error "post_noise: input noise is not positive" }
    set gain [expr {[dict get $values onoise_spectrum] / $input}]

    set devices {}
    dict for {name value} $values {
        if {[regexp {^onoise\.m\.(.+)\.m[^.]+$} $name -> device]
                || [regexp {^onoise_r\.(.+)\.rbody$} $name -> device]
                || [regexp {^onoise_(r[^._]+)$} $name -> device]} {
            lappend devices [list [string map {. _} $device] [expr {1e9 * $value / $gain}]]
        }
    }
    if {[llength $devices] == 0} { error "post_noise: record names no device" }
    return [lsort -real -decreasing -index 1 $devices]
}

foreach device [lrange [device_contributions [file join $env(SIGNOFF_DIR) noise_devices.txt]] 0 11] {
    lassign $device name density
    measure::report en_${name}_nv $density %.3f
}
