set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set file [raw::bench_file thd.raw]
set plot [lindex [raw::read $file] 0]
set times [raw::vector $plot time]

# The first periods hold the start-up of the sine, so the record starts at 15 us.
set start 15e-6
set t {}
set z {}
set x {}
foreach time $times iz [raw::vector $plot i(vzm)] ix [raw::vector $plot i(vxm)] {
    if {$time >= $start} {
        lappend t $time
        lappend z $iz
        lappend x $ix
    }
}
puts [format "thd_pct = %.5f" [measure::thd_pct $t $z 1e5 9]]
puts [format "source_thd_pct = %.5f" [measure::thd_pct $t $x 1e5 9]]
