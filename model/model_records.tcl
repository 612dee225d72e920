set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]
source [file join $here fit.tcl]
source [file join $here model_sim.tcl]

# Records at one corner from the model bench's fit, beside the transistors' figures
# of the same run folder (make model-records)
set spec [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/records/spec"}]]
set corner tt_3v3_27c
set run [file join $spec model $corner]
set work [file join [file dirname $spec] model_records]
file delete -force $work
set parameters [model_sim::read_parameters [file join $run coltrac_params.txt]]

proc csv_value {spec row where} {
    set path [file join $spec values.csv]
    if {![file isfile $path]} {
        error "records: $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $where} {
            return [lindex $fields 2]
        }
    }
    error "records: values.csv has no row $row at $where"
}

# THD AT 100 UA AND 100 KHZ
# Six periods in both simulators; the first period is dropped.
foreach simulator {icarus verilator} {
    set folder [file join $work thd $simulator]
    set output [model_sim::run [model_sim::compile $simulator $parameters $folder] $folder +thd]
    set times {}
    set values {}
    foreach sample [dict get [fit::model_output $output] wave] {
        lassign $sample time ix iz
        if {$time >= 10e-6} {
            lappend times $time
            lappend values $iz
        }
    }
    set thd($simulator) [measure::thd_pct $times $values 1e5 9]
}
puts [format "THD at 100 uA, 100 kHz, %s: model %.3g %% (Icarus), %.3g %% (Verilator); transistors %s %% (thd bench)" \
    $corner $thd(icarus) $thd(verilator) [csv_value $spec thd $corner]]

# FULL LINEARITY
# 40001 points at 10 nA, in Verilator only, because Icarus needs minutes for them
set folder [file join $work linearity]
set command [model_sim::compile verilator $parameters $folder {SWEEP_STEP 10e-9}]
set sweep [fit::model_output [model_sim::run $command $folder +sweep]]
set model_x [dict get $sweep sweep_x]
set model_y [dict get $sweep sweep_y]
set model [measure::transfer $model_x $model_y]

set points {}
foreach plot [raw::read [file join $run model_dc.raw]] {
    foreach a [lrange [raw::vector $plot i(vxm)] 1 end] z [lrange [raw::vector $plot i(vzm)] 1 end] {
        lappend points [list $a $z]
    }
}
set points [lsort -real -index 0 $points]
set circuit [measure::transfer [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}]]

puts [format "Linearity, %s, model over %d points: gain error %.5f %%, residual %.5f uA, largest |Iz + Ix| %.5f uA" \
    $corner [llength $model_x] [dict get $model gain_error_pct] [expr {1e6 * [dict get $model residual]}] \
    [expr {1e6 * [dict get $model error]}]]
puts [format "Linearity, %s, transistors over %d points: gain error %.5f %%, residual %.5f uA, largest |Iz + Ix| %.5f uA" \
    $corner [llength $points] [dict get $circuit gain_error_pct] [expr {1e6 * [dict get $circuit residual]}] \
    [expr {1e6 * [dict get $circuit error]}]]
