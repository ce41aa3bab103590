package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl datasheet_lib.tcl]

set cases [file join $here cases]
set corners {tt ss_cold ff_hot}

proc record {where value} {
    dict create where $where value $value unit dB netlist schematic
}

# VALUES.CSV

test datasheet-values-read {rows, quoted where fields and numbers} -body {
    set values [datasheet::read_values [file join $cases datasheet_values.csv]]
    list [dict keys $values] [llength [dict get $values gain_high]] \
        [dict get [lindex [dict get $values offset] 0] where] \
        [dict get [lindex [dict get $values gain_high] 2] value] \
        [dict get [lindex [dict get $values hp_hot] 0] unit]
} -result {{gain_high offset hp_hot} 3 {tt, 3sigma of 20 samples} 79.403 Hz}

test datasheet-values-garbled {a line with a unit in its value field fails} -body {
    datasheet::read_values [file join $cases datasheet_garbled.csv]
} -returnCodes error -match glob -result {*datasheet_garbled.csv line 3 is not*}

test datasheet-values-short {a line short of a field fails} -setup {
    set path [makeFile "row,where,value,unit,netlist\ngain_high,tt,79.49,dB\n" short.csv]
} -body {
    datasheet::read_values $path
} -cleanup {
    removeFile short.csv
} -returnCodes error -match glob -result {*short.csv line 2 is not five fields*}

test datasheet-values-missing {a missing values.csv fails} -body {
    datasheet::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {datasheet: missing input *no_such_values.csv}

test datasheet-values-header {a file without signoff's header fails} -body {
    datasheet::read_values [file join $cases datasheet_table.md]
} -returnCodes error -match glob -result {*does not start with row,where,value,unit,netlist}

# MIN, TYP AND MAX OVER CORNERS

test datasheet-summary-rising {least at tt, greatest at ff_hot} -body {
    set summary [datasheet::summarize [list [record tt 79.1] [record ss_cold 79.5] [record ff_hot 80.2]] $corners]
    list [dict get $summary min] [dict get $summary typ] [dict get $summary max]
} -result {79.1 {79.1 79.1} 80.2}

test datasheet-summary-falling {the same values in the other order} -body {
    set summary [datasheet::summarize [list [record tt 80.2] [record ss_cold 79.5] [record ff_hot 79.1]] $corners]
    list [dict get $summary min] [dict get $summary typ] [dict get $summary max]
} -result {79.1 {80.2 80.2} 80.2}

test datasheet-summary-samples {several values at one corner, in both orders} -body {
    set first [datasheet::summarize [list [record "tt, 3sigma of 20 samples" -0.17] \
        [record "tt, 3sigma of 20 samples" 0.29] [record "ss_cold temp=85" 0.05]] $corners]
    set second [datasheet::summarize [list [record "ss_cold temp=85" 0.05] \
        [record "tt, 3sigma of 20 samples" 0.29] [record "tt, 3sigma of 20 samples" -0.17]] $corners]
    list [dict get $first corner tt] [dict get $second corner tt] [dict get $first min] [dict get $second max] \
        [dict exists $first corner ff_hot]
} -result {{-0.17 0.29} {-0.17 0.29} -0.17 0.29 0}

test datasheet-summary-corner {a value at a corner that is not in the specification fails} -body {
    datasheet::summarize [list [record "sf_hot" 79.3]] $corners
} -returnCodes error -match glob -result {*"sf_hot" names no corner*}

# OTHER INPUTS

test datasheet-table-read {signoff's table, with empty cells} -body {
    set rows [datasheet::read_markdown_table [file join $cases datasheet_table.md] \
        {Row Limit Worst Unit Where Least Greatest Status}]
    list [llength $rows] [dict get [lindex $rows 1] Worst] [datasheet::status_text [dict get [lindex $rows 1] Status]] \
        [datasheet::status_text [dict get [lindex $rows 2] Status]]
} -result {3 {} {not measured} {met, stretch}}

test datasheet-table-status {a status that signoff does not print fails} -body {
    datasheet::status_text "waived"
} -returnCodes error -match glob -result {*"waived" is not parsed}

test datasheet-limits-read {corners and rows of a limits file} -body {
    set limits [datasheet::read_limits [file join $cases datasheet_limits.toml]]
    set gain [lindex [dict get $limits specs] 0]
    set bandwidth [lindex [dict get $limits specs] 1]
    list [lmap corner [dict get $limits corners] { dict get $corner name }] \
        [dict get [lindex [dict get $limits corners] 1] temp] [dict get $gain corners] \
        [datasheet::limit_text $gain] [datasheet::limit_text $bandwidth 1e3] [dict get $bandwidth at]
} -result {{tt ss_cold} -40.0 {tt ss_cold} {79 to 81} {at least 200} {temp = 85}}

test datasheet-limits-garbled {a line that is not a key and a value fails} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"gain\"\nmin 79\n" garbled_limits.toml]
} -body {
    datasheet::read_limits $path
} -cleanup {
    removeFile garbled_limits.toml
} -returnCodes error -match glob -result {*line 3 is not parsed: min 79}

test datasheet-columns-read {a header line, a comment and two rows} -setup {
    set path [makeFile "# noise\nfrequency_hz en_nv\n1e3 20.5\n1e4 17.25\n" noise.dat]
} -body {
    datasheet::read_columns $path {frequency_hz en_nv}
} -cleanup {
    removeFile noise.dat
} -result {{1000.0 20.5} {10000.0 17.25}}

test datasheet-columns-short {a row short of a column fails} -setup {
    set path [makeFile "1e3 20.5\n1e4\n" noise.dat]
} -body {
    datasheet::read_columns $path {frequency_hz en_nv}
} -cleanup {
    removeFile noise.dat
} -returnCodes error -match glob -result {*line 2 has 1 columns, not 2*}

test datasheet-columns-nan {values that are not finite numbers fail} -setup {
    set nan [makeFile "1e3 20.5\n1e4 nan\n" nan.dat]
    set inf [makeFile "1e3 20.5\n1e4 -inf\n" inf.dat]
} -body {
    list [catch {datasheet::read_columns $nan {frequency_hz en_nv}} message] \
        [string match {*line 2 is not numeric: 1e4 nan} $message] \
        [catch {datasheet::read_columns $inf {frequency_hz en_nv}} message] \
        [string match {*line 2 is not numeric: 1e4 -inf} $message]
} -cleanup {
    removeFile nan.dat
    removeFile inf.dat
} -result {1 1 1 1}

test datasheet-params-garbled {a parameter line with two values fails} -setup {
    set path [makeFile "# fitted\ngain_fe 99.2\nbw_fe_hz 287e3 Hz\n" params.txt]
} -body {
    datasheet::read_params $path
} -cleanup {
    removeFile params.txt
} -returnCodes error -match glob -result {*line 3 is not a key and a value*}

test datasheet-report-verdict {a report without a verdict fails} -setup {
    set path [makeFile {{"name": "verchop", "figures": {}}} report.json]
} -body {
    datasheet::read_report $path
} -cleanup {
    removeFile report.json
} -returnCodes error -match glob -result {*has no verdict}

# TEXT

test datasheet-sentence {the first sentence stops at a period before a space, not inside a number} -body {
    list [datasheet::first_sentence "0.3 V short of 79 dB at ff_hot. Three attempts."] \
        [datasheet::first_sentence "not built yet: the model"]
} -result {{0.3 V short of 79 dB at ff_hot} {not built yet: the model}}

test datasheet-numbers {digits by magnitude, kHz above 1 kHz, no negative zero} -body {
    list [datasheet::format_number 79.4942] [datasheet::format_number 535.36] [datasheet::format_number 261872.0] \
        [datasheet::format_number -0.001] [datasheet::display_unit Hz {261872.0 200e3}] \
        [datasheet::display_unit Hz {50.9 250}] [datasheet::format_range 261872.0 307120.0 1e3]
} -result {79.49 535.4 261872 0.00 {kHz 1e3} {Hz 1.0} {261.9 to 307.1}}

# GENERATOR

test datasheet-generator-missing {a build tree without the runs fails and writes no datasheet} -setup {
    set root [makeDirectory empty_signoff]
    set doc [makeDirectory datasheet_doc]
    close [open [file join $doc frontend_layout.png] w]
} -body {
    set code [catch {exec [info nameofexecutable] [file join $here .. scripts datasheet.tcl] \
        --root $root --doc $doc --work [file join $doc work]} message]
    list $code [string match "datasheet: missing input *report.json*" $message] \
        [file exists [file join $doc datasheet.md]]
} -cleanup {
    removeDirectory empty_signoff
    removeDirectory datasheet_doc
} -result {1 1 0}

cleanupTests
