set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set file [raw::bench_file tailstep.raw]
set plot [lindex [raw::read $file] 0]
set times [raw::vector $plot time]

proc mean {values} {
    if {[llength $values] == 0} {
        error "no points to average"
    }
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

# Levels are the means of the last 0.5 us before the step and before the next one.
foreach name {i15 i17} prefix {lower upper} start {5e-6 15e-6} stop {15e-6 25e-6} {
    set before {}
    set after {}
    set during {}
    foreach t $times value [raw::vector $plot $name] {
        set value [expr {abs($value)}]
        if {$t > $start - 0.5e-6 && $t < $start} {
            lappend before $value
        }
        if {$t > $stop - 0.5e-6 && $t < $stop} {
            lappend after $value
        }
        if {$t >= $start && $t < $stop} {
            lappend during $value
        }
    }
    set low [mean $before]
    set step [expr {[mean $after] - $low}]
    if {$step <= 0.0} {
        error "$name does not rise after its step"
    }
    set peak [expr {[tcl::mathfunc::max {*}$during] - $low}]

    # The undershoot is taken after the peak only.
    set index [lsearch -exact -real $during [tcl::mathfunc::max {*}$during]]
    set valley [expr {[tcl::mathfunc::min {*}[lrange $during $index end]] - $low}]
    puts [format "%s_step_ua = %.4f" $prefix [expr {1e6 * $step}]]
    puts [format "%s_overshoot_pct = %.2f" $prefix [expr {100.0 * ($peak / $step - 1.0)}]]
    puts [format "%s_undershoot_pct = %.2f" $prefix [expr {100.0 * max(0.0, 1.0 - $valley / $step)}]]
}
