set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set file [raw::bench_file column.raw]
set plots [raw::read $file]
foreach plot $plots {
    set axis [lindex [dict get $plot names] 0]
    if {[info exists run($axis)]} {
        error "$file holds more than one plot over $axis"
    }
    set run($axis) $plot
}
foreach axis {time frequency} {
    if {![info exists run($axis)]} {
        error "$file holds no plot over $axis, a transient and an ac run are needed"
    }
}

set full_scale 200e-6
set small_scale 20e-6
set average_span 0.2e-6

# CHARGE AGAINST THE IDEAL COLUMN
set times [raw::vector $run(time) time]
set vx [raw::vector $run(time) v(x)]
set vy [raw::vector $run(time) v(y)]
set iz [raw::vector $run(time) i(vzm)]
set ideal [raw::vector $run(time) i(vxid)]
set drive [raw::vector $run(time) v(drive1)]
set shortfall [lmap i $iz j $ideal {expr {$i + $j}}]

proc charge_error {from span} {
    global times shortfall
    expr {abs([measure::integral $times $shortfall $from [expr {$from + $span}]])}
}

proc mean {values from to} {
    global times
    expr {[measure::integral $times $values $from $to] / ($to - $from)}
}

# The word-lines change at 1, 4 and 7 us, the small step comes at 10 us and the
# record ends at 13 us. The static error is printed and never subtracted. X's offset
# on the column makes it small against the full-scale charge, but about 1 % of the
# small step's.
set worst [dict create charge 0.0 early 0.0 excursion 0.0 static 0.0]
foreach {name from to} {rise 1e-6 4e-6 reverse 4e-6 7e-6 return 7e-6 10e-6} {
    set charge [expr {100.0 * [charge_error $from 1e-6] / ($full_scale * 1e-6)}]
    set early [expr {100.0 * [charge_error $from 0.2e-6] / ($full_scale * 0.2e-6)}]
    set excursion 0.0
    foreach time $times x $vx y $vy {
        if {$time >= $from && $time <= $to} {
            set excursion [expr {max($excursion, abs($x - $y))}]
        }
    }
    set static [expr {100.0 * abs([mean $shortfall [expr {$to - $average_span}] $to]) / $full_scale}]
    puts [format "charge_error_%s_pct = %.3f" $name $charge]
    puts [format "charge_error_200ns_%s_pct = %.3f" $name $early]
    puts [format "x_excursion_%s_mv = %.2f" $name [expr {1e3 * $excursion}]]
    foreach key {charge early excursion static} {
        dict set worst $key [expr {max([dict get $worst $key], [set $key])}]
    }
}
puts [format "charge_error_pct = %.3f" [dict get $worst charge]]
puts [format "charge_error_200ns_pct = %.3f" [dict get $worst early]]
puts [format "x_excursion_mv = %.2f" [expr {1e3 * [dict get $worst excursion]}]]
puts [format "static_error_pct = %.4f" [dict get $worst static]]

# SMALL STEP
set before [expr {10e-6 - $average_span}]
set last [expr {13e-6 - $average_span}]
set step_current [expr {[mean $ideal $last 13e-6] - [mean $ideal $before 10e-6]}]
set step_voltage [expr {[mean $drive $last 13e-6] - [mean $drive $before 10e-6]}]
if {abs($step_current) < 0.5 * $small_scale} {
    error "the small step moves the ideal column by [format %.3g $step_current] A, not about $small_scale A"
}
set column_ohm [expr {$step_voltage / $step_current}]
set small_error [expr {100.0 * [charge_error 10e-6 1e-6] / ($small_scale * 1e-6)}]
set small_static [expr {100.0 * abs([mean $shortfall $last 13e-6]) / $small_scale}]

# X IMPEDANCE AT THE SMALL STEP'S START
# The column's own current is taken back out of the 1 A, so Zx holds the conveyor and
# the bit-line capacitance alone.
set freqs [raw::real_part [raw::vector $run(frequency) frequency]]
set impedances {}
foreach v [raw::vector $run(frequency) v(x)] i [raw::vector $run(frequency) i(vxm)] {
    lassign $v vr vi
    lassign $i ir ii
    set ir [expr {1.0 + $ir}]
    set norm [expr {$ir * $ir + $ii * $ii}]
    lappend impedances [list [expr {($vr * $ir + $vi * $ii) / $norm}] [expr {($vi * $ir - $vr * $ii) / $norm}]]
}
lassign [measure::complex_at $freqs $impedances 1e6] zr zi
set inductance [expr {$zi / (2.0 * acos(-1.0) * 1e6)}]
set floor [expr {100.0 * abs($step_current) * $inductance / $column_ohm / ($small_scale * 1e-6)}]

puts [format "small_step_error_pct = %.3f" $small_error]
puts [format "small_step_floor_pct = %.3f" $floor]
puts [format "small_step_static_pct = %.4f" $small_static]
puts [format "small_step_ua = %.3f" [expr {1e6 * $step_current}]]
puts [format "column_ohm = %.1f" $column_ohm]
puts [format "zx_ohm = %.2f" [expr {hypot($zr, $zi)}]]
puts [format "l_uh = %.3f" [expr {1e6 * $inductance}]]
