set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project tcl datasheet_lib.tcl]

set root build/signoff
set doc doc
set work build/datasheet
if {[llength $argv] % 2} {
    puts stderr "datasheet: option [lindex $argv end] has no value"
    exit 2
}
foreach {option value} $argv {
    switch -- $option {
        --root { set root $value }
        --doc { set doc $value }
        --work { set work $value }
        default {
            puts stderr "usage: tclsh scripts/datasheet.tcl ?--root build/signoff? ?--doc doc? ?--work build/datasheet?"
            exit 2
        }
    }
}

set configurations {verchop frontend}
set corners {tt ss_cold ff_hot}
set model_files {params.txt ac_high.dat ac_low.dat noise.dat chain.dat spectrum_high.dat spectrum_low.dat}
set plots {gain noise chopped spectrum}

# INPUTS

proc load_configuration {name} {
    global root project
    set folder [file join $root $name]
    set run [dict create name $name folder $folder command "signoff run signoff/$name.toml"]
    dict set run report [datasheet::read_report [file join $folder report.json]]
    dict set run date [datasheet::file_date [file join $folder report.json]]
    dict set run values [datasheet::read_values [file join $folder spec values.csv]]
    dict set run table [datasheet::read_markdown_table [file join $folder spec table.md] \
        {Row Limit Worst Unit Where Least Greatest Status}]
    dict set run limits [datasheet::read_limits [file join $project signoff $name.limits.toml]]
    if {[dict get $run report name] ne $name} {
        error "datasheet: [file join $folder report.json] is the report of [dict get $run report name], not $name"
    }

    # The chain benches take the extracted front end when the run's inputs hold its netlist.
    set extracted 0
    if {[dict exists $run report inputs]} {
        foreach input [dict keys [dict get $run report inputs]] {
            if {[regexp {(^|/)build/(merged|extracted)/frontend\.spice$} $input]} { set extracted 1 }
        }
    }
    dict set run extracted $extracted
    return $run
}

proc table_status {run about} {
    foreach row [dict get $run table] {
        if {[dict get $row Row] eq $about} { return [datasheet::status_text [dict get $row Status]] }
    }
    error "datasheet: signoff's table of [dict get $run name] has no row \"$about\""
}

proc netlist_text {run spec records} {
    if {[string match model.* [dict get $spec figure]]} { return model }
    set netlists [lsort -unique [lmap record $records { dict get $record netlist }]]
    if {$netlists eq "layout"} { return "Magic's extraction of the front end alone" }
    if {$netlists eq "schematic" && [dict get $run extracted]} { return "extracted front end" }
    if {$netlists eq "schematic"} { return schematic }
    error "datasheet: row [dict get $spec name] mixes netlists [join $netlists {, }]"
}

# A figure of report.json must be one of the row's values, or the two files come from different runs.
proc check_figure {run name records} {
    set key spec.$name
    if {![dict exists $run report figures $key]} {
        error "datasheet: [dict get $run name]'s report.json has no figure $key"
    }
    set figure [dict get $run report figures $key]
    foreach record $records {
        if {abs([dict get $record value] - $figure) <= 1e-6 * max(abs($figure), 1e-30)} { return $record }
    }
    error "datasheet: [dict get $run name]'s report.json gives $key = $figure, which is not in its values.csv"
}

proc specification_rows {run} {
    global corners
    set rows {}
    foreach spec [dict get $run limits specs] {
        set name [dict get $spec name]
        set status [table_status $run [dict get $spec about]]
        set records {}
        if {[dict exists $run values $name]} { set records [dict get $run values $name] }
        if {[llength $records] == 0 && $status ne "not measured"} {
            error "datasheet: [dict get $run name]'s values.csv has no value for $name, which signoff's table gives as $status"
        }
        set row [dict create spec $spec status $status records $records \
            bench [lindex [split [dict get $spec figure] .] 0] \
            netlist [netlist_text $run $spec $records]]
        if {[llength $records] > 0} {
            check_figure $run $name $records
            dict set row summary [datasheet::summarize $records $corners]
        }
        lappend rows $row
    }
    return $rows
}

proc load_model {corner} {
    global root model_files
    set folder [file join $root verchop spec model $corner]
    foreach file $model_files {
        if {![file isfile [file join $folder $file]]} { error "datasheet: missing input [file join $folder $file]" }
    }
    set model [dict create folder $folder date [datasheet::file_date $folder]]
    dict set model params [datasheet::read_params [file join $folder params.txt]]
    foreach range {high low} {
        dict set model ac_$range [datasheet::read_columns [file join $folder ac_$range.dat] \
            {frequency_hz fe_db vga_db lowpass_db chain_db}]
        dict set model spectrum_$range [datasheet::read_columns [file join $folder spectrum_$range.dat] \
            {frequency_hz magnitude_db}]
    }
    dict set model noise [datasheet::read_columns [file join $folder noise.dat] {frequency_hz en_nv}]
    set chain [datasheet::read_columns [file join $folder chain.dat] {time vout time vd time ph1}]
    foreach row $chain {
        if {[lindex $row 0] != [lindex $row 2] || [lindex $row 0] != [lindex $row 4]} {
            error "datasheet: [file join $folder chain.dat] has unequal time columns at [lindex $row 0] s"
        }
    }
    dict set model chain $chain
    return $model
}

# PLOTS

proc write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
}

proc run_gnuplot {script variables} {
    global project
    set assignments {}
    dict for {name value} $variables {
        if {[string is double -strict $value]} {
            lappend assignments "$name=$value"
        } else {
            lappend assignments "$name=\"[string map [list \" \\\" \n \\n] $value]\""
        }
    }
    set status [catch {exec gnuplot -e [join $assignments "; "] [file join $project scripts $script] 2>@1} output]
    if {$status != 0 || [string trim $output] ne ""} {
        error "datasheet: gnuplot $script failed: [string trim $output]"
    }
    set png [dict get $variables output]
    if {![file isfile $png] || [file size $png] == 0} { error "datasheet: gnuplot $script wrote no $png" }
    if {[file size $png] >= 100000} { error "datasheet: $png is [file size $png] bytes, over 100 kB" }
}

proc model_title {what corners} {
    global model
    set dates [lsort -unique [lmap corner $corners { dict get $model $corner date }]]
    set date [lindex $dates 0]
    if {[llength $dates] > 1} {
        set date "[lindex $dates 0 0] [lindex $dates 0 1] to [lindex $dates end 0] [lindex $dates end 1] UTC"
        if {[lindex $dates 0 0] eq [lindex $dates end 0]} {
            set date "[lindex $dates 0 0] [lindex $dates 0 1] to [lindex $dates end 1] UTC"
        }
    }
    set where [expr {[llength $corners] == 1 ? " at $corners" : ""}]
    return "$what\nsignoff run signoff/verchop.toml, bench model$where, $date"
}

proc draw_plots {} {
    global work model corners limit_noise
    file mkdir $work

    foreach range {high low} { write_rows [file join $work ac_$range.dat] [dict get $model tt ac_$range] }
    run_gnuplot datasheet_gain.gp [dict create output [file join $work datasheet_gain.png] \
        high [file join $work ac_high.dat] low [file join $work ac_low.dat] \
        heading [model_title "Unchopped gain of the chain and its stages on transistors (.ac, ph1 held high)" tt]]

    set variables [dict create output [file join $work datasheet_noise.png] limit $limit_noise \
        heading [model_title "Input-referred noise density of the unchopped chain on transistors, range high (.noise)" $corners]]
    foreach corner $corners {
        write_rows [file join $work noise_$corner.dat] [dict get $model $corner noise]
        dict set variables $corner [file join $work noise_$corner.dat]
    }
    run_gnuplot datasheet_noise.gp $variables

    set record {}
    foreach row [dict get $model tt chain] {
        lassign $row time output - input
        lappend record [list [expr {1e3 * $time}] $output [expr {1e6 * $input}]]
    }
    write_rows [file join $work chopped.dat] $record
    run_gnuplot datasheet_chopped.gp [dict create output [file join $work datasheet_chopped.png] \
        record [file join $work chopped.dat] \
        heading [model_title "Chopped chain on transistors, range high, input plateaus 0, +40 uV and -40 uV" tt]]

    # Only the band up to 20 kHz is drawn: it holds the harmonics and the 5 kHz chopping residue.
    foreach range {high low} {
        set band {}
        foreach row [dict get $model tt spectrum_$range] {
            if {[lindex $row 0] > 0 && [lindex $row 0] <= 20e3} { lappend band $row }
        }
        if {[llength $band] < 2} { error "datasheet: spectrum_$range.dat at tt has no bins up to 20 kHz" }
        write_rows [file join $work spectrum_$range.dat] $band
    }
    run_gnuplot datasheet_spectrum.gp [dict create output [file join $work datasheet_spectrum.png] \
        high [file join $work spectrum_high.dat] low [file join $work spectrum_low.dat] \
        heading [model_title "Output spectrum of the real-number model at full scale, both ranges" tt]]
}

# MARKDOWN

proc table_line {cells} {
    return "| [join $cells { | }] |"
}

proc row_cells {run row} {
    global corners
    set spec [dict get $row spec]
    set values [lmap record [dict get $row records] { dict get $record value }]
    lassign [datasheet::display_unit [dict get $spec unit] [concat $values [dict values [dict filter $spec key min max]]]] unit scale
    set cells [list "[dict get $spec about] (`[dict get $spec name]`)"]
    if {[dict exists $row summary]} {
        set summary [dict get $row summary]
        foreach corner $corners {
            if {[dict exists $summary corner $corner]} {
                lappend cells [datasheet::format_range {*}[dict get $summary corner $corner] $scale]
            } else {
                lappend cells ""
            }
        }
        lappend cells [datasheet::format_range [dict get $summary min] [dict get $summary min] $scale]
        if {[dict exists $summary typ]} {
            lappend cells [datasheet::format_range {*}[dict get $summary typ] $scale]
        } else {
            lappend cells ""
        }
        lappend cells [datasheet::format_range [dict get $summary max] [dict get $summary max] $scale]
    } else {
        lappend cells {*}[lrepeat [expr {[llength $corners] + 3}] ""]
    }
    lappend cells [datasheet::limit_text $spec $scale] $unit [dict get $row status] \
        "[dict get $row netlist], [dict get $run name]/[dict get $row bench]"
    return [table_line $cells]
}

proc corner_table {} {
    global runs
    set lines [list [table_line {Corner Process VDD Temperature Resistors Capacitors}] [table_line {--- --- --- --- --- ---}]]
    foreach corner [dict get $runs verchop limits corners] {
        set cells [list [dict get $corner name] [dict get $corner process] \
            "[datasheet::format_limit [dict get $corner vdd]] V" "[datasheet::format_limit [dict get $corner temp]] C"]
        foreach key {res cap} {
            lappend cells [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
        }
        lappend lines [table_line $cells]
    }
    return [join $lines \n]
}

proc range_of {key unit} {
    global runs
    set values [lmap corner [dict get $runs verchop limits corners] { dict get $corner $key }]
    return "[datasheet::format_limit [tcl::mathfunc::min {*}$values]] to [datasheet::format_limit [tcl::mathfunc::max {*}$values]] $unit"
}

proc pending_table {} {
    global runs project
    set lines [list [table_line {Row Figure Where Reason}] [table_line {--- --- --- ---}]]
    foreach item [datasheet::read_pending [file join $project signoff pending]] {
        lassign $item key reason
        set figure "none"
        set where ""
        set parts [split $key :]
        if {[llength $parts] == 3 && [lindex $parts 1] eq "spec"} {
            lassign $parts configuration - name
            if {![dict exists $runs $configuration]} { error "datasheet: signoff/pending names $key, of no configuration read here" }
            set run [dict get $runs $configuration]
            set figure "not measured"
            if {[dict exists $run values $name]} {
                set records [dict get $run values $name]
                set record [check_figure $run $name $records]
                set figure "[datasheet::format_number [dict get $record value]] [dict get $record unit]"
                set where [dict get $record where]
            }
            set key "`$name` ($configuration)"
        } else {
            set key "`$key`"
        }
        lappend lines [table_line [list $key $figure $where "[datasheet::first_sentence $reason]."]]
    }
    return [join $lines \n]
}

proc params_table {} {
    global model corners
    set keys [dict keys [dict get $model tt params]]
    foreach corner $corners {
        if {[lsort [dict keys [dict get $model $corner params]]] ne [lsort $keys]} {
            error "datasheet: params.txt at $corner and at tt name different parameters"
        }
    }
    set lines [list [table_line [concat Parameter $corners]] [table_line [lrepeat [expr {[llength $corners] + 1}] ---]]]
    foreach key $keys {
        lappend lines [table_line [concat "`$key`" [lmap corner $corners { dict get $model $corner params $key }]]]
    }
    return [join $lines \n]
}

# DRC and LVS of the drawn front end, as signoff's frontend run reports them.
proc layout_checks {} {
    global runs
    set report [dict get $runs frontend report]
    set sentences {}
    foreach check {drc lvs} label {DRC LVS} {
        if {![dict exists $report checks $check status] || ![dict exists $report checks $check items]} {
            error "datasheet: frontend's report.json has no $check check"
        }
        set items [dict get $report checks $check items]
        if {[llength $items] != 1 || ![dict exists [lindex $items 0] text]} {
            error "datasheet: frontend's report.json has no single $check item"
        }
        set status [dict get $report checks $check status]
        set word [expr {$status eq "pass" ? "passed" : "did not pass ($status)"}]
        lappend sentences "$label $word ([dict get [lindex $items 0] text])"
    }
    return "[join $sentences { and }] in the frontend run."
}

proc find_row {configuration name} {
    global rows
    foreach row [dict get $rows $configuration] {
        if {[dict get $row spec name] eq $name} { return $row }
    }
    error "datasheet: the specification of $configuration has no row $name"
}

proc markdown {} {
    global runs rows model corners doc
    set verchop [dict get $runs verchop]
    set frontend [dict get $runs frontend]

    set supply [find_row verchop supply_current]
    if {![dict exists $supply summary typ]} { error "datasheet: supply_current has no value at tt" }
    set supply_ua [datasheet::format_number [lindex [dict get $supply summary typ] 1]]
    if {![dict exists $frontend report figures frontend.area_um2]} {
        error "datasheet: frontend's report.json has no figure frontend.area_um2"
    }
    set area [format %.0f [dict get $frontend report figures frontend.area_um2]]
    foreach corner [dict get $verchop limits corners] {
        if {[dict get $corner name] eq "tt"} { set tt_corner $corner }
    }
    if {![info exists tt_corner]} { error "datasheet: the specification of verchop has no corner tt" }

    set text [string map [list \
        @VERCHOP_DATE@ [dict get $verchop date] @VERCHOP_VERDICT@ [dict get $verchop report verdict] \
        @FRONTEND_DATE@ [dict get $frontend date] @FRONTEND_VERDICT@ [dict get $frontend report verdict] \
        @MODEL_DATES@ [join [lmap corner $corners { string cat $corner " " [dict get $model $corner date] }] ", "] \
        @SUPPLY_RANGE@ [range_of vdd V] @TEMPERATURE_RANGE@ [range_of temp C] \
        @CORNERS@ [corner_table] \
        @ROWS@ [join [concat \
            [list [table_line [list Parameter {*}$corners Min "Typ (tt)" Max Limit Unit Status Source]] \
                [table_line [lrepeat [expr {[llength $corners] + 8}] ---]]] \
            [lmap row [dict get $rows verchop] { row_cells $verchop $row }] \
            [lmap row [dict get $rows frontend] { row_cells $frontend $row }]] \n] \
        @SUPPLY_UA@ $supply_ua \
        @TT_VDD@ [datasheet::format_limit [dict get $tt_corner vdd]] \
        @TT_TEMP@ [datasheet::format_limit [dict get $tt_corner temp]] \
        @AREA@ $area @LAYOUT_CHECKS@ [layout_checks] @SUPPLY_NETLIST@ [dict get $supply netlist] \
        @MODEL_TT_DATE@ [dict get $model tt date] \
        @PARAMS@ [params_table] \
        @PENDING@ [pending_table]] [template]]
    return $text
}

proc template {} {
    return {# verchop datasheet

This datasheet is generated by scripts/datasheet.tcl from the runs `signoff run signoff/verchop.toml`
(finished @VERCHOP_DATE@, verdict @VERCHOP_VERDICT@) and `signoff run signoff/frontend.toml`
(finished @FRONTEND_DATE@, verdict @FRONTEND_VERDICT@), both started by `make test`. It must not be
edited by hand. Run `make test` and then `make datasheet` to bring it up to date.

verchop is a chopper-stabilized, capacitively coupled differential front end for resistive bridge
sensors, built at transistor level on SKY130 for a 1.8 V supply. An input chopper turns the bridge
voltage into a 5 kHz square wave. A front end with a capacitive gain of 100 and a VGA with a gain
of 100 or 10 amplify it, and a demodulator turns it back into DC behind a 1 kHz RC low-pass. The
gain is 80 dB on the high range and 60 dB on the low range, and the signal band is DC to 500 Hz.

The offset and 1/f noise of both OTAs stay at DC ahead of the demodulator and leave the chain as a
5 kHz ripple. Each OTA is a fully differential two-stage Miller OTA with resistive-sense
common-mode feedback, whose DC point is set by subthreshold pseudo-resistors across its feedback
capacitors. A power-up reset starts each OTA as a unity-gain buffer and releases the front end
before the VGA. The front end is drawn in Magic, and the other blocks are schematics.

```
             ph1 ph2                                                    ph1 ph2
               |                                                          |
 inp --->+-----------+   +------------ frontend ------------+   +-- vga ----------------+   +-------------+   +---------+
         |  input    |-->| Cin 10p --+-- frontend_ota --+   |-->| Cin2 5p --+- vga_ota  |-->| demodulator |-->| lowpass |--> outp
 inn --->|  chopper  |-->| Cin 10p --+  Cf 0.1p || pseudo-R |-->| Cin2 5p --+  Cf2 bank |-->|             |-->| 1 kHz   |--> outn
         +-----------+   +----------------------------------+   +------- range ---------+   +-------------+   +---------+
 ibias --> bias (mirrors, vcm dividers)      powerup_reset --> reset switches across Cf and Cf2
```

## Ports

The subcircuit `verchop` takes its ports in this order.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Bridge output, 1 kOhm differential source, common mode VDD/2 +- 0.15 V |
| outp, outn | output | Low-pass outputs, 0.8 V differential at full scale, common mode 0.45 VDD, 2 pF load each |
| ph1, ph2 | input | Non-overlapping 5 kHz phases, rail to rail. ph1 passes inp to the positive side |
| range | input | Static. High selects 80 dB, low selects 60 dB |
| ibias | input | 10 uA reference current into the pin |
| vdd, vss | supply | @SUPPLY_RANGE@, rising from 0 V to VDD within 1 ms at start-up |

## Operating conditions

The supply range is @SUPPLY_RANGE@ and the temperature range is @TEMPERATURE_RANGE@. Full scale is
80 uV peak on the high range and 0.8 mV peak on the low range, which gives 0.8 V differential at
the output. Gain and offset are untrimmed. At start-up the supply rises from 0 V to VDD within
1 ms. The verchop run shows start-up from a 1 ms ramp, front end extracted, in two cases of the
project that the table below does not list: the recover bench at tt, ss_cold and ff_hot, with the
phases held low until 1 ms after the ramp, and the startup bench's row
startup_slow_ramp_low_supply, with the phases running, at ff_hot and 1.62 V. A slower ramp can
fail, and so does a 1 ms ramp when fast and cold at 1.98 V: a front-end re-arm while the phases
run leaves the AC-coupled VGA saturated after the ramp, and the chain reads far below its gain
until the VGA's DC elements drain the charge.

We characterize the chain at these corners:

@CORNERS@

## Electrical characteristics

The table gives every row of the specification at each corner, with the least and greatest value
over the corners and the typical value at tt. A cell with a range holds more than one value at that
corner. The source names the netlist and the run that made the figure, as configuration/bench.

- "extracted front end" is a verchop bench, in which the front end is its extracted layout
  (Magic's netlist with the parallel fingers of each transistor merged) and the bias, VGA,
  demodulator, low-pass and power-up reset are schematics.
- "Magic's extraction of the front end alone" is the front end's own bench on Magic's netlist.
- "model" is the real-number model of the chain, run by the model bench against one chopped
  transistor run at the same corner.

@ROWS@

Some rows need a word:

- The chopped gain is taken from +40 uV, -40 uV and zero DC inputs, with the output averaged over
  eight chopping periods after settling.
- startup_high takes the supply and the bridge from 0 V to VDD in a 20 us ramp, with the phases and
  ibias running from the start.
- ngspice has no periodic noise analysis, so the noise is an estimate from .noise of the unchopped
  chain with a 1 kOhm bridge, referred to the input at 5 kHz.
- The residual offset row gives mean - 3 sigma to mean + 3 sigma over its mismatch samples.
- The high-pass corner is taken at 85 C with each corner's process and supply.
- The THD row is the model's one nonlinearity, fitted at the VGA output to the VGA's transfer on
  transistors. It is not the chain's distortion on transistors, which no run of the project
  measures.
- The specification holds the typical gain rows and the supply current at tt alone.
- The status is signoff's, from the same run.

## Supply current and area

The chain draws @SUPPLY_UA@ uA from vdd at tt (@TT_VDD@ V, @TT_TEMP@ C), with the 10 uA reference
current included (verchop/chain_high, @SUPPLY_NETLIST@).

The drawn front end covers @AREA@ um2, by signoff's figure frontend.area_um2 of the frontend run.

## Curves

The curves come from the model bench folders of the verchop run (@MODEL_DATES@). The model bench
simulates the chain's blocks on transistors at each corner, fits the model to them and runs the
model, and each title names the corner and the run.

The unchopped gain of the chain on both ranges, with the front end, the VGA and the output low-pass
on their own, from .ac on transistors with ph1 held high:

![Unchopped gain](datasheet_gain.png)

The input-referred noise density of the unchopped chain on the high range, from .noise on
transistors at each corner:

![Input noise density](datasheet_noise.png)

The model bench's chopped transistor run on the high range, with its input stepped through 0,
+40 uV and -40 uV plateaus of 2.6 ms. The input is drawn 10^4 (80 dB) larger than the output, so at a
gain of exactly 80 dB the output would lie on the input:

![Chopped output](datasheet_chopped.png)

The model's output spectrum at full scale on both ranges, relative to the fundamental:

![Full-scale spectrum](datasheet_spectrum.png)

## Layout

![Front-end layout](frontend_layout.png)

The front end holds the input chopper, the Cin and Cf unit arrays in common centroid inside a ring
of dummy units, the DC elements and reset switches, and the OTA with its cross-quad input pair and
CMFB. It covers @AREA@ um2. @LAYOUT_CHECKS@

## Model parameters

The model bench fits these parameters from block simulations at each corner (params.txt of each
model folder, @MODEL_TT_DATE@ at tt).

@PARAMS@

## Rows not met

These rows stand in signoff/pending and are not met. The figure is the worst of the verchop or
frontend run above.

@PENDING@
}
}

# MAIN

proc main {} {
    global configurations runs rows model corners work doc limit_noise plots

    if {![file isfile [file join $doc frontend_layout.png]]} {
        error "datasheet: missing input [file join $doc frontend_layout.png]"
    }

    set runs [dict create]
    set rows [dict create]
    foreach name $configurations {
        dict set runs $name [load_configuration $name]
        set names [lmap corner [dict get $runs $name limits corners] { dict get $corner name }]
        if {$names ne $corners} { error "datasheet: the corners of $name are [join $names {, }], not [join $corners {, }]" }
        dict set rows $name [specification_rows [dict get $runs $name]]
    }
    set model [dict create]
    foreach corner $corners { dict set model $corner [load_model $corner] }
    set limit_noise [dict get [find_row verchop noise] spec max]

    if {[auto_execok gnuplot] eq ""} { error "datasheet: gnuplot is not on the path" }

    draw_plots
    set text [markdown]

    # Nothing in doc/ changes until every plot and the text are made.
    foreach name $plots {
        file copy -force [file join $work datasheet_$name.png] [file join $doc datasheet_$name.png]
    }
    set handle [open [file join $work datasheet.md] w]
    puts -nonewline $handle $text
    close $handle
    file rename -force [file join $work datasheet.md] [file join $doc datasheet.md]
    puts "datasheet: wrote [file join $doc datasheet.md] and [llength $plots] plots"
}

if {[catch main message]} {
    if {![string match datasheet:* $message]} { set message "datasheet: $message" }
    puts stderr $message
    exit 1
}
