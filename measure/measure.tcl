package require Tcl 8.6
package provide coltrac::measure 1.0

namespace eval measure {
    namespace export linefit transfer slope_at first_drop_hz worst_abs largest_deviation \
        magnitude complex_at tian_loop_gain phase_margin thd_pct settle_time integral
    variable pi [expr {acos(-1.0)}]
}

# INPUT CHECKS
proc measure::Numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "$what: needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what: non-numeric value '$value'"
        }
    }
    return $values
}

proc measure::Pair {what xs ys {least 1}} {
    Numbers $what $xs $least
    Numbers $what $ys $least
    if {[llength $xs] != [llength $ys]} {
        error "$what: [llength $xs] abscissae against [llength $ys] values"
    }
}

proc measure::Complex {what values} {
    if {[llength $values] == 0} {
        error "$what: empty list"
    }
    lmap value $values {
        if {[llength $value] == 1} {
            lappend value 0.0
        }
        if {[llength $value] != 2} {
            error "$what: '$value' is not a number or a {re im} pair"
        }
        Numbers $what $value
    }
}

# Sort points by abscissa so that a scan "up" never depends on the order given
proc measure::Ascending {what xs args} {
    set rows {}
    foreach x $xs {
        lappend rows [list $x]
    }
    foreach column $args {
        set index 0
        foreach value $column {
            lset rows $index end+1 $value
            incr index
        }
    }
    set rows [lsort -real -index 0 $rows]
    set previous {}
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] == $previous} {
            error "$what: abscissa $previous appears twice"
        }
        set previous [lindex $row 0]
    }
    set columns {}
    for {set column 0} {$column <= [llength $args]} {incr column} {
        lappend columns [lmap row $rows {lindex $row $column}]
    }
    return $columns
}

# LINE FITS
proc measure::linefit {xs ys} {
    Pair linefit $xs $ys 2
    set n [llength $xs]
    set xmean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
    }
    if {$sxx == 0.0} {
        error "linefit: all abscissae are equal"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$ymean - $slope * $xmean}]]
}

proc measure::transfer {xs ys} {
    lassign [linefit $xs $ys] slope intercept
    set fit [lmap x $xs {expr {$slope * $x + $intercept}}]
    set sum [lmap x $xs y $ys {expr {$y + $x}}]
    dict create \
        slope $slope \
        intercept $intercept \
        gain_error_pct [expr {100.0 * abs($slope + 1.0)}] \
        residual [largest_deviation $ys $fit] \
        error [worst_abs $sum]
}

proc measure::slope_at {xs ys x0 halfwidth} {
    Pair slope_at $xs $ys
    Numbers slope_at [list $x0 $halfwidth]
    set near {}
    set values {}
    foreach x $xs y $ys {
        if {abs($x - $x0) <= $halfwidth} {
            lappend near $x
            lappend values $y
        }
    }
    if {[llength $near] < 3} {
        error "slope_at: [llength $near] points within $halfwidth of $x0, at least 3 needed"
    }
    lindex [linefit $near $values] 0
}

# WORST CASES
proc measure::worst_abs {values} {
    Numbers worst_abs $values
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs(double($value)))}]
    }
    return $worst
}

proc measure::largest_deviation {values references} {
    Pair largest_deviation $values $references
    worst_abs [lmap value $values reference $references {expr {$value - $reference}}]
}

# FREQUENCY RESPONSE
proc measure::magnitude {values} {
    lmap value [Complex magnitude $values] {
        lassign $value re im
        expr {hypot($re, $im)}
    }
}

proc measure::Decibels {what values} {
    lmap value $values {
        if {$value <= 0.0} {
            error "$what: magnitude $value is not positive"
        }
        expr {20.0 * log10($value)}
    }
}

proc measure::Cross {f0 f1 y0 y1 level} {
    set fraction [expr {($level - $y0) / ($y1 - $y0)}]
    expr {10.0 ** (log10($f0) + $fraction * (log10($f1) - log10($f0)))}
}

proc measure::first_drop_hz {freqs mags {refdb ""} {dropdb 3.0}} {
    Pair first_drop_hz $freqs $mags 2
    lassign [Ascending first_drop_hz $freqs $mags] freqs mags
    if {[lindex $freqs 0] <= 0.0} {
        error "first_drop_hz: frequencies must be positive"
    }
    set levels [Decibels first_drop_hz $mags]
    if {$refdb eq ""} {
        set refdb [lindex $levels 0]
    }
    Numbers first_drop_hz [list $refdb $dropdb]
    set target [expr {$refdb - $dropdb}]
    if {[lindex $levels 0] <= $target} {
        error "first_drop_hz: response starts at or below $target dB"
    }
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] <= $target} {
            return [Cross [lindex $freqs $k-1] [lindex $freqs $k] \
                [lindex $levels $k-1] [lindex $levels $k] $target]
        }
    }
    error "first_drop_hz: response never falls to $target dB up to [lindex $freqs end] Hz"
}

# Real and imaginary parts are interpolated linearly in log f between the two
# neighbouring points.
proc measure::complex_at {freqs values f} {
    Numbers complex_at $freqs 2
    Numbers complex_at [list $f]
    set values [Complex complex_at $values]
    if {[llength $freqs] != [llength $values]} {
        error "complex_at: [llength $freqs] frequencies against [llength $values] values"
    }
    lassign [Ascending complex_at $freqs $values] freqs values
    if {[lindex $freqs 0] <= 0.0} {
        error "complex_at: frequencies must be positive"
    }
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "complex_at: $f Hz is outside the sweep from [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    set k 1
    while {[lindex $freqs $k] < $f} {
        incr k
    }
    set f0 [lindex $freqs $k-1]
    set f1 [lindex $freqs $k]
    set fraction [expr {log($f / $f0) / log($f1 / $f0)}]
    lassign [lindex $values $k-1] r0 i0
    lassign [lindex $values $k] r1 i1
    list [expr {$r0 + $fraction * ($r1 - $r0)}] [expr {$i0 + $fraction * ($i1 - $i0)}]
}

# LOOP GAIN
proc measure::Multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Run 1 drives the series source and run 2 the shunt current into the driver-side
# node. Both v and i are taken at that node, i through the series source.
proc measure::tian_loop_gain {v1 i1 v2 i2} {
    set lists {}
    foreach name {v1 i1 v2 i2} {
        lappend lists [Complex tian_loop_gain [set $name]]
    }
    if {[llength [lsort -unique [lmap list $lists {llength $list}]]] != 1} {
        error "tian_loop_gain: the four lists differ in length"
    }
    set gains {}
    set point 0
    foreach va [lindex $lists 0] ia [lindex $lists 1] vb [lindex $lists 2] ib [lindex $lists 3] {
        lassign [Multiply $ia $vb] pr pi
        lassign [Multiply $va $ib] qr qi
        set xr [expr {2.0 * ($pr - $qr) + [lindex $va 0] + [lindex $ib 0]}]
        set xi [expr {2.0 * ($pi - $qi) + [lindex $va 1] + [lindex $ib 1]}]

        # T = X / (1 - X)
        set dr [expr {1.0 - $xr}]
        set di [expr {-$xi}]
        set norm [expr {$dr * $dr + $di * $di}]
        if {$norm == 0.0} {
            error "tian_loop_gain: loop gain is infinite at point $point"
        }
        lappend gains [list [expr {($xr * $dr + $xi * $di) / $norm}] \
            [expr {($xi * $dr - $xr * $di) / $norm}]]
        incr point
    }
    return $gains
}

proc measure::phase_margin {freqs gains} {
    variable pi
    Numbers phase_margin $freqs 2
    set gains [Complex phase_margin $gains]
    if {[llength $freqs] != [llength $gains]} {
        error "phase_margin: [llength $freqs] frequencies against [llength $gains] loop gains"
    }
    lassign [Ascending phase_margin $freqs $gains] freqs gains
    if {[lindex $freqs 0] <= 0.0} {
        error "phase_margin: frequencies must be positive"
    }
    if {[lindex $gains 0 0] <= 0.0} {
        error "phase_margin: loop gain is not positive at [lindex $freqs 0] Hz (positive feedback or a reversed probe)"
    }

    set levels [Decibels phase_margin [magnitude $gains]]
    set phases {}
    set previous 0.0
    foreach gain $gains {
        lassign $gain re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        lappend phases $phase
        set previous $phase
    }

    if {[lindex $levels 0] <= 0.0} {
        error "phase_margin: |T| starts at or below 1"
    }
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] <= 0.0} {
            set l0 [lindex $levels $k-1]
            set l1 [lindex $levels $k]
            set crossover [Cross [lindex $freqs $k-1] [lindex $freqs $k] $l0 $l1 0.0]
            set fraction [expr {$l0 / ($l0 - $l1)}]
            set phase [expr {[lindex $phases $k-1] + $fraction * ([lindex $phases $k] - [lindex $phases $k-1])}]
            # The margin is the angle from -180 deg at the crossover, between -180 and
            # +180 deg. A resonance that turns the phase by more than 180 deg between
            # two points sends the unwrapped phase a whole turn the wrong way.
            set margin [expr {180.0 + $phase}]
            set margin [expr {$margin - 360.0 * round($margin / 360.0)}]
            return [dict create pm_deg $margin crossover_hz $crossover \
                dc_gain_db [lindex $levels 0]]
        }
    }
    error "phase_margin: |T| never falls to 1 up to [lindex $freqs end] Hz"
}

# TRANSIENT
proc measure::Increasing {what times} {
    set previous {}
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            error "$what: time does not increase at $time"
        }
        set previous $time
    }
}

proc measure::thd_pct {times values f0 nharm} {
    variable pi
    Pair thd_pct $times $values 2
    Numbers thd_pct [list $f0 $nharm]
    Increasing thd_pct $times
    if {$f0 <= 0.0 || $nharm < 2} {
        error "thd_pct: needs f0 > 0 and at least 2 harmonics"
    }

    # Whole periods at the end of the record
    set start [lindex $times 0]
    set stop [lindex $times end]
    set periods [expr {int(floor(($stop - $start) * $f0 + 1e-9))}]
    if {$periods < 2} {
        error "thd_pct: record holds [format %.3g [expr {($stop - $start) * $f0}]] periods, at least 2 needed"
    }
    set span [expr {$periods / double($f0)}]
    set begin [expr {$stop - $span}]

    # Uniform resampling
    set perperiod [expr {max(64, 8 * int($nharm))}]
    set count [expr {$periods * $perperiod}]
    set samples {}
    set j 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$begin + $span * $k / double($count)}]
        while {$j < $last - 1 && [lindex $times $j+1] < $t} {
            incr j
        }
        set t0 [lindex $times $j]
        set t1 [lindex $times $j+1]
        set y0 [lindex $values $j]
        set y1 [lindex $values $j+1]
        lappend samples [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]

    # Harmonic amplitudes
    set amplitudes {}
    for {set h 1} {$h <= $nharm} {incr h} {
        set re 0.0
        set im 0.0
        set step [expr {2.0 * $pi * $h * $periods / double($count)}]
        set k 0
        foreach sample $samples {
            set re [expr {$re + ($sample - $mean) * cos($step * $k)}]
            set im [expr {$im - ($sample - $mean) * sin($step * $k)}]
            incr k
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $count}]
    }
    set fundamental [lindex $amplitudes 0]
    if {$fundamental == 0.0} {
        error "thd_pct: no fundamental at $f0 Hz"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude ** 2}]
    }
    expr {100.0 * sqrt($power) / $fundamental}
}

# The band is final*(1 +- tolerance), or +-tolerance absolute when final is 0.
proc measure::settle_time {times values final tolerance t0} {
    Pair settle_time $times $values 2
    Numbers settle_time [list $final $tolerance $t0]
    Increasing settle_time $times
    if {$tolerance <= 0.0} {
        error "settle_time: tolerance must be positive"
    }
    set band [expr {$final == 0.0 ? $tolerance : abs($final) * $tolerance}]
    set low [expr {$final - $band}]
    set high [expr {$final + $band}]

    set after 0
    set outside -1
    set index 0
    foreach time $times value $values {
        if {$time >= $t0} {
            incr after
            if {$value < $low || $value > $high} {
                set outside $index
            }
        }
        incr index
    }
    if {$after == 0} {
        error "settle_time: no samples after t0 = $t0"
    }
    if {$outside == [llength $values] - 1} {
        error "settle_time: signal is outside $low to $high at the end of the record"
    }
    if {$outside < 0} {
        return 0.0
    }

    set ta [lindex $times $outside]
    set tb [lindex $times $outside+1]
    set ya [lindex $values $outside]
    set yb [lindex $values $outside+1]
    set edge [expr {$ya > $high ? $high : $low}]
    expr {$ta + ($tb - $ta) * ($edge - $ya) / ($yb - $ya) - $t0}
}

# Trapezoids on the simulator's own grid, with the signal interpolated linearly at
# both ends of the window.
proc measure::integral {times values from to} {
    Pair integral $times $values 2
    Numbers integral [list $from $to]
    Increasing integral $times
    if {$from >= $to} {
        error "integral: window from $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "integral: window from $from to $to leaves the record, [lindex $times 0] to [lindex $times end]"
    }
    set sum 0.0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set ta [lindex $times $k]
        set tb [lindex $times $k+1]
        if {$tb <= $from || $ta >= $to} {
            continue
        }
        set ya [lindex $values $k]
        set yb [lindex $values $k+1]
        set slope [expr {($yb - $ya) / ($tb - $ta)}]
        set start [expr {max($ta, $from)}]
        set stop [expr {min($tb, $to)}]
        set first [expr {$ya + $slope * ($start - $ta)}]
        set second [expr {$ya + $slope * ($stop - $ta)}]
        set sum [expr {$sum + 0.5 * ($first + $second) * ($stop - $start)}]
    }
    return $sum
}
