set here [file dirname [file normalize [info script]]]
source [file join $here fit.tcl]
source [file join $here model_sim.tcl]

# The transistor sweep is the model bench's deck cut after its transfer sweep, rerun
# by ngspice alone; the model sweeps the same 201 points after its own checks.
set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/timing"}]]
set corner tt_3v3_27c
set run [file join $out spec model $corner]
set parameters [model_sim::read_parameters [file join $run coltrac_params.txt]]
if {![file isfile [file join $run model.sp]]} {
    error "timing: [file join $run model.sp] is missing"
}
set channel [open [file join $run model.sp] r]
set deck [read $channel]
close $channel
set cut [string first "write model_dc.raw" $deck]
if {$cut < 0} {
    error "timing: the model bench's deck has no transfer sweep"
}
set sweep [file join $out transistor_sweep]
file delete -force $sweep
file mkdir $sweep
set channel [open [file join $sweep sweep.sp] w]
puts $channel "[string range $deck 0 [expr {$cut - 1}]].endc\n.end"
close $channel

proc timed {script} {
    set start [clock microseconds]
    uplevel 1 $script
    expr {([clock microseconds] - $start) * 1e-6}
}

set env(SPICE_USERINIT_DIR) [file join $out spice]
set seconds(transistors) [timed {model_sim::run {ngspice -b} $sweep sweep.sp}]

foreach simulator {icarus verilator} {
    set folder [file join $out model_timing $simulator]
    file delete -force $folder
    set compile($simulator) [timed {set command [model_sim::compile $simulator $parameters $folder {SWEEP_STEP 2e-6}]}]
    set seconds($simulator) [timed {set output [model_sim::run $command $folder +sweep]}]
    set points [llength [dict get [fit::model_output $output] sweep_x]]
    if {$points != 201} {
        error "timing: $simulator printed $points sweep points, not 201"
    }
}

puts [format "Sweep of Ix over +-200 uA in 2 uA steps at %s" $corner]
puts [format "  transistors (ngspice, drawn cells extracted): %.2f s" $seconds(transistors)]
foreach simulator {icarus verilator} {
    puts [format "  model in %s: %.3f s to run, %.2f s to compile, %.0f times faster than the transistors" \
        $simulator $seconds($simulator) $compile($simulator) [expr {$seconds(transistors) / $seconds($simulator)}]]
}
