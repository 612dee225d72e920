package require Tcl 8.6
package require csv
source [file join [file dirname [file dirname [file normalize [info script]]]] model model_sim.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable typical_corner tt_3v3_27c
    variable default_combination vy=1.6
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
    variable values_header {row where value unit netlist}

    # name, then meaning, unit shown and factor from the file's SI value
    variable parameters {
        VX_OFFSET   {{Vx - Vy at Ix = 0}                   mV    1e3}
        R_X         {{r_x}                                 Ohm   1.0}
        IZ_OFFSET   {{Iz offset of the transfer fit}       uA    1e6}
        GAIN_ERROR  {{gain error of the transfer fit}      %     1e2}
        RESIDUAL_P2 {{residual, Legendre P2 of Ix/200 uA}  uA    1e6}
        RESIDUAL_P3 {{residual, Legendre P3 of Ix/200 uA}  uA    1e6}
        RESIDUAL_P4 {{residual, Legendre P4 of Ix/200 uA}  uA    1e6}
        RESIDUAL_P5 {{residual, Legendre P5 of Ix/200 uA}  uA    1e6}
        F0          {{current gain, natural frequency}     MHz   1e-6}
        Q           {{current gain, quality factor}        1     1.0}
        IQ_CODE0    {{quiescent current, code 0}           uA    1e6}
        IQ_CODE1    {{quiescent current, code 1}           uA    1e6}
        IQ_CODE2    {{quiescent current, code 2}           uA    1e6}
        IQ_CODE3    {{quiescent current, code 3}           uA    1e6}
    }
}

# FILES
proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }
    return $text
}

proc datasheet::number {path line text} {
    set text [string trim $text]
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "$path line $line: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# TABLE.MD
# A cell may hold \| for a bar, so the bars are split only where they are not escaped.
proc datasheet::markdown_cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|" || [string index $line end-1] eq "\\"} {
        return {}
    }
    set marked [string map [list "\\|" \x01] [string range $line 1 end-1]]
    lmap cell [split $marked |] {string trim [string map [list \x01 "\\|"] $cell]}
}

proc datasheet::read_table {path} {
    variable table_header
    set lines [split [string trim [read_text $path]] \n]
    if {[markdown_cells [lindex $lines 0]] ne $table_header} {
        error "$path: header is not '| [join $table_header { | }] |'"
    }
    if {![regexp {^\|(\s*-+\s*\|)+$} [string trim [lindex $lines 1]]]} {
        error "$path: second line is not the header's rule"
    }

    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [markdown_cells $line]
        if {[llength $cells] != [llength $table_header]} {
            error "$path line $number: [llength $cells] cells where [llength $table_header] are expected"
        }
        lassign $cells text limit worst unit where least greatest status
        if {$text eq ""} {
            error "$path line $number: row without its text"
        }
        set row [dict create line $number text $text limit [parse_limit $path $number $limit] \
            limit_text $limit unit $unit where $where]
        dict set row status [parse_status $path $number $status]
        dict set row stretch [string match "*(stretch)" $status]
        if {[dict get $row status] eq "not measured"} {
            if {"$worst$where$least$greatest" ne ""} {
                error "$path line $number: a row that was not measured has figures"
            }
        } else {
            foreach name {worst least greatest} {
                dict set row $name [number $path $number [set $name]]
            }
            if {$where eq ""} {
                error "$path line $number: measured row without its place"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

proc datasheet::parse_limit {path line text} {
    set limit [dict create]
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at most (\S+)$} $part -> value] && ![dict exists $limit max]} {
            dict set limit max [number $path $line $value]
        } elseif {[regexp {^at least (\S+)$} $part -> value] && ![dict exists $limit min]} {
            dict set limit min [number $path $line $value]
        } else {
            error "$path line $line: limit '$text' is not 'at least X', 'at most X' or both"
        }
    }
    return $limit
}

proc datasheet::parse_status {path line text} {
    if {$text eq "not measured"} {
        return $text
    }
    if {![regexp {^(met|missed)( on [a-z ]+)?( \(stretch\))?$} $text -> verdict]} {
        error "$path line $line: unknown status '$text'"
    }
    return $verdict
}

# VALUES.CSV
# Returns the row names in file order and, for each, its {where value unit} lines.
proc datasheet::read_values {path} {
    variable values_header
    set lines [split [string trim [read_text $path]] \n]
    if {[csv::split [string trim [lindex $lines 0]]] ne $values_header} {
        error "$path: header is not '[join $values_header ,]'"
    }
    set names {}
    set entries [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != [llength $values_header]} {
            error "$path line $number: [llength $fields] fields where [llength $values_header] are expected"
        }
        lassign $fields name where value unit
        if {![regexp {^\w+$} $name] || [string trim $where] eq ""} {
            error "$path line $number: no row name or no place"
        }
        if {![dict exists $entries $name]} {
            lappend names $name
        } elseif {[lindex $names end] ne $name} {
            error "$path line $number: the lines of row $name are not together"
        }
        dict lappend entries $name [list $where [number $path $number $value] $unit]
    }
    if {[llength $names] == 0} {
        error "$path: no values"
    }
    return [list $names $entries]
}

# WORST AND TYPICAL
# The worst line has the least margin to any bound of the limit, the first one on a tie.
proc datasheet::margin {limit value} {
    set margins {}
    if {[dict exists $limit min]} {
        lappend margins [expr {$value - [dict get $limit min]}]
    }
    if {[dict exists $limit max]} {
        lappend margins [expr {[dict get $limit max] - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

proc datasheet::worst_index {limit entries} {
    set best -1
    set index 0
    foreach entry $entries {
        set margin [margin $limit [lindex $entry 1]]
        if {$best < 0 || $margin < $least} {
            set best $index
            set least $margin
        }
        incr index
    }
    return $best
}

proc datasheet::corner_of {where} {
    string trimright [lindex [split [string trim $where] " "] 0] ,
}

proc datasheet::qualifiers {where} {
    set corner [corner_of $where]
    string trim [string trimleft [string range [string trim $where] [string length $corner] end] ,]
}

# One typical line is shown as it is. Of several, the default combination is taken
# where it exists, else the worst of them, and the cell says which.
proc datasheet::typical {limit entries} {
    variable typical_corner
    variable default_combination
    set typical [lmap entry $entries {
        if {[corner_of [lindex $entry 0]] ne $typical_corner} continue
        set entry
    }]
    if {[llength $typical] == 0} {
        return "not run at $typical_corner"
    }
    if {[llength $typical] == 1} {
        return [figure [lindex $typical 0 1]]
    }
    set default [lmap entry $typical {
        if {$default_combination ni [regexp -all -inline {[^\s,]+} [lindex $entry 0]]} continue
        set entry
    }]
    if {[llength $default] == 1} {
        return "[figure [lindex $default 0 1]] ($default_combination)"
    }
    set pool [expr {[llength $default] > 1 ? $default : $typical}]
    set entry [lindex $pool [worst_index $limit $pool]]
    return "[figure [lindex $entry 1]] (worst, [qualifiers [lindex $entry 0]])"
}

proc datasheet::figure {value} {
    format %.5g $value
}

proc datasheet::same {a b} {
    expr {abs($a - $b) <= 1e-4 * max(abs($a), abs($b)) + 1e-12}
}

# CONFIGURATION
# A row that was not measured has no line in values.csv, so its name comes from the
# configuration, matched on the row's text.
proc datasheet::config_names {path} {
    variable root
    set names [dict create]
    set files [list $path]
    for {set index 0} {$index < [llength $files]} {incr index} {
        set file [lindex $files $index]
        set section ""
        set name ""
        set about ""
        foreach line [concat [split [read_text $file] \n] {{[[end]]}}] {
            if {[regexp {^\s*\[+([^\]]*)\]+\s*$} $line -> header]} {
                if {$section eq "spec" && $name ne "" && $about ne ""} {
                    dict set names $about $name
                }
                set section $header
                set name ""
                set about ""
            } elseif {$section eq "" && [regexp {^\s*include\s*=\s*"([^"]+)"} $line -> include]} {
                lappend files [file join $root $include]
            } elseif {$section eq "spec" && [regexp {^\s*(name|about)\s*=\s*"((?:[^"\\]|\\.)*)"} $line -> key value]} {
                set $key [string map [list "\\\"" "\"" "\\\\" "\\"] $value]
            }
        }
    }
    return $names
}

proc datasheet::plain_text {text} {
    string map [list "\\|" |] $text
}

# ROWS
# table.md and values.csv list the rows in the same order, so each measured row takes
# the next row of values.csv. Its worst line, least and greatest must agree with the
# table's, to catch a row that was paired wrongly.
proc datasheet::rows {spec {config ""}} {
    set table_path [file join $spec table.md]
    set values_path [file join $spec values.csv]
    set table [read_table $table_path]
    lassign [read_values $values_path] names entries

    set rows {}
    set next 0
    foreach row $table {
        set line [dict get $row line]
        set text [plain_text [dict get $row text]]
        set limit [dict get $row limit]

        # NOT MEASURED
        if {[dict get $row status] eq "not measured"} {
            if {$config eq ""} {
                error "$table_path line $line: row '$text' was not measured, and no configuration names it"
            }
            set known [config_names $config]
            if {![dict exists $known $text]} {
                error "$table_path line $line: row '$text' is not in $config"
            }
            set name [dict get $known $text]
            if {[dict exists $entries $name]} {
                error "$table_path line $line: row $name is not measured, yet values.csv has it"
            }
            dict set row name $name
            foreach key {worst typical} {
                dict set row $key "not measured"
            }
            dict set row source [source_of $name]
            lappend rows $row
            continue
        }

        # MEASURED
        if {$next >= [llength $names]} {
            error "$table_path line $line: row '$text' has no row left in values.csv"
        }
        set name [lindex $names $next]
        incr next
        set lines [dict get $entries $name]
        foreach entry $lines {
            if {[lindex $entry 2] ne [dict get $row unit]} {
                error "$values_path: row $name is in '[lindex $entry 2]', table.md line $line in '[dict get $row unit]'"
            }
        }
        set worst [lindex $lines [worst_index $limit $lines]]
        set values [lmap entry $lines {lindex $entry 1}]
        if {[lindex $worst 0] ne [dict get $row where] || ![same [lindex $worst 1] [dict get $row worst]]
                || ![same [tcl::mathfunc::min {*}$values] [dict get $row least]]
                || ![same [tcl::mathfunc::max {*}$values] [dict get $row greatest]]} {
            error "$values_path: row $name (worst [lindex $worst 1] at [lindex $worst 0]) does not match table.md line $line '$text' (worst [dict get $row worst] at [dict get $row where])"
        }
        set met [expr {[margin $limit [lindex $worst 1]] >= 0.0}]
        if {$met != ([dict get $row status] eq "met")} {
            error "$table_path line $line: row $name reads [dict get $row status], but its worst figure [lindex $worst 1] says otherwise"
        }
        dict set row name $name
        dict set row worst_value [lindex $worst 1]
        dict set row worst "[figure [lindex $worst 1]] at [lindex $worst 0]"
        dict set row typical [typical $limit $lines]
        dict set row source [source_of $name]
        dict set row entries $lines
        lappend rows $row
    }
    if {$next < [llength $names]} {
        error "$values_path: rows [join [lrange $names $next end] {, }] have no line in table.md"
    }
    return $rows
}

# The model's own rows compare its two simulators and run its testbench.
proc datasheet::source_of {name} {
    if {$name in {model_simulators_agree model_testbench}} {
        return "model"
    }
    if {[string match model_* $name] || [string match gain_error_model* $name]} {
        return "model against extracted core"
    }
    return "extracted core"
}

proc datasheet::row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name in the run"
}

proc datasheet::corners {rows} {
    set corners {}
    foreach row $rows {
        if {![dict exists $row entries]} continue
        foreach entry [dict get $row entries] {
            set corner [corner_of [lindex $entry 0]]
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    return $corners
}

# RST
proc datasheet::rst_text {text} {
    set text [string map [list "\\" "\\\\" | "\\|" * "\\*" ` "\\`"] [plain_text $text]]
    regsub -all {_(?=\W|$)} $text {\\_} text

    # A cell of punctuation alone (%) would read as a section adornment.
    if {[regexp {^[[:punct:]]+$} $text]} {
        set text "\\$text"
    }
    return $text
}

proc datasheet::list_table {title widths headers rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "   :widths: [join $widths { }]" ""]
    foreach row [concat [list $headers] $rows] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? {*} : { }}] - [rst_text $cell]"
            set first 0
        }
    }
    join $lines \n
}

proc datasheet::rows_rst {rows run} {
    set cells {}
    foreach row $rows {
        set status [dict get $row status]
        if {[dict get $row stretch]} {
            append status " (stretch)"
        }
        set unit [expr {[dict get $row unit] eq "" ? 1 : [dict get $row unit]}]
        lappend cells [list [dict get $row name] [dict get $row text] [dict get $row limit_text] \
            [dict get $row worst] [dict get $row typical] $unit $status [dict get $row source]]
    }
    set headers {Row {What it is} Limit {Worst, where} {Typical (tt_3v3_27c)} Unit Status Source}
    return ".. Written by doc/datasheet.tcl from table.md and values.csv of the run \"$run\". Changes belong in the script.\n\n[list_table "Rows of the specification, $run" {12 26 9 14 11 5 8 10} $headers $cells]\n"
}

# The model folder may be absent only while the model rows stand unmeasured.
# Once any of them is measured, every corner of the run must have its parameter file.
proc datasheet::model_rst {spec rows run} {
    variable parameters
    set comment ".. Written by doc/datasheet.tcl from the model parameters of the run \"$run\". Changes belong in the script."
    set folder [file join $spec model]
    set measured [lmap row $rows {
        if {[dict get $row source] eq "extracted core" || [dict get $row status] eq "not measured"} continue
        dict get $row name
    }]
    if {![file isdirectory $folder] && [llength $measured] == 0} {
        return "$comment\n\nThe run \"$run\" holds no fitted model parameters, because its model rows were not measured.\n"
    }

    if {[dict keys $parameters] ne [list {*}$model_sim::names]} {
        error "the datasheet's model parameters differ from the model's: [dict keys $parameters]"
    }
    set corners [corners $rows]
    set fitted [dict create]
    foreach corner $corners {
        dict set fitted $corner [model_sim::read_parameters [file join $folder $corner coltrac_params.txt]]
    }
    set cells {}
    dict for {name description} $parameters {
        lassign $description text unit factor
        set row [list $name $text $unit]
        foreach corner $corners {
            lappend row [format %.4g [expr {$factor * [dict get $fitted $corner $name]}]]
        }
        lappend cells $row
    }
    set widths [concat {16 28 8} [lrepeat [llength $corners] 12]]
    return "$comment\n\n[list_table "Model parameters fitted at each corner to the extracted core, $run" $widths [concat {Parameter Meaning Unit} $corners] $cells]\n"
}

proc datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh doc/datasheet.tcl ?-run NAME? ?-config FILE? ?-out FOLDER? ?SPEC?"
    set options [dict create -run "make check" -config [file join $datasheet::root signoff coltrac.toml] \
        -out [file join $datasheet::root doc]]
    set spec [file join $datasheet::root build signoff coltrac spec]
    set arguments $argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        if {[dict exists $options $argument] && [llength $arguments] > 0} {
            set arguments [lassign $arguments value]
            dict set options $argument $value
        } elseif {[string index $argument 0] ne "-" && [llength $arguments] == 0} {
            set spec $argument
        } else {
            puts stderr $usage
            exit 2
        }
    }

    # Both files are made before either is written, so a failed run leaves the old pair.
    if {[catch {
        set rows [datasheet::rows $spec [dict get $options -config]]
        set rows_text [datasheet::rows_rst $rows [dict get $options -run]]
        set model_text [datasheet::model_rst $spec $rows [dict get $options -run]]
    } message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    set out [dict get $options -out]
    datasheet::write_text [file join $out datasheet_rows.rst] $rows_text
    datasheet::write_text [file join $out datasheet_model.rst] $model_text
    puts "[llength $rows] rows written to [file join $out datasheet_rows.rst], model table to [file join $out datasheet_model.rst]"
}
