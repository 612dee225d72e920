set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set plots [raw::read [raw::bench_file boostloop.raw]]
if {[llength $plots] != 4} {
    error "boostloop.raw holds [llength $plots] plots, not two for each polarity"
}

# Y-TO-X LOOP AT EACH POLARITY
set worst {}
foreach {prefix first} {pos_ 0 neg_ 2} {
    set voltage [lindex $plots $first]
    set current [lindex $plots $first+1]
    set gain [measure::tian_loop_gain [raw::vector $voltage v(x)] [raw::vector $voltage i(vtx)] \
        [raw::vector $current v(x)] [raw::vector $current i(vtx)]]
    set result [measure::phase_margin [raw::real_part [raw::vector $voltage frequency]] $gain]
    puts [format "%spm_deg = %.2f" $prefix [dict get $result pm_deg]]
    puts [format "%sugb_mhz = %.4f" $prefix [expr {1e-6 * [dict get $result crossover_hz]}]]
    lappend worst [dict get $result pm_deg]
}
puts [format "pm_deg = %.2f" [tcl::mathfunc::min {*}$worst]]
