set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set file [raw::bench_file loop.raw]
set plots [raw::read $file]
if {[llength $plots] != 8} {
    error "loop.raw holds [llength $plots] plots, not two for each of four breaks"
}

# ONE LOOP FROM ITS TWO RUNS
proc loop_figures {voltage current node probe} {
    set freqs [raw::real_part [raw::vector $voltage frequency]]
    set gain [measure::tian_loop_gain \
        [raw::vector $voltage v($node)] [raw::vector $voltage i($probe)] \
        [raw::vector $current v($node)] [raw::vector $current i($probe)]]
    measure::phase_margin $freqs $gain
}

foreach {prefix node probe first} {"" x vtx 0 xs_ xl vts 2 lower_ nga vtl 4 upper_ pga vtu 6} {
    set result [loop_figures [lindex $plots $first] [lindex $plots $first+1] $node $probe]
    puts [format "%spm_deg = %.2f" $prefix [dict get $result pm_deg]]
    puts [format "%sugb_mhz = %.4f" $prefix [expr {1e-6 * [dict get $result crossover_hz]}]]
    puts [format "%sdc_gain_db = %.2f" $prefix [dict get $result dc_gain_db]]
}
