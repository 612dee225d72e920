set here [file dirname [file normalize [info script]]]
source [file join $here fit.tcl]
source [file join $here model_sim.tcl]

# The testbench's own set, then the poles real and at the boundary
set cases {
    underdamped {}
    overdamped {Q 0.4 F0 30e6}
    critical {Q 0.5 F0 15e6}
}
set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/model_check"}]]
file delete -force $folder

set failed 0
foreach {name overrides} $cases {
    foreach simulator {icarus verilator} {
        set work [file join $folder $name $simulator]
        set command [model_sim::compile $simulator {} $work $overrides]
        set result($simulator) [fit::model_output [model_sim::run $command $work +sweep]]
        set checks [dict get $result($simulator) checks]
        set failures [dict get $result($simulator) failures]
        puts "$name, $simulator: $checks checks, $failures failures"
        foreach line [dict get $result($simulator) failed] {
            puts "  $line"
        }
        if {$checks == 0 || $failures > 0} {
            set failed 1
        }
    }
    if {[dict get $result(icarus) sweep_y] ne [dict get $result(verilator) sweep_y]} {
        puts "$name: the two simulators print different sweeps"
        set failed 1
    }
}
exit $failed
