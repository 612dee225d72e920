set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set file [raw::bench_file step.raw]
set plot [lindex [raw::read $file] 0]
set times [raw::vector $plot time]
set vx [raw::vector $plot v(x)]
set vy [raw::vector $plot v(y)]
set iz [raw::vector $plot i(vzm)]

# Each step is judged up to the next one: steps at 5 and 15 us, record to 25 us.
set worst_dev 0.0
set worst_settle 0.0
foreach {from to} {5e-6 15e-6 15e-6 25e-6} {
    set t {}
    set z {}
    set dev 0.0
    foreach time $times x $vx y $vy i $iz {
        if {$time >= $from && $time <= $to} {
            lappend t $time
            lappend z $i
            set dev [expr {max($dev, abs($x - $y))}]
        }
    }
    set final [lindex $z end]
    set settle [measure::settle_time $t $z $final 0.01 $from]
    set worst_dev [expr {max($worst_dev, $dev)}]
    set worst_settle [expr {max($worst_settle, $settle)}]
}
puts [format "vx_dev_mv = %.2f" [expr {1e3 * $worst_dev}]]
puts [format "settle_us = %.4f" [expr {1e6 * $worst_settle}]]
