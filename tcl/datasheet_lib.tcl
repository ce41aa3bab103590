package require Tcl 8.6
package require csv
package require json

namespace eval datasheet {
    namespace export *
}

# INPUT FILES

# A finite number: Tcl's own test takes nan and inf as doubles.
proc datasheet::is_number {text} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]} { return 0 }
    return [expr {abs($value) < Inf}]
}

proc datasheet::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} { error "datasheet: missing input $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} { error "datasheet: empty input $path" }
    return $text
}

# signoff's values.csv: one line per value, with the row's name, the corner (and sample or
# condition) it was taken at, the number, its unit and the netlist simulated.
proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "datasheet: $path line $number is not five fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[a-z][a-z0-9_]*$} $row] || $where eq "" || $unit eq "" || $netlist eq ""
                || ![is_number $value]} {
            error "datasheet: $path line $number is not parsed: $line"
        }
        if {[dict exists $values $row] && [dict get [lindex [dict get $values $row] 0] unit] ne $unit} {
            error "datasheet: $path line $number gives row $row in $unit, not [dict get [lindex [dict get $values $row] 0] unit]"
        }
        dict lappend values $row [dict create where $where value [expr {double($value)}] unit $unit netlist $netlist]
    }
    if {[dict size $values] == 0} { error "datasheet: $path holds no value" }
    return $values
}

# A markdown table with a known header, as a list of dictionaries keyed by the header's names.
proc datasheet::read_markdown_table {path columns} {
    set lines [split [string trim [read_text $path]] \n]
    set expected "| [join $columns { | }] |"
    if {[string trim [lindex $lines 0]] ne $expected} { error "datasheet: $path does not start with $expected" }
    if {![regexp {^\|(-+\|)+$} [string trim [lindex $lines 1]]]} {
        error "datasheet: $path has no separator line under its header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set line [string trim $line]
        if {![string match {|*|} $line]} { error "datasheet: $path line $number is not a table row: $line" }
        set cells {}
        foreach cell [split [string range $line 1 end-1] |] { lappend cells [string trim $cell] }
        if {[llength $cells] != [llength $columns]} {
            error "datasheet: $path line $number has [llength $cells] cells, not [llength $columns]"
        }
        set row [dict create]
        foreach name $columns cell $cells { dict set row $name $cell }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "datasheet: $path holds no row" }
    return $rows
}

proc datasheet::read_report {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} { error "datasheet: $path is not JSON: $report" }
    foreach key {name verdict figures} {
        if {![dict exists $report $key]} { error "datasheet: $path has no $key" }
    }
    if {![regexp {^[A-Z]+$} [dict get $report verdict]]} { error "datasheet: $path has no verdict" }
    dict for {name value} [dict get $report figures] {
        if {![is_number $value]} { error "datasheet: $path figure $name is not a number" }
    }
    return $report
}

# Model parameters as key value lines, comments after #.
proc datasheet::read_params {path} {
    set parameters [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[catch {llength $line} count] || $count != 2 || ![regexp {^[A-Za-z][A-Za-z0-9_.]*$} [lindex $line 0]]} {
            error "datasheet: $path line $number is not a key and a value: $line"
        }
        if {[dict exists $parameters [lindex $line 0]]} {
            error "datasheet: $path line $number repeats [lindex $line 0]"
        }
        dict set parameters {*}$line
    }
    if {[dict size $parameters] == 0} { error "datasheet: $path holds no parameter" }
    return $parameters
}

# A whitespace table of numbers with the given columns. Comment lines, and one header line that
# names exactly those columns, are passed over.
proc datasheet::read_columns {path names} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $rows] == 0 && $line eq [join $names " "]} continue
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![is_number $field]} { error "datasheet: $path line $number is not numeric: $line" }
            lappend row [expr {double($field)}]
        }
        if {[llength $row] != [llength $names]} {
            error "datasheet: $path line $number has [llength $row] columns, not [llength $names] ([join $names])"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "datasheet: $path holds fewer than two rows" }
    return $rows
}

# The locked limits files are TOML. Only their flat keys are read: strings, numbers, booleans,
# one-line arrays and inline tables. Corners and rows come back in the file's order.
proc datasheet::read_limits {path} {
    set corners {}
    set specs {}
    set section ""
    set current {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> name] || [regexp {^\[([a-z_]+)\]$} $line -> name]} {
            if {$section eq "corner"} { lappend corners $current }
            if {$section eq "spec"} { lappend specs $current }
            set section $name
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            error "datasheet: $path line $number is not parsed: $line"
        }
        dict set current $key [toml_value $text "$path line $number"]
    }
    if {$section eq "corner"} { lappend corners $current }
    if {$section eq "spec"} { lappend specs $current }
    if {[llength $corners] == 0 || [llength $specs] == 0} { error "datasheet: $path has no corner or no row" }
    foreach corner $corners {
        foreach key {name vdd temp} {
            if {![dict exists $corner $key]} { error "datasheet: $path has a corner with no $key" }
        }
    }
    foreach spec $specs {
        foreach key {name about figure unit} {
            if {![dict exists $spec $key]} { error "datasheet: $path has a row with no $key" }
        }
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            error "datasheet: $path row [dict get $spec name] has no limit"
        }
    }
    return [dict create corners $corners specs $specs]
}

proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} { return [subst -nocommands -novariables $value] }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> value]} { return [expr {$value eq "true"}] }
    if {[regexp {^(\S+)\s*(#.*)?$} $text -> value] && [is_number $value]} { return [expr {double($value)}] }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> inside]} {
        set items {}
        foreach item [regexp -all -inline {"[^"]*"|[^,\s]+} $inside] {
            lappend items [toml_value $item $where]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}\s*(#.*)?$} $text -> inside]} { return [string trim $inside] }
    error "datasheet: $where has a value that is not parsed: $text"
}

# Lines of signoff/pending: a key, then its reason.
proc datasheet::read_pending {path} {
    set items {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "datasheet: $path line $number has a key and no reason: $line"
        }
        lappend items [list $key [string trim $reason]]
    }
    return $items
}

# FIGURES OVER CORNERS

# The corner is the first word of signoff's where column ("tt", "ss_cold temp=85",
# "tt, 3sigma of 20 samples", "tt sample 4").
proc datasheet::corner_of {where corners} {
    set corner [lindex [split [string trim $where] " ,"] 0]
    if {$corner ni $corners} { error "datasheet: \"$where\" names no corner of [join $corners {, }]" }
    return $corner
}

# Least and greatest value at each corner, and over all corners. Typical is the tt corner.
proc datasheet::summarize {records corners} {
    set summary [dict create]
    set all {}
    foreach record $records {
        set corner [corner_of [dict get $record where] $corners]
        set value [dict get $record value]
        lappend all $value
        if {[dict exists $summary corner $corner]} {
            lassign [dict get $summary corner $corner] least greatest
            dict set summary corner $corner [list [expr {min($least, $value)}] [expr {max($greatest, $value)}]]
        } else {
            dict set summary corner $corner [list $value $value]
        }
    }
    if {[llength $all] == 0} { error "datasheet: no value to summarize" }
    dict set summary min [tcl::mathfunc::min {*}$all]
    dict set summary max [tcl::mathfunc::max {*}$all]
    if {[dict exists $summary corner tt]} { dict set summary typ [dict get $summary corner tt] }
    return $summary
}

# TEXT

proc datasheet::first_sentence {text} {
    set text [string trim $text]
    if {[regexp {^(.*?[^.])\.(\s|$)} $text -> sentence]} { return $sentence }
    return $text
}

proc datasheet::format_number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 1000} {
        set text [format %.0f $value]
    } elseif {$magnitude >= 100} {
        set text [format %.1f $value]
    } else {
        set text [format %.2f $value]
    }
    if {[regexp {^-0(\.0*)?$} $text]} { set text [string range $text 1 end] }
    return $text
}

proc datasheet::format_range {least greatest {scale 1.0}} {
    set low [format_number [expr {$least / $scale}]]
    set high [format_number [expr {$greatest / $scale}]]
    if {$low eq $high} { return $low }
    return "$low to $high"
}

# Rows in Hz above 1 kHz are shown in kHz.
proc datasheet::display_unit {unit values} {
    if {$unit eq "Hz" && [llength $values] > 0 && [tcl::mathfunc::min {*}$values] >= 1e3} {
        return [list kHz 1e3]
    }
    return [list $unit 1.0]
}

proc datasheet::limit_text {spec {scale 1.0}} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min} { set low [format_limit [expr {[dict get $spec min] / $scale}]] }
    if {$has_max} { set high [format_limit [expr {[dict get $spec max] / $scale}]] }
    if {$has_min && $has_max} { return "$low to $high" }
    if {$has_min} { return "at least $low" }
    return "at most $high"
}

proc datasheet::format_limit {value} {
    if {$value == round($value)} { return [format %.0f $value] }
    return [format %g $value]
}

# signoff's status, without its "on the schematic": the datasheet names the netlist itself.
proc datasheet::status_text {status} {
    if {![regexp {^(met|missed|not measured)\M(.*?)(\(stretch\))?$} $status -> word - stretch]} {
        error "datasheet: signoff status \"$status\" is not parsed"
    }
    if {$stretch ne ""} { return "$word, stretch" }
    return $word
}

proc datasheet::file_date {path} {
    if {![file exists $path]} { error "datasheet: missing input $path" }
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}
