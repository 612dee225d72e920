set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]
source [file join $here fit.tcl]
source [file join $here model_sim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model bench: $name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

# DECK
# The committed deck with this corner's models and netlist ahead of it
set channel [open [file join $root benches model.sp] r]
set lines [split [read $channel] \n]
close $channel
set deck [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
foreach line [lrange $lines 1 end] {
    lappend deck [string map [list {$ROOT} $root] $line]
}
set channel [open [file join $folder model.sp] w]
puts $channel [join $deck \n]
close $channel

# BLOCK RUNS
set log [model_sim::run {ngspice -b} $folder model.sp]
set channel [open [file join $folder model.log] w]
puts $channel $log
close $channel
if {[regexp -line -nocase {^\s*error|simulation interrupted|timestep too small} $log line]} {
    error "model bench: ngspice: $line"
}

# TRANSFER AND X PORT
# Each half sweep's first point, at Ix = -2 uA, is a fresh operating point and is
# dropped, as in the convey bench. The fit takes every 10 uA, the comparison every point.
set plots [raw::read [file join $folder model_dc.raw]]
if {[llength $plots] != 2} {
    error "model_dc.raw holds [llength $plots] plots, not the two half sweeps"
}
set points {}
foreach plot $plots {
    foreach a [lrange [raw::vector $plot i(vxm)] 1 end] z [lrange [raw::vector $plot i(vzm)] 1 end] \
            x [lrange [raw::vector $plot v(x)] 1 end] y [lrange [raw::vector $plot v(y)] 1 end] {
        lappend points [list $a $z [expr {$x - $y}]]
    }
}
set points [lsort -real -index 0 $points]
if {[llength $points] != 200} {
    error "model_dc.raw: [llength $points] points, not 200 from -200 to +200 uA"
}
set ix [lmap point $points {lindex $point 0}]
set iz [lmap point $points {lindex $point 1}]
set vxy [lmap point $points {lindex $point 2}]
set fit_ix {}
set fit_iz {}
foreach a $ix z $iz {
    if {round($a * 1e6) % 10 == 0} {
        lappend fit_ix $a
        lappend fit_iz $z
    }
}
set parameters [dict merge [fit::transfer $fit_ix $fit_iz] [fit::x_port $ix $vxy 10.5e-6]]

# BANDWIDTH
set plot [lindex [raw::read [file join $folder model_ac.raw]] 0]
set gains {}
foreach z [raw::vector $plot i(vzm)] x [raw::vector $plot i(vxm)] {
    lassign $z zr zi
    lassign $x xr xi
    set norm [expr {$xr * $xr + $xi * $xi}]
    lappend gains [list [expr {-($zr * $xr + $zi * $xi) / $norm}] [expr {-($zi * $xr - $zr * $xi) / $norm}]]
}
set poles [fit::two_poles [raw::real_part [raw::vector $plot frequency]] $gains]
dict set parameters F0 [dict get $poles F0]
dict set parameters Q [dict get $poles Q]

# QUIESCENT CURRENT
foreach code {0 1 2 3} {
    if {![regexp -line "^iq_code$code = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "model bench: no quiescent current for code $code in the ngspice log"
    }
    dict set parameters IQ_CODE$code [expr {$value * 1e-6}]
}
model_sim::write_parameters [file join $folder coltrac_params.txt] $parameters

# MODEL IN BOTH SIMULATORS
foreach simulator {icarus verilator} {
    set command [model_sim::compile $simulator $parameters [file join $folder $simulator]]
    set output [model_sim::run $command $folder +sweep]
    set channel [open [file join $folder $simulator.log] w]
    puts $channel $output
    close $channel
    set result($simulator) [fit::model_output $output]
    if {[llength [dict get $result($simulator) sweep_x]] != 801} {
        error "model bench: $simulator printed [llength [dict get $result($simulator) sweep_x]] sweep points, not 801"
    }
}

# FIGURES
foreach simulator {icarus verilator} {
    set model_x [dict get $result($simulator) sweep_x]
    set model_y [dict get $result($simulator) sweep_y]
    set error($simulator) [dict get [fit::largest_difference $model_x $model_y $ix $iz] worst]
    set gain_error($simulator) [dict get [measure::transfer $model_x $model_y] gain_error_pct]
}
set between [dict get [fit::largest_difference \
    [dict get $result(icarus) sweep_x] [dict get $result(icarus) sweep_y] \
    [dict get $result(verilator) sweep_x] [dict get $result(verilator) sweep_y]] worst]

puts [format "icarus_error_ua = %.5f" [expr {1e6 * $error(icarus)}]]
puts [format "verilator_error_ua = %.5f" [expr {1e6 * $error(verilator)}]]
puts [format "gain_error_pct = %.5f" [expr {max($gain_error(icarus), $gain_error(verilator))}]]
puts [format "simulator_difference_ua = %.3g" [expr {1e6 * $between}]]
puts [format "testbench_failures = %d" [expr {[dict get $result(icarus) failures] + [dict get $result(verilator) failures]}]]
puts [format "testbench_checks = %d" [expr {[dict get $result(icarus) checks] + [dict get $result(verilator) checks]}]]
puts [format "transistor_gain_error_pct = %.5f" [dict get [measure::transfer $ix $iz] gain_error_pct]]
puts [format "f3db_mhz = %.3f" [expr {1e-6 * [dict get $poles f3db]}]]
puts [format "f0_mhz = %.3f" [expr {1e-6 * [dict get $parameters F0]}]]
puts [format "q = %.4f" [dict get $parameters Q]]
puts [format "rx_ohm = %.4f" [dict get $parameters R_X]]
puts [format "vx_offset_mv = %.4f" [expr {1e3 * [dict get $parameters VX_OFFSET]}]]
foreach code {0 1 2 3} {
    puts [format "iq_code%d_ua = %.3f" $code [expr {1e6 * [dict get $parameters IQ_CODE$code]}]]
}
