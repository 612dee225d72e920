set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set file [raw::bench_file startup.raw]
set plot [lindex [raw::read $file] 0]
set times [raw::vector $plot time]
set ramp_end 10e-6

# The quiescent point is the mean of the last 5 us, where nothing moves any more.
proc final_value {times values from} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $from} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "no points after $from s"
    }
    expr {$sum / $count}
}

set worst 0.0
foreach name {i15 i17} {
    set values [lmap v [raw::vector $plot $name] {expr {abs($v)}}]
    set final [final_value $times $values [expr {[lindex $times end] - 5e-6}]]
    set settle [measure::settle_time $times $values $final 0.01 $ramp_end]
    puts [format "%s_ua = %.3f" $name [expr {1e6 * $final}]]
    puts [format "%s_settle_us = %.4f" $name [expr {1e6 * $settle}]]
    set worst [expr {max($worst, $settle)}]
}
puts [format "settle_us = %.4f" [expr {1e6 * $worst}]]

# A dead state with every tail off leaves X volts away from Y.
set offsets [lmap v [raw::vector $plot vxy] {expr {abs($v)}}]
set vxy [final_value $times $offsets [expr {[lindex $times end] - 5e-6}]]
puts [format "vxy_end_mv = %.3f" [expr {1e3 * $vxy}]]
