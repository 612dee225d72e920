package require Tcl 8.6
package provide coltrac::model_sim 1.0

namespace eval model_sim {
    namespace export read_parameters write_parameters compile run
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {VX_OFFSET R_X IZ_OFFSET GAIN_ERROR RESIDUAL_P2 RESIDUAL_P3 RESIDUAL_P4
        RESIDUAL_P5 F0 Q IQ_CODE0 IQ_CODE1 IQ_CODE2 IQ_CODE3}
}

# PARAMETER FILES
# One "NAME VALUE" line for each of the model's parameters, in SI units
proc model_sim::write_parameters {path parameters} {
    variable names
    set channel [open $path w]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "parameters: $name is missing"
        }
        puts $channel [format "%s %.17g" $name [dict get $parameters $name]]
    }
    close $channel
}

proc model_sim::read_parameters {path} {
    variable names
    if {![file isfile $path]} {
        error "parameters: $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "parameters: $path line $number: '$line' is not 'NAME VALUE'"
        }
        lassign $fields name value
        if {$name ni $names} {
            error "parameters: $path line $number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "parameters: $path line $number: $name given twice"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "parameters: $path line $number: '$value' is not a number"
        }
        dict set parameters $name $value
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "parameters: $path: no $name"
        }
    }
    return $parameters
}

# SIMULATORS
# Both get the same sources and the same parameters, given as testbench overrides.
proc model_sim::Run {folder args} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        error "[lindex $args 0] failed in $folder:\n[join [lrange [split $output \n] end-20 end] \n]"
    }
    return $output
}

proc model_sim::compile {simulator parameters folder {overrides {}}} {
    variable root
    set sources [list [file join $root model coltrac.sv] [file join $root model coltrac_tb.sv]]
    set values [dict merge $parameters $overrides]
    file mkdir $folder
    switch -- $simulator {
        icarus {
            set options {}
            dict for {name value} $values {
                lappend options -Pcoltrac_tb.$name=[format %.17g $value]
            }
            Run $folder iverilog -g2012 -s coltrac_tb -o coltrac_tb.vvp {*}$options {*}$sources
            return [list vvp -n [file join $folder coltrac_tb.vvp]]
        }
        verilator {
            set options {}
            dict for {name value} $values {
                lappend options -G$name=[format %.17g $value]
            }
            Run $folder verilator --binary --timing -Wall --no-sched-zero-delay -j 1 \
                --top-module coltrac_tb --Mdir obj -o coltrac_tb {*}$options {*}$sources
            return [list [file join $folder obj coltrac_tb]]
        }
        default {
            error "compile: unknown simulator '$simulator'"
        }
    }
}

proc model_sim::run {command folder args} {
    Run $folder {*}$command {*}$args
}
