source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model_bench: $name is not set"
        exit 1
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set corner $env(SIGNOFF_CORNER)

set env(OMP_NUM_THREADS) 1

set chopping_period 200e-6
set full_scale_input [dict create high 80e-6 low 0.8e-3]
set full_scale_vga [dict create high 8e-3 low 80e-3]
set range_level [dict create high "{vdd}" low 0]

# COHERENT SINE
# 2^14 samples of 6.25 us hold 512 chopping periods and 11 cycles of the sine. The model's sine
# starts with its record, and the start transient of the 1 kHz low-pass reads about -69 dB in
# every low bin, so the run goes 512 samples (3.2 ms, 20 time constants) longer and only the last
# 2^14 samples are analysed.
set sine_samples 16384
set sine_step 6.25e-6
set sine_bin 11
set sine_settle 0.03
set sine_discard 512

# VGA TRANSFER SCHEDULE
# in chopping periods
set transfer_levels {0.125 0.25 0.375 0.5 0.625 0.75 0.875 1.0 1.125 1.25}
set transfer_lead 1
set transfer_settle 2
set transfer_average 3

# RUNNING

proc elapsed {start} {
    format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A deck on the corner's header and netlist, with the project's levels above the cells.
proc write_deck {name title range body {cm_shift 0}} {
    global root folder env range_level
    set lines [list $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".param range_level=[dict get $range_level $range] cm_shift=$cm_shift cm_step=0 supply_start={vdd}" \
        ".include [file join $root spice vga.spice]" \
        ".include [file join $root spice verchop.spice]"]
    lappend lines {*}$body .end
    write_text [file join $folder $name.sp] "[join $lines \n]\n"
}

# Control lines ahead of a fixture's own, which run first. Records get ten digits, as in signoff's
# own runs.
proc control_settings {settings} {
    set lines [list .control "set numdgt=10"]
    dict for {name value} $settings { lappend lines "set $name = $value" }
    lappend lines .endc
    return $lines
}

# Runs a deck in batch in the run folder. Its log must hold no error and every record it names
# must be written afresh. ngspice's output is line-buffered, as in signoff's own runs, so that its
# notes on the operating point stand in the log after the analysis that they belong to.
proc run_ngspice {name records} {
    global folder
    foreach record $records { file delete -force [file join $folder $record] }
    set log [file join $folder $name.log]
    set start [clock milliseconds]
    if {[catch {exec -ignorestderr stdbuf -oL ngspice -b [file join $folder $name.sp] >& $log} message]} {
        error "ngspice $name.sp failed ($message), see $log"
    }
    set text [read_text $log]
    foreach pattern {{(?in)^\s*error\M.*$} {(?in)^.*timestep too small.*$} {(?in)^.*simulation\(s\) aborted.*$}
            {(?in)^.*no such vector.*$} {(?in)^.*(measure|meas).*failed.*$}} {
        if {[regexp $pattern $text line]} { error "ngspice $name.sp: $line" }
    }
    foreach record $records {
        if {![file exists [file join $folder $record]]} { error "ngspice $name.sp wrote no $record" }
    }
    puts "ran ngspice -b $name.sp ([elapsed $start] s)"
    foreach line [measure::operating_point_lines [measure::operating_points $text]] { puts "$name.sp, $line" }
    return $text
}

# Echoed levels of a log, which must be numbers.
proc print_levels {text pattern} {
    set found 0
    foreach line [regexp -all -inline -line "^$pattern.*$" $text] {
        foreach {- value} [regexp -all -inline {=(\S+)} $line] {
            if {![string is double -strict $value]} { error "unread level in: $line" }
        }
        puts $line
        incr found
    }
    if {$found == 0} { error "no levels ($pattern) in the log" }
}

proc level {text name} {
    if {![regexp "(?n)\\m$name=(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $name in the log"
    }
    return $value
}

proc read_columns {name columns rows} {
    global folder
    set table [measure::read_table [file join $folder $name] $columns]
    if {$rows ne "" && [llength $table] != $rows} {
        error "$name holds [llength $table] rows, not $rows"
    }
    return $table
}

proc write_rows {name rows} {
    global folder
    set lines {}
    foreach row $rows {
        set fields {}
        foreach value $row { lappend fields [format %.9e $value] }
        lappend lines [join $fields " "]
    }
    write_text [file join $folder $name] "[join $lines \n]\n"
}

proc step_time {label start} {
    global step_times
    lappend step_times $label [elapsed $start]
}

proc main {} {
    global root folder corner chopping_period full_scale_input full_scale_vga
    global transfer_levels transfer_lead transfer_settle transfer_average
    global sine_samples sine_step sine_bin sine_settle sine_discard

    file copy -force /opt/pdk/sky130A/libs.tech/ngspice/spinit [file join $folder .spiceinit]
    set parameters [dict create]
    set figures [dict create]
    cd $folder

    # UNCHOPPED RESPONSES
    set start [clock milliseconds]
    foreach range {high low} {
        write_deck ac_$range "unchopped chain, closed-loop responses, range $range" $range [list \
            {*}[control_settings [dict create record ac_$range.dat]] \
            ".include [file join $root benches static_fixture.spice]" \
            ".include [file join $root benches chain_dut.spice]" \
            ".include [file join $root benches model ac.spice]"]
        set log($range) [run_ngspice ac_$range [list ac_$range.dat]]
        print_levels $log($range) levels:
        set rows [read_columns ac_$range.dat 5 221]
        set frequencies [measure::column $rows 0]
        set vga [measure::column $rows 2]
        dict set parameters vga_gain_$range [expr {pow(10.0, [tcl::mathfunc::max {*}$vga] / 20.0)}]
        dict set parameters vga_bw_${range}_hz [measure::upper_corner $frequencies $vga]
        dict set parameters vga_hp_${range}_hz [measure::lower_corner $frequencies $vga]
        if {$range eq "high"} {
            set front_end [measure::column $rows 1]
            dict set parameters fe_gain [expr {pow(10.0, [tcl::mathfunc::max {*}$front_end] / 20.0)}]
            dict set parameters fe_bw_hz [measure::upper_corner $frequencies $front_end]
            dict set parameters fe_hp_hz [measure::lower_corner $frequencies $front_end]
            set lowpass [measure::column $rows 3]
            set crossing {}
            foreach found [measure::crossings $frequencies $lowpass [expr {[lindex $lowpass 0] - 3.0103}]] {
                if {[lindex $found 1] eq "down"} { set crossing [lindex $found 0]; break }
            }
            if {$crossing eq ""} { error "the low-pass never falls 3 dB" }
            dict set parameters lp_hz $crossing
            dict set parameters out_cm_v [expr {0.5 * ([level $log(high) outp] + [level $log(high) outn])}]
        }
    }
    step_time "a, ac on both ranges" $start

    # INPUT NOISE
    set start [clock milliseconds]
    write_deck noise "unchopped chain, input noise" high [list \
        {*}[control_settings {}] \
        ".include [file join $root benches static_fixture.spice]" \
        ".include [file join $root benches chain_dut.spice]" \
        ".include [file join $root benches model noise.spice]"]
    set text [run_ngspice noise {noise.dat}]
    print_levels $text levels:
    if {![regexp {(?n)^noise at 5 kHz: (\S+) nV/rtHz} $text -> density] || ![string is double -strict $density] || $density <= 0} {
        error "no noise density at 5 kHz in the log"
    }
    read_columns noise.dat 2 51
    dict set parameters noise_nv $density
    dict set figures en_nv $density
    step_time "b, noise" $start

    # CHOPPED TRANSISTOR RUN
    set start [clock milliseconds]
    write_deck chain_high "chopped chain, range high" high [list \
        {*}[control_settings {}] \
        ".tran 0.5u 7.801m 0 0.5u" \
        ".include [file join $root benches chain_fixture.spice]"]
    set text [run_ngspice chain_high {chain.dat}]
    print_levels $text {levels at}
    set rows [read_columns chain.dat 6 {}]
    set transistor [measure::chain_figures [measure::column $rows 0] [measure::column $rows 3] \
        [measure::column $rows 1] [measure::column $rows 5]]
    dict set figures transistor_gain_db [dict get $transistor gain_db]
    dict set figures offset_uv [dict get $transistor offset_uv]
    dict set parameters offset_uv [dict get $transistor offset_uv]
    step_time "c, chopped chain" $start

    # VGA TRANSFER
    # The bridge sources drive the VGA from the front end's output common mode, 0.33 VDD.
    set start [clock milliseconds]
    set steps [llength $transfer_levels]
    set periods_per_step [expr {$transfer_settle + $transfer_average}]
    set finish [expr {($transfer_lead + $steps * $periods_per_step) * $chopping_period}]
    foreach range {high low} {
        set full_scale [dict get $full_scale_vga $range]
        set points [list 0 0]
        set previous 0.0
        set edges {}
        for {set index 0} {$index < $steps} {incr index} {
            # The stair steps with the square's rising edge, which starts 55 ns before a phase period.
            set edge [expr {($transfer_lead + $index * $periods_per_step) * $chopping_period - 55e-9}]
            set amplitude [expr {[lindex $transfer_levels $index] * $full_scale}]
            lappend points [format %.9g $edge] [format %.9g $previous] [format %.9g [expr {$edge + 5e-9}]] [format %.9g $amplitude]
            lappend edges [expr {$edge + 2.5e-9}]
            set previous $amplitude
        }
        write_deck vga_$range "VGA transfer under a stepped square, range $range" $range [list \
            {*}[control_settings [dict create record vga_record_$range.dat last_level [format %.6gm [expr {1e3 * ($finish - 50e-6)}]]]] \
            "vstair stair 0 pwl($points)" \
            ".tran 0.5u [format %.6gm [expr {1e3 * $finish + 1e-3}]] 0 0.5u" \
            ".include [file join $root benches model vga_fixture.spice]"] {{-0.17 * vdd}}
        set text [run_ngspice vga_$range [list vga_record_$range.dat]]
        print_levels $text {vga levels at}
        set rows [read_columns vga_record_$range.dat 4 {}]
        set times [measure::column $rows 0]
        set inputs [measure::column $rows 1]
        set outputs [measure::column $rows 2]
        set transfer {}
        set xs {}
        set ys {}
        foreach edge $edges {
            set window [expr {$edge + $transfer_settle * $chopping_period}]
            set count [expr {2 * $transfer_average}]
            set input_halves [measure::half_period_averages $times $inputs $window $chopping_period $count]
            set output_halves [measure::half_period_averages $times $outputs $window $chopping_period $count]
            foreach input $input_halves output $output_halves { lappend transfer [list $input $output] }
            lappend xs {*}[measure::half_differences $input_halves]
            lappend ys {*}[measure::half_differences $output_halves]
        }
        write_rows vga_transfer_$range.dat $transfer
        lassign [measure::odd_fit $xs $ys 5] c1 c3 c5
        if {$c1 <= 0} { error "the VGA inverts on range $range (slope $c1)" }
        set largest 0.0
        foreach x $xs { set largest [expr {max($largest, abs($x))}] }
        dict set parameters nl_${range}_a3 [expr {$c3 / pow($c1, 3)}]
        dict set parameters nl_${range}_a5 [expr {$c5 / pow($c1, 5)}]
        dict set parameters nl_${range}_umax_v [expr {$c1 * $largest}]
        puts "vga transfer fit, range $range: c1 $c1 c3 $c3 c5 $c5 over [llength $xs] half-differences"
    }
    step_time "d, VGA transfer on both ranges" $start

    # PARAMETERS
    set start [clock milliseconds]
    dict set parameters seed 1
    dict set parameters noise_on 1
    set keys {fe_gain fe_bw_hz fe_hp_hz vga_gain_high vga_bw_high_hz vga_hp_high_hz vga_gain_low vga_bw_low_hz
        vga_hp_low_hz nl_high_a3 nl_high_a5 nl_high_umax_v nl_low_a3 nl_low_a5 nl_low_umax_v lp_hz out_cm_v
        noise_nv offset_uv seed noise_on}
    set lines [list "# corner $corner, tclsh tcl/model_bench.tcl"]
    foreach key $keys {
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value != $value} { error "parameter $key has no value" }
        lappend lines "$key [expr {$key in {seed noise_on} ? $value : [format %.9g $value]}]"
    }
    write_text [file join $folder params.txt] "[join $lines \n]\n"
    puts "parameters ([file join $folder params.txt]):"
    puts [join $lines \n]
    step_time "e, parameters" $start

    # MODEL
    # Verilator, since Icarus takes about 150 s for each 0.13 s sine record against 6 s here. The
    # record loop's delay is positive by construction, so its ZERODLY warning is dropped.
    set start [clock milliseconds]
    set sources [list [file join $root model verchop.sv] [file join $root model model_run.sv]]
    foreach source $sources {
        if {![file readable $source]} { error "no model source $source" }
    }
    set build [file join $folder verilated]
    file delete -force $build
    set command [list verilator --binary --timing -j 1 -Wno-ZERODLY --top-module model_run -Mdir $build {*}$sources]
    if {[catch {exec {*}$command >& [file join $folder model_build.log]} message]} {
        error "verilator failed ($message), see [file join $folder model_build.log]"
    }
    if {![file executable [file join $build Vmodel_run]]} { error "verilator built no Vmodel_run" }
    puts "ran verilator --binary --timing -j 1 -Wno-ZERODLY --top-module model_run model/verchop.sv model/model_run.sv ([elapsed $start] s)"
    step_time "f, model build" $start

    set start [clock milliseconds]
    set record model_plateaus.dat
    run_model $record [list +mode=plateaus +range=1 +noise=0 +sample_step=0.5e-6]
    set rows [read_columns $record 4 {}]
    set model [measure::chain_figures [measure::column $rows 0] [measure::column $rows 2] \
        [measure::column $rows 1] [measure::column $rows 3]]
    dict set figures model_gain_db [dict get $model gain_db]
    dict set figures gain_err_db [expr {[dict get $model gain_db] - [dict get $figures transistor_gain_db]}]
    step_time "f, model plateaus" $start

    set start [clock milliseconds]
    set frequency [expr {$sine_bin / ($sine_samples * $sine_step)}]
    set harmonics {2 3 4 5 6 7 8 9 10}
    foreach range {high low} {
        set run model_sine_${range}_run.dat
        set record model_sine_$range.dat
        set amplitude [dict get $full_scale_input $range]
        run_model $run [list +mode=sine +range=[expr {$range eq "high"}] +noise=0 +amplitude=$amplitude \
            +frequency=$frequency +settle=$sine_settle +samples=[expr {$sine_samples + $sine_discard}] \
            +sample_step=$sine_step]
        set lines [split [string trimright [read_text [file join $folder $run]] \n] \n]
        if {[llength $lines] != $sine_samples + $sine_discard} {
            error "$run holds [llength $lines] samples, not [expr {$sine_samples + $sine_discard}]"
        }
        write_text [file join $folder $record] "[join [lrange $lines $sine_discard end] \n]\n"

        set rows [measure::read_record [file join $folder $record] 4]
        if {[llength $rows] != $sine_samples} { error "$record holds [llength $rows] samples, not $sine_samples" }
        set step [measure::record_step [measure::column $rows 0]]
        if {abs($step - $sine_step) > 1e-6 * $sine_step} { error "$record steps by $step s, not $sine_step" }
        set drive [tcl::mathfunc::max {*}[measure::column $rows 2]]
        if {abs($drive - $amplitude) > 0.01 * $amplitude} { error "$record is driven to $drive V, not $amplitude" }
        set output [measure::column $rows 1]
        dict set thd $range [measure::thd_db $output $sine_bin $harmonics]
        write_rows spectrum_$range.dat [measure::spectrum_db $output $step $sine_bin]
        dict set figures thd_${range}_db [dict get $thd $range]
    }
    lassign [measure::worst_thd $thd] worst worst_range
    dict set figures thd_db $worst
    puts "worst THD on range $worst_range"
    step_time "f, model sines" $start

    # TIMES AND FIGURES
    foreach {label seconds} $::step_times { puts "step $label: $seconds s" }
    foreach name {gain_err_db thd_db thd_high_db thd_low_db model_gain_db transistor_gain_db offset_uv en_nv} {
        measure::report $name [dict get $figures $name]
    }
}

# Runs the compiled model in the run folder; any fatal condition ends it with a non-zero status.
proc run_model {record arguments} {
    global folder
    file delete -force [file join $folder $record]
    set start [clock milliseconds]
    set log [file join $folder [file rootname $record].log]
    set command [list [file join $folder verilated Vmodel_run] +params=[file join $folder params.txt] \
        +record=[file join $folder $record] {*}$arguments]
    if {[catch {exec {*}$command >& $log} message]} {
        error "model run for $record failed ($message), see $log"
    }
    if {[regexp {(?in)^.*(fatal|error).*$} [read_text $log] line]} { error "model run for $record: $line" }
    if {![regexp {(?n)\$finish} [read_text $log]]} { error "model run for $record did not reach \$finish" }
    if {![file exists [file join $folder $record]]} { error "model run wrote no $record" }
    puts "ran Vmodel_run [join $arguments] ([elapsed $start] s)"
}

set step_times {}
if {[catch main message]} {
    puts stderr "model_bench: $message"
    exit 1
}
