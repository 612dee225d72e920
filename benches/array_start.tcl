set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set file [raw::bench_file array_start.raw]
set plot [lindex [raw::read $file] 0]
set times [raw::vector $plot time]
set ramp_end 10e-6
set band 2e-6
set window 1e-6

# COLUMNS IN THE FILE
set columns {}
foreach name [dict get $plot names] {
    if {[regexp {^iz([0-9]+)$} $name -> column]} {
        lappend columns $column
    }
}
if {[llength $columns] == 0} {
    error "$file holds no column currents iz0, iz1, ..."
}
set columns [lsort -integer $columns]
set from [expr {[lindex $times end] - $window}]
if {$from <= $ramp_end} {
    error "$file ends at [lindex $times end] s, too early for a final value after the ramp"
}

# Time-weighted, since the simulator's steps are uneven
proc final_value {times values from} {
    set end [lindex $times end]
    expr {[measure::integral $times $values $from $end] / ($end - $from)}
}

# SETTLING OF EACH COLUMN
# Iz is taken about its final value, so that the band is 2 uA whatever the column
# carries. A column still outside the band at the last point has not settled within
# the run: its time is the whole record after the ramp, which no limit passes.
set worst_settle -1.0
set worst_column ""
set worst_vxy 0.0
set worst_function 0.0
foreach column $columns {
    set iz [raw::vector $plot iz$column]
    set final [final_value $times $iz $from]
    set offsets [lmap value $iz {expr {$value - $final}}]
    if {abs([lindex $offsets end]) > $band} {
        puts [format "column %d is %.2f uA off its final value at the end of the run" \
            $column [expr {1e6 * [lindex $offsets end]}]]
        set settle [expr {[lindex $times end] - $ramp_end}]
    } else {
        set settle [measure::settle_time $times $offsets 0.0 $band $ramp_end]
    }
    if {$settle > $worst_settle} {
        set worst_settle $settle
        set worst_column $column
    }

    set ix [final_value $times [raw::vector $plot ix$column] $from]
    set worst_function [expr {max($worst_function, abs($final + $ix))}]

    set vxy [lmap value [raw::vector $plot vxy$column] {expr {abs($value)}}]
    set worst_vxy [expr {max($worst_vxy, [final_value $times $vxy $from])}]
}

puts [format "settle_us = %.4f" [expr {1e6 * $worst_settle}]]
puts "settle_column = $worst_column"
puts [format "vxy_end_mv = %.3f" [expr {1e3 * $worst_vxy}]]
puts [format "function_end_ua = %.3f" [expr {1e6 * $worst_function}]]
