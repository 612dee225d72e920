set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set file [raw::bench_file overrange.raw]
set plot [lindex [raw::read $file] 0]
set times [raw::vector $plot time]
set vx [raw::vector $plot v(x)]
set vy [raw::vector $plot v(y)]
set sum [lmap z [raw::vector $plot i(vzm)] x [raw::vector $plot i(vxm)] {expr {$z + $x}}]

# The fall-backs come at 4 and 10 us, and each is judged up to the next change or
# the end of the record at 13 us. The excursion takes in the overrange before it.
set worst 0.0
foreach {name from to} {pos 4e-6 7e-6 neg 10e-6 13e-6} {
    set t {}
    set error {}
    set excursion 0.0
    foreach time $times value $sum x $vx y $vy {
        if {$time >= $from && $time <= $to} {
            lappend t $time
            lappend error $value
        }
        if {$time >= $from - 3e-6 && $time <= $to} {
            set excursion [expr {max($excursion, abs($x - $y))}]
        }
    }
    set recovery [measure::settle_time $t $error 0.0 1e-6 $from]
    set worst [expr {max($worst, $recovery)}]
    puts [format "recovery_%s_us = %.4f" $name [expr {1e6 * $recovery}]]
    puts [format "x_excursion_%s_mv = %.2f" $name [expr {1e3 * $excursion}]]
}
puts [format "recovery_us = %.4f" [expr {1e6 * $worst}]]
