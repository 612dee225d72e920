set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set plots [raw::read [raw::bench_file convey.raw]]
if {[llength $plots] != 2} {
    error "convey.raw holds [llength $plots] plots, not the two half sweeps"
}

# JOIN THE HALF SWEEPS
# Each sweep's first point is a fresh operating point at Ix = -2 uA, which the
# bench places outside the points it reads, so it is dropped.
set ix {}
set iz {}
set vxy {}
set idd {}
set ib {}
set boost {}
set first 1
foreach plot $plots {
    if {[raw::vector $plot i(vxm)] eq "" || [llength [raw::vector $plot i(vxm)]] <= $first} {
        error "convey.raw: a plot has no points after its first"
    }
    foreach a [lrange [raw::vector $plot i(vxm)] $first end] z [lrange [raw::vector $plot i(vzm)] $first end] \
            x [lrange [raw::vector $plot v(x)] $first end] y [lrange [raw::vector $plot v(y)] $first end] \
            d [lrange [raw::vector $plot i(vdd)] $first end] b [lrange [raw::vector $plot ib] $first end] \
            n [lrange [raw::vector $plot i(vboostn)] $first end] p [lrange [raw::vector $plot i(vboostp)] $first end] {
        lappend ix $a
        lappend iz $z
        lappend vxy [expr {$x - $y}]
        lappend idd [expr {-$d}]
        lappend ib $b
        lappend boost $n $p
    }
}
set order [lsort -real -indices $ix]
foreach name {ix iz vxy idd ib} {
    set $name [lmap k $order {lindex [set $name] $k}]
}

# TRANSFER
set fit [measure::transfer $ix $iz]
set rx [measure::slope_at $ix $vxy 0.0 10e-6]
puts [format "error_ua = %.4f" [expr {1e6 * [dict get $fit error]}]]
puts [format "gain_error_pct = %.4f" [dict get $fit gain_error_pct]]
puts [format "residual_ua = %.4f" [expr {1e6 * [dict get $fit residual]}]]
puts [format "rx_ohm = %.3f" $rx]
puts [format "ib_0_ua = %.2f" [expr {1e6 * [lindex $ib [lsearch -real -sorted -bisect $ix 0.0]]}]]
puts [format "ib_neg_ua = %.2f" [expr {1e6 * [lindex $ib 0]}]]
puts [format "ib_pos_ua = %.2f" [expr {1e6 * [lindex $ib end]}]]
puts [format "boost_ua = %.4f" [expr {1e6 * [measure::worst_abs $boost]}]]
