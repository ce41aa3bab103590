set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spectrum.tcl]

set driver [file join $root build model verilator Vmodel_run]
set work [file join $root build long]
set log_file [file join $root doc long_records.rst]
set corners {tt ss_cold ff_hot}
set full_scale [dict create high 80e-6 low 0.8e-3]

# THD RECORD
# 2^18 samples of 6.25 us hold 8192 chopping periods and 177 cycles of a 108 Hz sine. The sine
# starts with the record, so the first 4096 samples (25.6 ms) are dropped with the low-pass's
# start transient.
set thd_samples 262144
set thd_step 6.25e-6
set thd_bin 177
set thd_settle 0.03
set thd_discard 4096
set thd_harmonics {2 3 4 5 6 7 8 9 10}
set sfdr_top_hz 1000.0

# NOISE RECORD
# 2^20 samples of 12.5 us (13.1 s). The density at 5 kHz is the mean over 4.5 kHz to 5.5 kHz of
# 0.2 s segments; the band from 0.1 Hz comes from one segment over the whole record.
set noise_samples 1048576
set noise_step 12.5e-6
set noise_segment 16384
set noise_seed 1
set noise_settle 0.02

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text {mode w}} {
    set handle [open $path $mode]
    puts -nonewline $handle $text
    close $handle
}

proc elapsed {start} {
    format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]
}

# PARAMETERS
# The model bench's folder of the last signoff run at this corner, or else a signoff sim of the
# model bench, whose folder the next corner's sim empties, so its parameters are copied out.
proc corner_parameters {corner} {
    global root work
    set from_run [file join $root build signoff verchop spec model $corner params.txt]
    if {[file readable $from_run]} {
        set when [clock format [file mtime $from_run] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
        return [list $from_run "signoff run signoff/verchop.toml, bench model, $corner, $when"]
    }
    set copy [file join $work $corner params.txt]
    file mkdir [file dirname $copy]
    puts "no model-bench run at $corner: signoff sim signoff/verchop.toml model --corner $corner"
    if {[catch {exec signoff sim signoff/verchop.toml model --corner $corner >@stdout 2>@stderr} message]} {
        error "signoff sim of the model bench at $corner failed: $message"
    }
    set made [file join $root build signoff verchop.sim.model spec model $corner params.txt]
    if {![file readable $made]} { error "signoff sim at $corner wrote no parameters" }
    file copy -force $made $copy
    set when [clock format [file mtime $made] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
    return [list $copy "signoff sim signoff/verchop.toml model --corner $corner, $when"]
}

proc parameter {path key} {
    foreach line [split [read_text $path] \n] {
        if {[llength $line] == 2 && [lindex $line 0] eq $key} {
            set value [lindex $line 1]
            if {![string is double -strict $value]} { error "$path: $key is not a number" }
            return $value
        }
    }
    error "$path has no $key"
}

# MODEL RUNS
proc run_model {parameters record arguments} {
    global driver
    if {![file executable $driver]} { error "no model driver $driver (make build/model/verilator/Vmodel_run)" }
    file delete -force $record
    set log [file rootname $record].log
    if {[catch {exec $driver +params=$parameters +record=$record {*}$arguments >& $log} message]} {
        error "model run for [file tail $record] failed ($message), see $log"
    }
    set text [read_text $log]
    if {[regexp {(?in)^.*(fatal|error).*$} $text line]} { error "model run for [file tail $record]: $line" }
    if {![file exists $record]} { error "model run wrote no [file tail $record]" }
}

proc model_gain_db {parameters folder} {
    set record [file join $folder plateaus.dat]
    run_model $parameters $record {+mode=plateaus +range=1 +noise=0 +sample_step=0.5e-6}
    set rows [measure::read_table $record 4]
    set figures [measure::chain_figures [measure::column $rows 0] [measure::column $rows 2] \
        [measure::column $rows 1] [measure::column $rows 3]]
    return [dict get $figures gain_db]
}

proc tail_record {path count} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[llength $lines] < $count} { error "[file tail $path] holds [llength $lines] samples, fewer than $count" }
    return [lrange $lines end-[expr {$count - 1}] end]
}

proc thd_corner {corner} {
    global work full_scale thd_samples thd_step thd_bin thd_settle thd_discard thd_harmonics sfdr_top_hz
    lassign [corner_parameters $corner] parameters source
    set folder [file join $work $corner]
    file mkdir $folder
    set frequency [expr {$thd_bin / ($thd_samples * $thd_step)}]
    set top_bin [expr {int($sfdr_top_hz * $thd_samples * $thd_step)}]
    set result [dict create source $source]
    foreach range {high low} {
        set start [clock milliseconds]
        set record [file join $folder sine_$range.dat]
        set amplitude [dict get $full_scale $range]
        run_model $parameters $record [list +mode=sine +range=[expr {$range eq "high"}] +noise=0 \
            +amplitude=$amplitude +frequency=$frequency +settle=$thd_settle \
            +samples=[expr {$thd_samples + $thd_discard}] +sample_step=$thd_step]
        set analysed [file join $folder sine_${range}_record.dat]
        write_text $analysed "[join [tail_record $record $thd_samples] \n]\n"
        set rows [measure::read_record $analysed 4]
        set output [measure::column $rows 1]
        dict set result thd_$range [measure::thd_db $output $thd_bin $thd_harmonics]
        dict set result sfdr_$range [measure::sfdr_db $output $thd_bin $top_bin]
        puts [format "%s range %s: THD %.2f dB, SFDR %.2f dB to %.0f Hz (%s s)" $corner $range \
            [dict get $result thd_$range] [dict get $result sfdr_$range] $sfdr_top_hz [elapsed $start]]
    }
    return $result
}

proc noise_corner {corner} {
    global work noise_samples noise_step noise_segment noise_seed noise_settle
    lassign [corner_parameters $corner] parameters source
    set folder [file join $work $corner]
    file mkdir $folder
    set gain [expr {pow(10.0, [model_gain_db $parameters $folder] / 20.0)}]
    set corner_hz [parameter $parameters lp_hz]
    set expected [parameter $parameters noise_nv]

    set start [clock milliseconds]
    set record [file join $folder quiet.dat]
    run_model $parameters $record [list +mode=quiet +range=1 +noise=1 +seed=$noise_seed \
        +settle=$noise_settle +samples=$noise_samples +sample_step=$noise_step]
    set rows [measure::read_table $record 4]
    if {[llength $rows] != $noise_samples} { error "quiet.dat holds [llength $rows] samples, not $noise_samples" }
    set output [measure::column $rows 1]
    unset rows

    # Referred to the input by the model's chopped gain and its first-order low-pass.
    set referred {}
    foreach segment [list $noise_segment $noise_samples] {
        set density {}
        foreach row [measure::psd $output $noise_step $segment] {
            lassign $row frequency value
            set transfer [expr {$gain / sqrt(1.0 + pow($frequency / $corner_hz, 2))}]
            lappend density [list $frequency [expr {$value / $transfer}]]
        }
        lappend referred $density
    }
    set sum 0.0
    set bins 0
    foreach row [lindex $referred 0] {
        lassign $row frequency value
        if {$frequency >= 4500.0 && $frequency <= 5500.0} {
            set sum [expr {$sum + $value * $value}]
            incr bins
        }
    }
    if {$bins == 0} { error "no bin between 4.5 kHz and 5.5 kHz" }
    set at_5k [expr {1e9 * sqrt($sum / $bins)}]
    set band [expr {1e6 * [measure::band_rms [lindex $referred 1] 0.1 500.0]}]
    puts [format "%s: %.2f nV/rtHz at 5 kHz (parameter %.2f), %.3f uV rms from 0.1 Hz to 500 Hz (%s s)" \
        $corner $at_5k $expected $band [elapsed $start]]
    return [dict create source $source gain_db [expr {20.0 * log10($gain)}] density_nv $at_5k \
        expected_nv $expected band_uv $band]
}

# RECORD OF RUNS
proc revision {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { return "no git revision" }
    # Generated documents under doc/ don't count as changes to what ran.
    if {![catch {exec git -C $root status --porcelain --untracked-files=no -- . :!doc} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc append_entry {title lines} {
    global log_file
    set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
    set heading "$title, $when, revision [revision]"
    set text "\n$heading\n[string repeat - [string length $heading]]\n\n[join $lines \n]\n"
    write_text $log_file $text a
}

proc thd_long {} {
    global corners thd_samples thd_step thd_bin thd_harmonics sfdr_top_hz
    set frequency [expr {$thd_bin / ($thd_samples * $thd_step)}]
    set lines [list "Full-scale sine on each range (80 uV and 0.8 mV peak), noise off, $thd_samples samples of\
        [expr {$thd_step * 1e6}] us ([format %.4f [expr {$thd_samples * $thd_step}]] s) at\
        [format %.2f $frequency] Hz, harmonics 2 to 10, SFDR up to [format %.0f $sfdr_top_hz] Hz.\
        Verilator build of model/model_run.sv." "" \
        "======== ============ ============ ============ ============ ======" \
        "Corner   THD high, dB THD low, dB  SFDR high    SFDR low     Status" \
        "======== ============ ============ ============ ============ ======"]
    set sources {}
    set failed 0
    foreach corner $corners {
        if {[catch {thd_corner $corner} result]} {
            puts stderr "thd-long at $corner: $result"
            lappend lines [format "%-8s %-12s %-12s %-12s %-12s failed" $corner - - - -]
            lappend sources "* $corner failed: $result"
            set failed 1
            continue
        }
        set worst [expr {max([dict get $result thd_high], [dict get $result thd_low])}]
        set status [expr {$worst <= -54.0 ? "met" : "missed"}]
        if {$status ne "met"} { set failed 1 }
        lappend lines [format "%-8s %-12.2f %-12.2f %-12.2f %-12.2f %s" $corner [dict get $result thd_high] \
            [dict get $result thd_low] [dict get $result sfdr_high] [dict get $result sfdr_low] $status]
        lappend sources "* $corner parameters: [dict get $result source]"
    }
    lappend lines "======== ============ ============ ============ ============ ======" "" \
        "Status is against the specification's THD of -54 dB at full scale." "" {*}$sources
    append_entry "make thd-long" $lines
    return $failed
}

proc noise_long {} {
    global noise_samples noise_step noise_seed noise_segment
    set corner tt
    set lines [list "Quiet input, noise on with seed $noise_seed, $noise_samples samples of [expr {$noise_step * 1e6}] us\
        ([format %.2f [expr {$noise_samples * $noise_step}]] s), referred to the input by the model's\
        chopped gain from its +-40 uV plateaus and its first-order low-pass. Verilator build of\
        model/model_run.sv." ""]
    if {[catch {noise_corner $corner} result]} {
        puts stderr "noise-long at $corner: $result"
        lappend lines "* $corner: run failed: $result"
        append_entry "make noise-long" $lines
        return 1
    }
    set ratio [expr {[dict get $result density_nv] / [dict get $result expected_nv]}]
    set status [expr {abs($ratio - 1.0) <= 0.1 ? "within 10 percent of the parameter" : "more than 10 percent from the parameter"}]
    lappend lines \
        [format "* %s, input-referred density at 5 kHz: %.2f nV/rtHz against the parameter noise_nv of %.2f nV/rtHz (%s)" \
            $corner [dict get $result density_nv] [dict get $result expected_nv] $status] \
        [format "* %s, input-referred noise from 0.1 Hz to 500 Hz: %.3f uV rms" $corner [dict get $result band_uv]] \
        [format "* %s, model chopped gain: %.3f dB" $corner [dict get $result gain_db]] \
        "* $corner parameters: [dict get $result source]"
    append_entry "make noise-long" $lines
    return [expr {abs($ratio - 1.0) > 0.1}]
}

if {$argc != 1 || [lindex $argv 0] ni {thd noise}} {
    puts stderr "usage: tclsh scripts/long_records.tcl thd|noise"
    exit 2
}
cd $root
if {![file exists $log_file]} { error "no $log_file" }
set failed [expr {[lindex $argv 0] eq "thd" ? [thd_long] : [noise_long]}]
puts "recorded in doc/long_records.rst"
exit $failed
