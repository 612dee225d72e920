package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches devices]
set build [file join $root build devices]
set note [file join $root doc devices.rst]

# CORNERS
set corners {
    tt_3v3_27c  mos_tt 3.3  27
    ss_3v0_m40c mos_ss 3.0 -40
    ss_3v0_125c mos_ss 3.0 125
    ff_3v6_m40c mos_ff 3.6 -40
}
set check_corner ss_3v0_m40c

# TABLE DEVICES
set table_devices {
    nmos 0.45 xn045
    nmos 1    xn100
    nmos 2    xn200
    nmos 4    xn400
    pmos 0.4  xp040
    pmos 1    xp100
    pmos 2    xp200
    pmos 4    xp400
}
set table_width 10.0
set densities {0.1 0.3 1 3 10 30}
set detail_densities {1 10}
set threshold_density 1

# HEADROOM PLAN
set tail_current 300e-6
set tail_vdsat 0.25
set tail_width 10.0
set pair_current 4e-6
set input_vy 1.2
set tail_room 0.15
set cmos_current 22e-6
set idle_gate 1.5
set shifts {a 0.75 b 1.0}
set pmos_gate_floor 0.2
set planned_pair_voltage 1.95

# FILES
proc read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc kit_path {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args]
}

# SIMULATOR SET-UP
proc spice_init {} {
    set lines {}
    foreach line [split [read_text [kit_path libs.tech ngspice .spiceinit]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend lines $line
    }
    if {[llength [lsearch -all -regexp $lines {^osdi\s}]] == 0} {
        error "the kit's .spiceinit loads no OSDI model"
    }
    lappend lines "set num_threads=1"
    return "[join $lines \n]\n"
}

proc corner_include {section vdd temperature} {
    set library [kit_path libs.tech ngspice models cornerMOShv.lib]
    if {![file isfile $library]} {
        error "missing model library $library"
    }
    return ".lib $library $section\n.temp $temperature\n.param vdd=$vdd\n"
}

proc prepare {folder deck section vdd temperature} {
    file mkdir $folder
    write_text [file join $folder .spiceinit] [spice_init]
    write_text [file join $folder corner.inc] [corner_include $section $vdd $temperature]
    file copy -force [file join $::benches $deck] [file join $folder $deck]
}

# SIMULATION
proc simulate {folder deck output} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set data [file join $folder $output]
    set log [file join $folder [file rootname $deck].log]
    file delete -force $data $log
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $folder/$deck: $message"
    }

    # ngspice exits with 0 after most netlist and convergence errors, so the log is read as well.
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*error|could not be simulated|interrupted|not converge|singular} $line]} {
            error "ngspice reported a problem in $log: [string trim $line]"
        }
    }
    return [read_columns $data]
}

proc read_columns {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[llength $lines] < 3} {
        error "$path holds no sweep"
    }
    set names [lindex $lines 0]
    set count [llength $names]
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $count} {
            error "$path: a row has [llength $line] fields against $count names"
        }
        foreach value $line {
            if {![regexp $number $value]} {
                error "$path: unparsed value '$value'"
            }
        }
        lappend rows $line
    }
    set columns [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $names $index]
        if {[dict exists $columns $name]} {
            continue
        }
        dict set columns $name [lmap row $rows {lindex $row $index}]
    }
    return $columns
}

proc column {data name} {
    if {![dict exists $data $name]} {
        error "no column $name in the simulation output"
    }
    return [dict get $data $name]
}

proc vector {type instance parameter} {
    return "@n.$instance.nsg13_hv_$type\[$parameter\]"
}

# INTERPOLATION
proc crossing {values target {scale linear}} {
    set previous [lindex $values 0]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {$previous < $target && $value >= $target} {
            if {$scale eq "log" && $previous > 0} {
                set fraction [expr {log($target / $previous) / log($value / $previous)}]
            } else {
                set fraction [expr {($target - $previous) / double($value - $previous)}]
            }
            return [list $index $fraction]
        }
        set previous $value
    }
    return {}
}

proc at {values point} {
    lassign $point index fraction
    set low [lindex $values [expr {$index - 1}]]
    set high [lindex $values $index]
    return [expr {$low + $fraction * ($high - $low)}]
}

proc crop {values count} {
    return [lrange $values 0 [expr {$count - 1}]]
}

proc usable_rows {data vdd} {
    set count 0
    foreach gate [column $data v-sweep] {
        if {$gate > $vdd + 1e-9} {
            break
        }
        incr count
    }
    return $count
}

proc bias_point {data type instance current {rows ""}} {
    set sweep [column $data v-sweep]
    set ids [column $data [vector $type $instance ids]]
    if {$rows ne ""} {
        set sweep [crop $sweep $rows]
        set ids [crop $ids $rows]
    }
    set point [crossing $ids $current log]
    if {$point eq ""} {
        return {}
    }
    set result [dict create gate [at $sweep $point] current $current]
    foreach parameter {gm gds vth vdss} {
        set name [vector $type $instance $parameter]
        if {[dict exists $data $name]} {
            dict set result $parameter [at [dict get $data $name] $point]
        }
    }
    return $result
}

proc must {point what} {
    if {$point eq ""} {
        error "$what is not reached in the sweep"
    }
    return $point
}

# FORMATTING
proc fixed {value digits} {
    return [format "%.${digits}f" $value]
}

proc figure {value} {
    return [format "%.3g" $value]
}

proc cell {value digits} {
    if {$value eq ""} {
        return n/a
    }
    return [fixed $value $digits]
}

proc verdict {ok} {
    return [expr {$ok ? "pass" : "fail"}]
}

proc rst_table {headers rows} {
    set widths {}
    foreach header $headers {
        lappend widths [string length $header]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            set length [string length $cell]
            if {$length > [lindex $widths $index]} {
                lset widths $index $length
            }
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    lappend lines [string trimright [join [lmap header $headers width $widths {format "%-*s" $width $header}] "  "]]
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] "  "]]
    }
    lappend lines $rule
    return "[join $lines \n]\n"
}

proc type_label {type} {
    return [string map {nmos NMOS pmos PMOS} $type]
}

proc shift_window {low high} {
    lassign $::shifts - first - last
    if {[dict get $low need] eq "" || [dict get $high need] eq ""} {
        return [list 0 "" "The pair does not reach the current within a 3.6 V gate difference."]
    }
    set low_margin [expr {[dict get $low available] - [dict get $low need]}]
    set high_margin [expr {[dict get $high available] - [dict get $high need]}]
    if {$low_margin >= 0 && $high_margin >= 0} {
        return [list 1 "" "The whole [fixed $first 2] to [fixed $last 2] V window suffices."]
    }
    set least [expr {$first - $low_margin * ($last - $first) / ($high_margin - $low_margin)}]
    if {$high_margin >= 0} {
        return [list 0 $least "Only shifts from about [fixed $least 2] V suffice."]
    }
    return [list 0 $least "It needs a shift of about [fixed $least 2] V, extrapolated from the ends of the window."]
}

# CORNER RUNS
set results [dict create]
foreach {corner section vdd temperature} $corners {
    set folder [file join $build $corner]
    prepare $folder sweep.cir $section $vdd $temperature
    puts "devices: $corner"
    dict set results $corner [simulate $folder sweep.cir sweep.txt]
}

# TABLE FIGURES
set thresholds [dict create]
set curves [dict create]
set details [dict create]
foreach {corner section vdd temperature} $corners {
    set data [dict get $results $corner]
    set rows [usable_rows $data $vdd]
    foreach {type length instance} $table_devices {
        set point [must [bias_point $data $type $instance [expr {$threshold_density * $table_width * 1e-6}] $rows] \
            "$corner $instance at $threshold_density uA/um"]
        dict set thresholds $corner $instance [dict get $point vth]

        set row {}
        foreach density $densities {
            set current [expr {$density * $table_width * 1e-6}]
            set point [bias_point $data $type $instance $current $rows]
            lappend row [expr {$point eq "" ? "" : [dict get $point gm] / $current}]
        }
        dict set curves $corner $instance $row

        foreach density $detail_densities {
            set current [expr {$density * $table_width * 1e-6}]
            dict set details $corner $instance $density [bias_point $data $type $instance $current $rows]
        }
    }
}

# TAIL SIZING
set check_data [dict get $results $check_corner]
set tails [dict create]
foreach {type instance} {nmos xtn pmos xtp} {
    set vdss [column $check_data [vector $type $instance vdss]]
    set point [must [crossing $vdss $tail_vdsat] "$check_corner $instance Vdsat of $tail_vdsat V"]
    set current [at [column $check_data [vector $type $instance ids]] $point]
    set gm [at [column $check_data [vector $type $instance gm]] $point]
    set density [expr {$current / $tail_width * 1e6}]
    set width [expr {$tail_current * 1e6 / $density}]
    set drawn [expr {int(ceil($width))}]
    set fingers [expr {int(ceil($drawn / 10.0))}]
    dict set tails $type [dict create density $density gm_id [expr {$gm / $current}] \
        width $width drawn $drawn fingers $fingers]
}

lassign [lrange $corners [expr {[lsearch -exact $corners $check_corner] + 1}] end] check_section check_vdd check_temperature
set folder [file join $build tails]
prepare $folder tails.cir $check_section $check_vdd $check_temperature
write_text [file join $folder tails.inc] [format ".param wn=%du ngn=%d wp=%du ngp=%d\n" \
    [dict get $tails nmos drawn] [dict get $tails nmos fingers] \
    [dict get $tails pmos drawn] [dict get $tails pmos fingers]]
puts "devices: tails at $check_corner"
set tail_data [simulate $folder tails.cir tails.txt]
foreach {type instance} {nmos xtn pmos xtp} {
    set point [must [bias_point $tail_data $type $instance $tail_current] "$instance at $tail_current A"]
    dict set tails $type check [dict get $point vdss]
    dict set tails $type check_gate [dict get $point gate]
    dict set tails $type check_gm_id [expr {[dict get $point gm] / $tail_current}]
    dict set tails $type check_overdrive [expr {[dict get $point gate] - [dict get $point vth]}]
}

# BODY EFFECT
set body [dict create]
foreach {type without with} {nmos xbn0 xbn3 pmos xbp0 xbp3} {
    dict set body $type zero [dict get [must [bias_point $check_data $type $without $pair_current] "$without at $pair_current A"] vth]
    dict set body $type biased [dict get [must [bias_point $check_data $type $with $pair_current] "$with at $pair_current A"] vth]
}

# INPUT PAIR
set tail_node [lindex [column $check_data tail] 0]
set input_current [lindex [column $check_data [vector nmos xin ids]] 0]
if {abs($input_current - $pair_current) > 1e-3 * $pair_current} {
    error "input pair device carries $input_current A, not $pair_current A"
}
set input_vgs [expr {$input_vy - $tail_node}]

# CMOS PAIR
set body_cases {
    s sources "bodies at the joined sources"
    m mixed   "the NMOS body at ground and the PMOS body at the joined sources"
    r rails   "the NMOS body at ground and the PMOS body at VDD"
}

set pairs [dict create]
foreach {corner section vdd temperature} $corners {
    set data [dict get $results $corner]
    set sweep [column $data v-sweep]
    foreach {body_code body_name body_text} $body_cases {
        foreach {shift_code shift} $shifts {
            set suffix $body_code$shift_code
            set nmos_gate [expr {$idle_gate + $shift}]
            set point [crossing [column $data [vector nmos xcn$suffix ids]] $cmos_current log]
            set entry [dict create need "" available [expr {$nmos_gate - $pmos_gate_floor}]]
            if {$point ne ""} {
                set need [at $sweep $point]
                set source [at [column $data x$suffix] $point]
                set pmos_current [at [column $data [vector pmos xcp$suffix ids]] $point]
                if {abs($pmos_current - $cmos_current) > 1e-3 * $cmos_current} {
                    error "$corner CMOS pair $suffix: PMOS carries $pmos_current A against $cmos_current A"
                }
                dict set entry need $need
                dict set entry vgs_n [expr {$nmos_gate - $source}]
                dict set entry vsg_p [expr {$source - ($nmos_gate - $need)}]
            }
            dict set pairs $corner $body_code $shift_code $entry
        }
        dict set pairs $corner $body_code window \
            [shift_window [dict get $pairs $corner $body_code a] [dict get $pairs $corner $body_code b]]
    }
}

# NOTE TEXT
set text {}
append text "Device table\n============\n\n"
append text "Coltrac is built from the kit's 3.3 V transistors, sg13_hv_nmos and sg13_hv_pmos.\n"
append text "We size the conveyor from their threshold, gm/ID, saturation voltage and output conductance at the four signoff corners,\n"
append text "and the headroom that the circuit plan relies on has to hold at the slow cold corner.\n"
append text "All figures are schematic-level DC simulations of the kit's PSP 103.6 models in ngspice.\n"
append text "They include no layout parasitics and no mismatch.\n\n"
append text "We regenerate the note with ``make devices``.\n"
append text "It runs ``doc/devices.tcl`` on the decks in ``benches/devices``, keeps its runs under ``build/devices`` and rewrites this file,\n"
append text "so changes belong in the script and not here.\n\n"

append text "Set-up\n------\n\n"
append text "- The models are the kit's high-voltage MOS corner library, one section per corner as listed below.\n"
append text "- The devices are the kit's subcircuits with ng = 1, so the junction areas are those the subcircuit computes.\n"
append text "- Table devices are 10 um wide, with \\|VDS\\| = 1 V and the bulk tied to the source.\n"
append text "- One DC run per corner sweeps \\|VGS\\| from 0 to 3.6 V in 2 mV steps.\n"
append text "  Each figure is read at its drain current by interpolating on log ID between the two nearest sweep points.\n"
append text "- Table points use \\|VGS\\| up to the corner's VDD only.\n"
append text "  An entry of n/a marks a current that the device does not reach there.\n"
append text "- Vt is the model's operating-point threshold (PSP ``vth``) at ID/W = $threshold_density uA/um.\n"
append text "  It includes the drain-induced lowering at that bias.\n"
append text "- Vdsat is the model's operating-point saturation voltage (PSP ``vdss``), not VGS - Vt.\n"
append text "- gds is the model's output conductance, and the intrinsic gain is gm/gds.\n"
append text "- PMOS voltages are given as magnitudes.\n"
append text "- Where Vdsat exceeds 1 V the device is out of saturation at the table's \\|VDS\\|, which is why its gds is high and its gain low.\n\n"

set rows {}
foreach {corner section vdd temperature} $corners {
    lappend rows [list $corner $section $vdd $temperature]
}
append text [rst_table {corner "MOS section" "VDD (V)" "T (C)"} $rows] "\n"

append text "Threshold voltage\n-----------------\n\n"
append text "Vt in V at ID/W = $threshold_density uA/um and \\|VDS\\| = 1 V.\n\n"
set rows {}
foreach {type length instance} $table_devices {
    set row [list [type_label $type] $length]
    foreach {corner section vdd temperature} $corners {
        lappend row [fixed [dict get $thresholds $corner $instance] 3]
    }
    lappend rows $row
}
append text [rst_table [concat {device "L (um)"} [dict keys $results]] $rows] "\n"

append text "Transconductance efficiency\n---------------------------\n\n"
append text "gm/ID in 1/V against ID/W in uA/um, at \\|VDS\\| = 1 V.\n\n"
foreach {corner section vdd temperature} $corners {
    set title "gm/ID at $corner"
    append text "$title\n[string repeat ~ [string length $title]]\n\n"
    set rows {}
    foreach {type length instance} $table_devices {
        set row [list [type_label $type] $length]
        foreach value [dict get $curves $corner $instance] {
            lappend row [cell $value 1]
        }
        lappend rows $row
    }
    append text [rst_table [concat {device "L (um)"} $densities] $rows] "\n"
}

append text "Saturation voltage and output conductance\n-----------------------------------------\n\n"
append text "At ID/W = 1 and 10 uA/um and \\|VDS\\| = 1 V.\n"
append text "\\|VGS\\| and Vdsat are in V, gds is in uS and the gain is gm/gds.\n\n"
foreach {corner section vdd temperature} $corners {
    set title "Vdsat and gds at $corner"
    append text "$title\n[string repeat ~ [string length $title]]\n\n"
    set rows {}
    foreach {type length instance} $table_devices {
        set row [list [type_label $type] $length]
        foreach density $detail_densities {
            set point [dict get $details $corner $instance $density]
            if {$point eq ""} {
                lappend row n/a n/a n/a n/a
            } else {
                lappend row [fixed [dict get $point gate] 3] [fixed [dict get $point vdss] 3] \
                    [figure [expr {[dict get $point gds] * 1e6}]] \
                    [fixed [expr {[dict get $point gm] / [dict get $point gds]}] 0]
            }
        }
        lappend rows $row
    }
    set headers {device "L (um)"}
    foreach density $detail_densities {
        lappend headers "VGS $density" "Vdsat $density" "gds $density" "gain $density"
    }
    append text [rst_table $headers $rows] "\n"
}

append text "Headroom\n--------\n\n"
append text "The checks below take the plan's bias points at $check_corner unless a line says otherwise.\n"
append text "The tails are sized from the 10 um wide L = 2 um devices at \\|VDS\\| = 0.3 V.\n"
append text "We read the ID/W at which Vdsat reaches [fixed $tail_vdsat 2] V, scale the width to [format %g [expr {$tail_current * 1e6}]] uA,\n"
append text "and confirm with a second run of the device at the rounded-up width in fingers of at most 10 um.\n\n"

set findings {}
foreach type {nmos pmos} {
    set tail [dict get $tails $type]
    set ok [expr {[dict get $tail check] <= $tail_vdsat}]
    lappend findings [format "%s tail, L = 2 um, %g uA. Vdsat reaches %.2f V at ID/W = %.2f uA/um, where gm/ID = %.1f /V, so W >= %.0f um. A W = %d um device in %d fingers gives Vdsat = %.3f V at \\|VGS\\| = %.3f V (\\|VGS\\| - \\|Vt\\| = %.3f V) and gm/ID = %.1f /V. **%s**" \
        [type_label $type] [expr {$tail_current * 1e6}] $tail_vdsat [dict get $tail density] [dict get $tail gm_id] \
        [dict get $tail width] [dict get $tail drawn] [dict get $tail fingers] [dict get $tail check] \
        [dict get $tail check_gate] [dict get $tail check_overdrive] [dict get $tail check_gm_id] [verdict $ok]]
}
lappend findings [format "Body effect on an NMOS pair device, W/L = 20/1, %g uA. Vt is %.3f V at VSB = 0 and %.3f V at VSB = 0.3 V, a rise of %.0f mV." \
    [expr {$pair_current * 1e6}] [dict get $body nmos zero] [dict get $body nmos biased] \
    [expr {([dict get $body nmos biased] - [dict get $body nmos zero]) * 1e3}]]
lappend findings [format "Body effect on a PMOS pair device, W/L = 20/1, %g uA. \\|Vt\\| is %.3f V at VBS = 0 and %.3f V at VBS = 0.3 V, a rise of %.0f mV." \
    [expr {$pair_current * 1e6}] [dict get $body pmos zero] [dict get $body pmos biased] \
    [expr {([dict get $body pmos biased] - [dict get $body pmos zero]) * 1e3}]]
lappend findings [format "Input pair at Vy = %.1f V. The NMOS pair device (W/L = 20/1, body at 0 V, VDS = 1 V) needs VGS = %.3f V at %g uA, so the tail node sits at %.3f V against the %.2f V the tail needs. **%s**" \
    $input_vy $input_vgs [expr {$pair_current * 1e6}] $tail_node $tail_room [verdict [expr {$tail_node >= $tail_room}]]]

foreach {body_code body_name body_text} $body_cases {
    set entry [dict get $pairs $check_corner $body_code a]
    lassign [dict get $pairs $check_corner $body_code window] ok least window_text
    if {[dict get $entry need] eq ""} {
        lappend findings "CMOS pair with $body_text. $window_text **fail**"
        continue
    }
    lappend findings [format "CMOS pair with %s. VGS_n + VSG_p = %.3f V at %g uA (plan %.2f V) with the NMOS gate at %.2f V, against %.2f V offered at a %.2f V shift. %s **%s**" \
        $body_text [dict get $entry need] [expr {$cmos_current * 1e6}] $planned_pair_voltage \
        [expr {$idle_gate + [dict get $shifts a]}] [dict get $entry available] [dict get $shifts a] \
        $window_text [verdict $ok]]
}
foreach finding $findings {
    append text "- $finding\n"
    puts "devices: [string map {** "" \\| |} $finding]"
}
append text "\n"

append text "CMOS pair at every corner\n~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
append text "The pair is an NMOS and a PMOS, each W/L = 10/1, in series from VDD to ground with their sources joined.\n"
append text [format "The NMOS gate sits at G = %.1f V plus the shift, and the PMOS gate is swept down until the pair carries %g uA.\n" \
    $idle_gate [expr {$cmos_current * 1e6}]]
append text [format "The gate difference on offer is (%.1f V + shift) - %.1f V, and the margin is what is left of it after VGS_n + VSG_p.\n" \
    $idle_gate $pmos_gate_floor]
append text "The bodies sit at the joined sources (sources), with the NMOS body at ground and the PMOS body at the sources (mixed),\n"
append text "or with the NMOS body at ground and the PMOS body at VDD (rails).\n"
append text "Unless the NMOS sits in an isolated p-well, its body is at ground, so the mixed case is the one to design for.\n\n"
set rows {}
foreach {corner section vdd temperature} $corners {
    foreach {body_code body_name body_text} $body_cases {
        foreach {shift_code shift} $shifts {
            set entry [dict get $pairs $corner $body_code $shift_code]
            set need [dict get $entry need]
            set available [dict get $entry available]
            if {$need eq ""} {
                lappend rows [list $corner $body_name [fixed $shift 2] n/a n/a n/a [fixed $available 2] n/a]
                continue
            }
            lappend rows [list $corner $body_name [fixed $shift 2] \
                [fixed [dict get $entry vgs_n] 3] [fixed [dict get $entry vsg_p] 3] [fixed $need 3] \
                [fixed $available 2] [fixed [expr {$available - $need}] 3]]
        }
    }
}
append text [rst_table {corner bodies "shift (V)" "VGS_n (V)" "VSG_p (V)" "sum (V)" "offered (V)" "margin (V)"} $rows] "\n"

append text "The window check per corner gives the least shift that lets the pair conduct where the window falls short.\n"
append text "A least shift above 1.0 V is extrapolated from the ends of the window.\n\n"
set rows {}
foreach {corner section vdd temperature} $corners {
    foreach {body_code body_name body_text} $body_cases {
        lassign [dict get $pairs $corner $body_code window] ok least window_text
        if {$ok} {
            set least "in window"
        } elseif {$least eq ""} {
            set least "not reached"
        } else {
            set least [fixed $least 2]
        }
        lappend rows [list $corner $body_name $least [verdict $ok]]
    }
}
append text [rst_table {corner bodies "least shift (V)" window} $rows] "\n"

append text "Limits\n------\n\n"
append text "- The figures come from the kit's models at schematic level and carry neither layout parasitics nor mismatch.\n"
append text "- Vdsat is the model's own figure. In weak and moderate inversion it sits well below VGS - Vt.\n"
append text "- The tail widths assume the drain sits 0.3 V from the rail. They are a starting point for the bias design, not a final size.\n"
append text "- The plan gives no size for a PMOS pair device, so its body effect is taken on a 20/1 device like the NMOS.\n"

write_text $note $text
puts "devices: wrote $note"
