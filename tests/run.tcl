package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]
set pi [expr {acos(-1.0)}]

# SCRATCH FOLDER
set channel [file tempfile scratch coltrac_measure]
close $channel
file delete $scratch
file mkdir $scratch

# SIMULATION
# Each deck runs once, in its own folder under the scratch folder, with no start-up file.
proc simulate {deck} {
    global cases scratch simulated
    if {[info exists simulated($deck)]} {
        return $simulated($deck)
    }
    set folder [file join $scratch [file rootname $deck]]
    file mkdir $folder
    file copy -force [file join $cases $deck] $folder
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b -n $deck 2>@1} log]
    } finally {
        cd $here
    }
    if {$status || [regexp -line -nocase {^\s*error} $log]} {
        error "ngspice failed on $deck:\n[join [lrange [split $log \n] end-15 end] \n]"
    }
    set simulated($deck) $folder
}

proc output {deck name} {
    set path [file join [simulate $deck] $name]
    if {![file isfile $path] || [file size $path] == 0} {
        error "$deck wrote no $name"
    }
    return $path
}

# COMPARISONS
proc relative_off {label value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return {}
    }
    list "$label: $value against $expected"
}

proc absolute_off {label value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return {}
    }
    list "$label: $value against $expected"
}

proc plot_at {path index} {
    lindex [raw::read $path] $index
}

# TRANSFER FROM A DC SWEEP
# Iz = -0.9934 Ix + 0.37 uA + 20 Ix^2 over 201 points from -200 to +200 uA.
# The grid is symmetric, so the fit keeps the slope and moves the bow's mean into the intercept.
set span 200e-6
set points 201
set square_mean [expr {$span ** 2 * ($points + 1) / (3.0 * ($points - 1))}]
set expected_transfer [dict create \
    slope -0.9934 \
    intercept [expr {0.37e-6 + 20.0 * $square_mean}] \
    gain_error_pct 0.66 \
    residual [expr {20.0 * ($span ** 2 - $square_mean)}] \
    error [expr {0.0066 * $span + 0.37e-6 + 20.0 * $span ** 2}]]

proc transfer_off {path} {
    global expected_transfer
    set plot [plot_at $path 0]
    set figures [measure::transfer [raw::vector $plot i(vx)] [raw::vector $plot i(vz)]]
    set problems {}
    dict for {key expected} $expected_transfer {
        lappend problems {*}[relative_off $key [dict get $figures $key] $expected 1e-6]
    }
    return $problems
}

test transfer-1.1 {ASCII sweep gives the closed-form transfer} -body {
    transfer_off [output transfer.cir transfer_ascii.raw]
} -result {}

test transfer-1.2 {binary sweep gives the closed-form transfer} -body {
    transfer_off [output transfer.cir transfer_binary.raw]
} -result {}

test transfer-1.3 {ASCII and binary files hold the same sweep} -body {
    set ascii [plot_at [output transfer.cir transfer_ascii.raw] 0]
    set binary [plot_at [output transfer.cir transfer_binary.raw] 0]
    set problems {}
    foreach a [raw::vector $ascii i(vz)] b [raw::vector $binary i(vz)] {
        lappend problems {*}[absolute_off i(vz) $a $b 1e-18]
    }
    list [dict get $ascii names] [dict get $binary flags] [llength [raw::vector $binary i(vx)]] $problems
} -result {{i(i-sweep) i(vx) i(vz)} real 201 {}}

test transfer-1.4 {largest |Iz + Ix| is found whatever its sign and place} -body {
    set first [measure::transfer {-1.0 0.0 1.0} {1.5 0.0 -1.2}]
    set last [measure::transfer {-1.0 0.0 1.0} {1.2 0.0 -1.5}]
    list [dict get $first error] [dict get $last error]
} -result {0.5 0.5}

test transfer-1.5 {the fit is exact on a straight line} -body {
    lmap value [measure::linefit {1 2 3 4} {-1.5 -3.5 -5.5 -7.5}] {format %.12g $value}
} -result {-2 0.5}

# RAW FILES
test raw-1.1 {two ac runs in one binary file come back as two complex plots} -body {
    set plots [raw::read [output tian_loop.cir tian_loop.raw]]
    set shape {}
    foreach plot $plots {
        set names [dict get $plot names]
        lappend shape [list [dict get $plot flags] [lindex $names 0] [expr {"i(vtian)" in $names}] \
            [llength [raw::vector $plot v(a)]] [llength [lindex [raw::vector $plot v(a)] 0]]]
    }
    return $shape
} -result {{complex frequency 1 321 2} {complex frequency 1 321 2}}

test raw-1.2 {vector names match without regard to case} -body {
    set plot [plot_at [output transfer.cir transfer_ascii.raw] 0]
    expr {[raw::vector $plot I(VX)] eq [raw::vector $plot i(vx)]}
} -result 1

test raw-1.3 {an unknown vector is an error} -body {
    raw::vector [plot_at [output transfer.cir transfer_ascii.raw] 0] i(vy)
} -returnCodes error -match glob -result {*has no vector 'i(vy)'*}

test raw-2.1 {a missing file is an error} -body {
    raw::read [file join $cases absent.txt]
} -returnCodes error -match glob -result {*no such file}

test raw-2.2 {an empty file is an error} -body {
    raw::read [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty}

test raw-2.3 {a header cut before Values is an error} -body {
    raw::read [file join $cases header_cut.txt]
} -returnCodes error -match glob -result {*header without Values or Binary*}

test raw-2.4 {a non-numeric value is an error} -body {
    raw::read [file join $cases non_numeric.txt]
} -returnCodes error -match glob -result {*non-numeric value '3.7000O0000000000e-07'}

test raw-2.5 {fewer points than declared is an error} -body {
    raw::read [file join $cases short_points.txt]
} -returnCodes error -match glob -result {*4 points declared, data holds 3*}

test raw-2.6 {more points than declared is an error} -body {
    raw::read [file join $cases long_points.txt]
} -returnCodes error -match glob -result {*2 points declared, data holds 3*}

test raw-2.7 {a complex value without its imaginary part is an error} -body {
    raw::read [file join $cases complex_cut.txt]
} -returnCodes error -match glob -result {*value '9.020000000000000e-01' does not match flags 'complex'}

proc cut_copy {path keep} {
    global scratch
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set copy [file join $scratch cut_[file tail $path]]
    set channel [open $copy wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] - 1 - $keep}]]
    close $channel
    return $copy
}

test raw-2.8 {truncated binary data is an error} -body {
    raw::read [cut_copy [output tian_loop.cir tian_loop.raw] 100]
} -returnCodes error -match glob -result {*binary data truncated*}

test raw-2.9 {a binary file cut in its second header is an error} -body {
    set path [output tian_loop.cir tian_loop.raw]
    raw::read [cut_copy $path [expr {[file size $path] / 2 - 120}]]
} -returnCodes error -match glob -result {*header without Values or Binary*}

# LOCAL SLOPE
# Vx = 1.6 V + 4 Ohm * Ix + 2000 V/A^2 * Ix^2 on a 1 uA grid. A symmetric window on a
# parabola gives the exact derivative, 4 Ohm at 0 and 4.2 Ohm at 50 uA.
set currents [lmap k [lsearch -all [lrepeat 201 x] x] {expr {($k - 100) * 1e-6}}]
set voltages [lmap current $currents {expr {1.6 + 4.0 * $current + 2000.0 * $current ** 2}}]

test slope-1.1 {slope at zero and off zero} -body {
    concat \
        [relative_off zero [measure::slope_at $currents $voltages 0.0 5.5e-6] 4.0 1e-9] \
        [relative_off fifty [measure::slope_at $currents $voltages 50e-6 5.5e-6] 4.2 1e-9]
} -result {}

test slope-1.2 {two points in the window is an error} -body {
    measure::slope_at $currents $voltages 0.5e-6 0.6e-6
} -returnCodes error -match glob -result {slope_at: 2 points within*}

# FIRST -3 dB CROSSING
# A notch of -12.6 dB at 2 MHz, then a roll-off from a pole at 50 MHz.
proc dip_magnitude {f} {
    global pi
    set w [expr {2.0 * $pi * $f}]
    set wz [expr {2.0 * $pi * 2e6}]
    set wp [expr {2.0 * $pi * 50e6}]
    expr {hypot($wz ** 2 - $w ** 2, $w * $wz / 3.0)
        / hypot($wz ** 2 - $w ** 2, $w * $wz / 0.7) / hypot(1.0, $w / $wp)}
}

set dip_freqs [lmap k [lsearch -all [lrepeat 251 x] x] {expr {1e4 * 10 ** ($k / 50.0)}}]
set dip_mags [lmap f $dip_freqs {dip_magnitude $f}]

proc dip_crossing {} {
    set target [expr {20.0 * log10([dip_magnitude 1e4]) - 3.0}]
    set low [expr {log10(1e4)}]
    set high [expr {log10(2e6)}]
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {20.0 * log10([dip_magnitude [expr {10 ** $middle}]]) > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {10 ** $low}
}

test drop-1.1 {the dip's crossing is found, not the roll-off} -body {
    relative_off dip [measure::first_drop_hz $dip_freqs $dip_mags] [dip_crossing] 2e-3
} -result {}

test drop-1.2 {the sweep's order does not change the crossing} -body {
    relative_off reversed [measure::first_drop_hz [lreverse $dip_freqs] [lreverse $dip_mags]] \
        [dip_crossing] 2e-3
} -result {}

test drop-1.3 {a plain one-pole roll-off reads at its pole} -body {
    set mags [lmap f $dip_freqs {expr {1.0 / hypot(1.0, $f / 3e6)}}]
    relative_off pole [measure::first_drop_hz $dip_freqs $mags "" 3.0103] 3e6 2e-3
} -result {}

test drop-1.4 {a response that never falls is an error} -body {
    measure::first_drop_hz {1e3 1e4 1e5} {1.0 0.9 0.8}
} -returnCodes error -match glob -result {*never falls to*}

# WORST CASES
test worst-1.1 {the largest magnitude wins in either order and sign} -body {
    lmap values {{1 -3} {-3 1} {3 -1} {-1 3}} {measure::worst_abs $values}
} -result {3.0 3.0 3.0 3.0}

test worst-1.2 {largest deviation in either order} -body {
    list [measure::largest_deviation {1 2} {0 5}] [measure::largest_deviation {2 1} {5 0}] \
        [measure::largest_deviation {5 0} {2 1}]
} -result {3.0 3.0 3.0}

# LOOP GAIN
# T = A0 / ((1 + s/p1)(1 + s/p2)) with A0 = 1000, p1 from 1 MOhm and 100 nF, and p2 from
# the 2 MOhm driver with its own 2 pF and the 30 pF load at the break.
proc loop_closed_form {{load 30e-12}} {
    global pi
    set w1 [expr {1.0 / (1e6 * 100e-9)}]
    set w2 [expr {1.0 / (2e6 * (2e-12 + $load))}]
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set w [expr {sqrt($low * $high)}]
        if {1000.0 / sqrt((1.0 + ($w / $w1) ** 2) * (1.0 + ($w / $w2) ** 2)) > 1.0} {
            set low $w
        } else {
            set high $w
        }
    }
    set margin [expr {180.0 - (atan($low / $w1) + atan($low / $w2)) * 180.0 / $pi}]
    list $margin [expr {$low / (2.0 * $pi)}]
}

proc loop_runs {} {
    lassign [raw::read [output tian_loop.cir tian_loop.raw]] voltage current
    set freqs [raw::real_part [raw::vector $voltage frequency]]
    list $freqs [raw::vector $voltage v(a)] [raw::vector $voltage i(vtian)] \
        [raw::vector $current v(a)] [raw::vector $current i(vtian)]
}

test loop-1.1 {Tian's double injection reads the closed-form margin} -body {
    lassign [loop_runs] freqs v1 i1 v2 i2
    set figures [measure::phase_margin $freqs [measure::tian_loop_gain $v1 $i1 $v2 $i2]]
    lassign [loop_closed_form] margin crossover
    concat \
        [absolute_off pm_deg [dict get $figures pm_deg] $margin 1.0] \
        [relative_off crossover_hz [dict get $figures crossover_hz] $crossover 0.01] \
        [absolute_off dc_gain_db [dict get $figures dc_gain_db] 60.0 0.01]
} -result {}

# The plain break takes T = -v(A)/v(B) from the voltage run alone. Its load current
# through the 30 pF is lost, so the margin it reads is far from the true one.
test loop-1.2 {a plain series break reads a wrong margin} -body {
    lassign [loop_runs] freqs v1
    set plain [lmap value $v1 {
        lassign $value re im
        set norm [expr {($re - 1.0) ** 2 + $im ** 2}]
        list [expr {-($re * ($re - 1.0) + $im ** 2) / $norm}] [expr {$im / $norm}]
    }]
    set figures [measure::phase_margin $freqs $plain]
    expr {abs([dict get $figures pm_deg] - [lindex [loop_closed_form] 0]) > 10.0}
} -result 1

# Magnitude and phase are both straight in log f between 1 and 10 Hz, so the crossover
# lies a quarter of the way up at 1.778 Hz with a phase of -80 degrees.
test loop-1.3 {crossover and phase are interpolated in log f} -body {
    set freqs {0.1 1.0 10.0}
    set gains {}
    foreach level {40.0 20.0 -60.0} degrees {-30.0 -60.0 -140.0} {
        set magnitude [expr {10 ** ($level / 20.0)}]
        set angle [expr {$degrees * $pi / 180.0}]
        lappend gains [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    set figures [measure::phase_margin $freqs $gains]
    lmap key {pm_deg crossover_hz dc_gain_db} {format %.4f [dict get $figures $key]}
} -result {100.0000 1.7783 40.0000}

# A resonance between 1 and 3 Hz turns the phase from +20 to +160 deg, which the
# unwrap reads as a turn of +140 deg, so the phase at the crossover near 100 Hz
# comes out as +240 deg. The margin is 60 deg, not 420.
test loop-1.3a {the margin is read between -180 and +180 deg} -body {
    set freqs {1.0 3.0 10.0 100.0 1000.0}
    set gains {}
    foreach level {60.0 70.0 40.0 0.5 -20.0} degrees {20.0 160.0 -150.0 -120.0 -100.0} {
        set magnitude [expr {10 ** ($level / 20.0)}]
        set angle [expr {$degrees * $pi / 180.0}]
        lappend gains [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    set figures [measure::phase_margin $freqs $gains]
    expr {abs([dict get $figures pm_deg] - 60.0) < 1.0}
} -result 1

test loop-1.4 {a loop gain below 1 at the lowest frequency is an error} -body {
    measure::phase_margin {1 10 100} {{0.5 0} {0.2 -0.1} {0.01 -0.05}}
} -returnCodes error -match glob -result {*starts at or below 1}

test loop-1.5 {a loop gain that never falls to 1 is an error} -body {
    measure::phase_margin {1 10 100} {{100 0} {50 -10} {20 -5}}
} -returnCodes error -match glob -result {*never falls to 1*}

test loop-1.6 {a negative loop gain at the lowest frequency is an error} -body {
    measure::phase_margin {1 10 100} {{-100 0} {-50 -10} {-0.2 -0.5}}
} -returnCodes error -match glob -result {*positive feedback or a reversed probe*}

# DISTORTION
# A 100 kHz sine on an uneven time grid, with a start-up step that has died out
# before the last whole periods begin.
proc sine_record {periods second third} {
    global pi
    set period 1e-5
    set stop [expr {$periods * $period}]
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < $stop} {
        lappend times $t
        set phase [expr {2.0 * $pi * $t / $period}]
        lappend values [expr {sin($phase) + $second * sin(2.0 * $phase + 0.3)
            + $third * sin(3.0 * $phase + 1.1) + 0.5 * exp(-$t / (0.05 * $period))}]
        set t [expr {$t + $period / 1000.0 * (1.0 + 0.4 * sin(0.7 * $k))}]
        incr k
    }
    list $times $values
}

test thd-1.1 {1 % third and 0.5 % second harmonic} -body {
    lassign [sine_record 3.7 0.005 0.01] times values
    relative_off thd [measure::thd_pct $times $values 1e5 5] [expr {sqrt(1.25)}] 0.02
} -result {}

test thd-1.2 {a pure sine reads below 0.01 %} -body {
    lassign [sine_record 3.7 0.0 0.0] times values
    expr {[measure::thd_pct $times $values 1e5 5] < 0.01}
} -result 1

test thd-1.3 {fewer than two periods is an error} -body {
    lassign [sine_record 1.6 0.0 0.0] times values
    measure::thd_pct $times $values 1e5 5
} -returnCodes error -match glob -result {*at least 2 needed}

# SETTLING
proc exponential {start final tau t0} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * $tau / 200.0}]
        lappend times $t
        if {$t < $t0} {
            lappend values $start
        } else {
            lappend values [expr {$final + ($start - $final) * exp(-($t - $t0) / $tau)}]
        }
    }
    list $times $values
}

test settle-1.1 {rising and falling exponentials settle at tau ln 100} -body {
    lassign [exponential 0.0 1.0 1e-6 1e-6] times rising
    lassign [exponential 2.0 1.0 1e-6 1e-6] times falling
    concat \
        [relative_off rising [measure::settle_time $times $rising 1.0 0.01 1e-6] [expr {1e-6 * log(100.0)}] 1e-3] \
        [relative_off falling [measure::settle_time $times $falling 1.0 0.01 1e-6] [expr {1e-6 * log(100.0)}] 1e-3]
} -result {}

test settle-1.2 {a final value of 0 uses an absolute band} -body {
    lassign [exponential 0.5 0.0 1e-6 0.0] times values
    relative_off zero [measure::settle_time $times $values 0.0 0.01 0.0] [expr {1e-6 * log(50.0)}] 1e-3
} -result {}

test settle-1.3 {the last entry into the band counts, not the first} -body {
    set times {0 1 2 3 4 5 6 7}
    set values {0 1.2 0.995 1.0 1.0 1.03 1.0 1.0}
    list [format %.4f [measure::settle_time $times $values 1.0 0.01 0.0]] \
        [format %.4f [measure::settle_time $times $values 1.0 0.01 0.5]]
} -result {5.6667 5.1667}

test settle-1.4 {a signal outside the band at the end is an error} -body {
    lassign [exponential 0.0 1.0 1e-6 1e-6] times values
    measure::settle_time $times $values 1.0 0.0001 1e-6
} -returnCodes error -match glob -result {*outside*at the end of the record}

# CHARGE
# A grid that stretches and shrinks, with both window ends between its points.
proc uneven_grid {stop count} {
    set times {}
    set t 0.0
    set k 0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + $stop / $count * (1.0 + 0.6 * sin(1.3 * $k))}]
        incr k
    }
    lappend times $stop
}

test integral-1.1 {a broken line is integrated exactly between off-grid ends} -body {
    set times [lsort -real -unique [concat [uneven_grid 10.0 37] 4.0]]
    set values [lmap t $times {expr {$t < 4.0 ? 2.0 * $t : 8.0 - 3.0 * ($t - 4.0)}}]
    concat \
        [absolute_off rising [measure::integral $times $values 0.37 3.11] [expr {3.11 ** 2 - 0.37 ** 2}] 1e-12] \
        [absolute_off across [measure::integral $times $values 2.5 6.2] [expr {16.0 - 6.25 + 8.0 * 2.2 - 1.5 * 2.2 ** 2}] 1e-12]
} -result {}

test integral-1.2 {an exponential on an uneven grid} -body {
    set times [uneven_grid 5e-6 4000]
    set values [lmap t $times {expr {200e-6 * exp(-$t / 0.3e-6)}}]
    relative_off charge [measure::integral $times $values 0.5e-6 1.5e-6] \
        [expr {200e-6 * 0.3e-6 * (exp(-0.5 / 0.3) - exp(-1.5 / 0.3))}] 1e-5
} -result {}

test integral-1.3 {a window outside the record or empty is an error} -body {
    list [catch {measure::integral {0 1 2} {0 1 2} 0.5 2.5}] [catch {measure::integral {0 1 2} {0 1 2} -1 1}] \
        [catch {measure::integral {0 1 2} {0 1 2} 1.5 1.5}]
} -result {1 1 1}

# INTERPOLATION ON A LOG GRID
# Real and imaginary parts straight in log f, so any point between the grid's is exact.
test complex-1.1 {complex_at interpolates in log f and takes grid points as they are} -body {
    set freqs [lmap k {0 1 2 3 4 5} {expr {1e5 * 10 ** ($k * 0.45)}}]
    set values [lmap f $freqs {list [expr {3.0 + 2.0 * log10($f)}] [expr {-1.0 * log10($f)}]}]
    lmap f [list 1e6 1e5 [lindex $freqs 3]] {
        lmap part [measure::complex_at $freqs $values $f] {format %.9f $part}
    }
} -result {{15.000000000 -6.000000000} {13.000000000 -5.000000000} {15.700000000 -6.350000000}}

test complex-1.2 {a frequency outside the sweep is an error} -body {
    measure::complex_at {1e5 1e6} {{1 0} {2 0}} 2e6
} -returnCodes error -match glob -result {*outside the sweep*}

# EMPTY AND MISMATCHED INPUT
test input-1.1 {every figure routine rejects empty lists} -body {
    set calls {
        {measure::linefit {} {}}
        {measure::transfer {} {}}
        {measure::slope_at {} {} 0.0 1.0}
        {measure::first_drop_hz {} {}}
        {measure::worst_abs {}}
        {measure::largest_deviation {} {}}
        {measure::magnitude {}}
        {measure::tian_loop_gain {} {} {} {}}
        {measure::phase_margin {} {}}
        {measure::thd_pct {} {} 1e5 5}
        {measure::settle_time {} {} 1.0 0.01 0.0}
        {measure::integral {} {} 0.0 1.0}
        {measure::complex_at {} {} 1e6}
    }
    lmap call $calls {
        if {[catch $call]} continue
        set call
    }
} -result {}

test input-1.2 {mismatched lengths are errors} -body {
    set calls {
        {measure::linefit {1 2 3} {1 2}}
        {measure::transfer {1 2} {1 2 3}}
        {measure::largest_deviation {1 2} {1}}
        {measure::first_drop_hz {1 10 100} {1 0.5}}
        {measure::tian_loop_gain {{1 0}} {{1 0}} {{1 0} {1 0}} {{1 0}}}
        {measure::phase_margin {1 10} {{10 0}}}
        {measure::settle_time {0 1 2} {0 1} 1.0 0.01 0.0}
        {measure::integral {0 1 2} {0 1} 0.0 1.0}
        {measure::complex_at {1e5 1e6 1e7} {{1 0} {2 0}} 1e6}
    }
    lmap call $calls {
        if {[catch $call]} continue
        set call
    }
} -result {}

test input-1.3 {a non-numeric value is an error} -body {
    measure::worst_abs {1.0 2,5}
} -returnCodes error -match glob -result {*non-numeric value '2,5'}

# POST STEPS
# Each bench's post step runs, as signoff runs it, in a folder that holds the raw file
# a synthetic deck wrote under the bench's own name and vector names.
set root_dir $root

proc post_figures {script deck} {
    global root_dir
    set folder [simulate $deck]
    set figures [dict create]
    set here [pwd]
    cd $root_dir
    try {
        set output [exec env SIGNOFF_DIR=$folder tclsh [file join benches $script] 2>@1]
    } finally {
        cd $here
    }
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A post step must stop with an error on an empty or garbled raw file.
proc post_refuses {script rawname case} {
    global root_dir scratch cases
    set folder [file join $scratch refuse_[file rootname $script]_[file rootname $case]]
    file mkdir $folder
    file copy -force [file join $cases $case] [file join $folder $rawname]
    set here [pwd]
    cd $root_dir
    try {
        set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join benches $script] 2>@1}]
    } finally {
        cd $here
    }
    return $status
}

proc figures_off {figures expected tolerance} {
    set problems {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
            continue
        }
        lappend problems {*}[absolute_off $name [dict get $figures $name] $value $tolerance]
    }
    return $problems
}

# Iz = -0.99 Ix + 0.5 uA, r_x = 2 Ohm and IB = 65 uA + 1.2 |Ix|, in two half sweeps.
test post-1.1 {convey reads gain error, offset, r_x, IB and the boost current} -body {
    set figures [post_figures convey.tcl post_convey.cir]
    figures_off $figures {error_ua 2.5 gain_error_pct 1.0 residual_ua 0.0 rx_ohm 2.0
        ib_0_ua 65.0 ib_neg_ua 305.0 ib_pos_ua 305.0 boost_ua 0.8} 0.002
} -result {}

# The larger boost current in the other strap and at the other end of the sweep
test post-1.1b {convey picks the larger boost current in either strap} -body {
    set figures [post_figures convey.tcl post_convey_swap.cir]
    figures_off $figures {boost_ua 0.8} 0.002
} -result {}

# Iz/Ix = -1/(1 + jf/10 MHz): |1 + Iz/Ix| is 1/sqrt(2) at 10 MHz and 0.0995 at 1 MHz.
test post-1.2 {ac reads a one-pole current gain} -body {
    set figures [post_figures ac.tcl post_ac.cir]
    list [figures_off $figures {track_error 0.70711 mid_error 0.09950 peaking_db 0.0} 0.0005] \
        [relative_off bw_mhz [dict get $figures bw_mhz] 10.0 0.005]
} -result {{} {}}

# Zx = 30 Ohm + j 2 pi 1 MHz 40 uH at 1 MHz.
test post-1.2.1 {ac reads the X impedance and its inductance} -body {
    set figures [post_figures ac.tcl post_ac.cir]
    figures_off $figures [dict create zx_ohm [expr {hypot(30.0, 2.0 * $pi * 40.0)}] l_uh 40.0] 0.01
} -result {}

# Each probe's copy has its own load at the break, so a swapped probe reads another margin.
test post-1.3 {loop reads the closed-form margin at each of the four probes} -body {
    set figures [post_figures loop.tcl post_loop.cir]
    set expected {}
    foreach {name load} {pm_deg 30e-12 xs_pm_deg 60e-12 lower_pm_deg 120e-12 upper_pm_deg 15e-12} {
        dict set expected $name [lindex [loop_closed_form $load] 0]
    }
    figures_off $figures $expected 1.0
} -result {}

# The smaller margin of the two polarities, with the larger load at either one
test post-1.3b {boostloop reads both polarities and the smaller margin in either order} -body {
    set first [post_figures boostloop.tcl post_boostloop.cir]
    set second [post_figures boostloop.tcl post_boostloop_swap.cir]
    set small [lindex [loop_closed_form 30e-12] 0]
    set large [lindex [loop_closed_form 120e-12] 0]
    set worst [expr {min($small, $large)}]
    concat [figures_off $first [dict create pos_pm_deg $small neg_pm_deg $large pm_deg $worst] 1.0] \
        [figures_off $second [dict create pos_pm_deg $large neg_pm_deg $small pm_deg $worst] 1.0] \
        [expr {abs($small - $large) > 5.0 ? {} : "loads too alike"}]
} -result {}

# tau ln 100 after the ramp: 2.303 us for 0.5 us and 1.382 us for 0.3 us.
test post-1.4 {startup times the slower tail} -body {
    set figures [post_figures startup.tcl post_startup.cir]
    figures_off $figures {settle_us 2.3026 i15_settle_us 2.3026 i17_settle_us 1.3816
        i15_ua 60.0 i17_ua 62.0 vxy_end_mv 4.0} 0.002
} -result {}

test post-1.5 {thd reads 1 % third harmonic and a clean source} -body {
    set figures [post_figures thd.tcl post_thd.cir]
    figures_off $figures {thd_pct 1.0 source_thd_pct 0.0} 0.01
} -result {}

# The reversal's 400 uA swing settles to 2 uA in 0.2 us ln 200 = 1.060 us.
test post-1.6 {step reads the X excursion and the slower settling} -body {
    set figures [post_figures step.tcl post_step.cir]
    list [figures_off $figures {vx_dev_mv 100.0} 0.5] [figures_off $figures {settle_us 1.0597} 0.005]
} -result {{} {}}

# The same with the slower settling first: 0.4 us ln 100 = 1.842 us on the first step.
test post-1.7 {step picks the slower settling in either order} -body {
    set figures [post_figures step.tcl post_step_swap.cir]
    figures_off $figures {settle_us 1.8421} 0.005
} -result {}

test post-1.8 {startup picks the slower tail in either order} -body {
    set figures [post_figures startup.tcl post_startup_swap.cir]
    figures_off $figures {settle_us 2.3026 i15_settle_us 1.3816 i17_settle_us 2.3026} 0.002
} -result {}

# The damped cosine 1 - exp(-wt/pi) cos(wt) peaks 38.67 % over and dips 14.23 % under.
# The spike's first sample comes 2 ns late, so it reads a little under 20 %.
test post-1.9 {tailstep reads overshoot and undershoot} -body {
    set figures [post_figures tailstep.tcl post_tailstep.cir]
    figures_off $figures {lower_step_ua 0.6 lower_overshoot_pct 20.0 lower_undershoot_pct 0.0
        upper_step_ua 0.6 upper_overshoot_pct 38.67 upper_undershoot_pct 14.23} 0.5
} -result {}

# COLUMN AND OVERRANGE
# Each change leaves di (tau - 2 ns) of charge short, less what falls outside the window.
# The swapped case adds 1 uA of static error on Z throughout.
proc tail_charge {tails offset from to} {
    set charge [expr {$offset * ($to - $from)}]
    foreach {t0 di tau} $tails {
        if {$to <= $t0} {
            continue
        }
        set start [expr {max($from, $t0) - $t0}]
        set stop [expr {$to - $t0}]
        foreach time [list $tau 2e-9] sign {1.0 -1.0} {
            set charge [expr {$charge + $sign * $di * $time * (exp(-$start / $time) - exp(-$stop / $time))}]
        }
    }
    return $charge
}

proc column_expected {tails offset excursions drive inductance resistance} {
    set expected [dict create]
    set worst [dict create charge 0.0 early 0.0 excursion 0.0 static 0.0]
    foreach name {rise reverse return} from {1e-6 4e-6 7e-6} dv $excursions {
        set charge [expr {100.0 * abs([tail_charge $tails $offset $from [expr {$from + 1e-6}]]) / 200e-12}]
        set early [expr {100.0 * abs([tail_charge $tails $offset $from [expr {$from + 0.2e-6}]]) / 40e-12}]
        set excursion [expr {1e3 * abs($dv)}]
        set static [expr {100.0 * abs([tail_charge $tails $offset [expr {$from + 2.8e-6}] [expr {$from + 3e-6}]] / 0.2e-6) / 200e-6}]
        dict set expected charge_error_${name}_pct $charge
        dict set expected charge_error_200ns_${name}_pct $early
        dict set expected x_excursion_${name}_mv $excursion
        foreach key {charge early excursion static} {
            dict set worst $key [expr {max([dict get $worst $key], [set $key])}]
        }
    }
    dict set expected charge_error_pct [dict get $worst charge]
    dict set expected charge_error_200ns_pct [dict get $worst early]
    dict set expected x_excursion_mv [dict get $worst excursion]
    dict set expected static_error_pct [dict get $worst static]
    dict set expected small_step_error_pct [expr {100.0 * abs([tail_charge $tails $offset 10e-6 11e-6]) / 20e-12}]
    dict set expected small_step_static_pct [expr {100.0 * abs([tail_charge $tails $offset 12.8e-6 13e-6] / 0.2e-6) / 20e-6}]
    dict set expected small_step_ua 20.0
    dict set expected column_ohm [expr {$drive / 20e-6}]
    dict set expected small_step_floor_pct [expr {100.0 * $inductance / ($drive / 20e-6) / 1e-6}]
    dict set expected zx_ohm [expr {hypot($resistance, 2.0 * acos(-1.0) * 1e6 * $inductance)}]
    dict set expected l_uh [expr {1e6 * $inductance}]
    return $expected
}

# The rise is worst over 1 us and over 200 ns, and the small step's larger X bump is
# not counted among the full-scale changes.
test post-1.10 {column reads the charge short of the ideal column after each change} -body {
    set figures [post_figures column.tcl post_column.cir]
    set expected [column_expected {1e-6 200e-6 0.3e-6 4e-6 -400e-6 0.05e-6 7e-6 200e-6 0.05e-6
        10e-6 20e-6 0.04e-6} 0.0 {0.15 -0.08 0.03} 0.04 50e-6 10.0]
    list [figures_off $figures $expected 0.01] [dict get $figures charge_error_pct] \
        [format %.3f [dict get $figures x_excursion_mv]]
} -result {{} 28.729 150.000}

# The return is worst over 1 us and the reversal over 200 ns. The static 1 uA stays in.
test post-1.11 {column picks the worst change in either order and keeps the static error} -body {
    set figures [post_figures column.tcl post_column_swap.cir]
    set expected [column_expected {1e-6 200e-6 0.1e-6 4e-6 -400e-6 0.15e-6 7e-6 200e-6 0.4e-6
        10e-6 20e-6 0.08e-6} 1e-6 {0.04 -0.09 0.12} 0.05 80e-6 20.0]
    list [figures_off $figures $expected 0.01] [dict get $figures charge_error_pct] \
        [format %.3f [dict get $figures x_excursion_mv]] [dict get $figures small_step_static_pct]
} -result {{} 37.016 120.000 5.0004}

# tau ln(|error| / 1 uA) after each fall-back; the 100 uA while over range does not count.
test post-1.12 {overrange times the slower recovery in either order} -body {
    set first [post_figures overrange.tcl post_overrange.cir]
    set second [post_figures overrange.tcl post_overrange_swap.cir]
    concat \
        [figures_off $first [dict create recovery_pos_us [expr {0.3 * log(20.0)}] \
            recovery_neg_us [expr {0.2 * log(10.0)}] recovery_us [expr {0.3 * log(20.0)}] \
            x_excursion_pos_mv 300.0 x_excursion_neg_mv 200.0] 0.002] \
        [figures_off $second [dict create recovery_pos_us [expr {0.1 * log(20.0)}] \
            recovery_neg_us [expr {0.25 * log(40.0)}] recovery_us [expr {0.25 * log(40.0)}] \
            x_excursion_pos_mv 150.0 x_excursion_neg_mv 250.0] 0.002]
} -result {}

# ARRAY START-UP
# Each column settles in tau ln(step / 2 uA) after the ramp. Column 2 is the last with
# 0.8 us ln 75, column 1 comes up from below and the last column is the quickest.
test post-1.13 {array_start times the slowest column whatever its place and side} -body {
    set figures [post_figures array_start.tcl post_array_start.cir]
    concat [figures_off $figures [dict create settle_us [expr {0.8 * log(75.0)}] settle_column 2] 0.002] \
        [figures_off $figures {vxy_end_mv 6.0 function_end_ua 1.2} 0.005]
} -result {}

# Column 1 is 5.8 uA off the mean of its last 1 us when the run ends, so it has not
# settled and takes the whole 10 us after the ramp.
test post-1.14 {array_start gives a column that has not settled by the end the whole record} -body {
    set figures [post_figures array_start.tcl post_array_start_stuck.cir]
    figures_off $figures {settle_us 10.0 settle_column 1} 0.002
} -result {}

set post_steps {convey.tcl convey.raw ac.tcl ac.raw loop.tcl loop.raw startup.tcl startup.raw
    thd.tcl thd.raw step.tcl step.raw tailstep.tcl tailstep.raw column.tcl column.raw
    overrange.tcl overrange.raw boostloop.tcl boostloop.raw array_start.tcl array_start.raw}

test post-2.1 {every post step refuses an empty raw file} -body {
    lmap {script rawname} $post_steps {
        post_refuses $script $rawname empty.txt
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test post-2.2 {every post step refuses a garbled raw file} -body {
    lmap {script rawname} $post_steps {
        post_refuses $script $rawname non_numeric.txt
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

# OWN RULE CHECK
source [file join $root layout gds_layers.tcl]
source [file join $root layout rules.tcl]

proc rule_cases {} {
    global cases
    set channel [open [file join $cases rules.txt] r]
    set layouts {}
    set name ""
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[lindex $line 0] eq "case"} {
            set name [lindex $line 1]
            dict set layouts $name {}
        } else {
            dict lappend layouts $name $line
        }
    }
    close $channel
    return $layouts
}

proc rule_counts {name} {
    global scratch
    set folder [file join $scratch rules]
    file mkdir $folder
    set path [file join $folder $name.gds]
    gds::write_boxes $path $name [dict get [rule_cases] $name]
    rules::check $path $folder
}

test rules-1.1 {LU.b: N+ within 20 um of a tie passes, beyond it fails} -body {
    list [dict get [rule_counts lu_kept] lu_b] [expr {[dict get [rule_counts lu_far] lu_b] > 0}]
} -result {0 1}

test rules-1.2 {LU.b: N+ inside a well is not judged, a tie inside a well does not count} -body {
    list [dict get [rule_counts lu_in_well] lu_b] [expr {[dict get [rule_counts lu_tie_in_well] lu_b] > 0}]
} -result {0 1}

test rules-1.3 {Metal1 beside a wide line: 0.20 um fails, 0.23 um passes} -body {
    list [expr {[dict get [rule_counts m1_close] wide_space] > 0}] [dict get [rule_counts m1_spaced] wide_space]
} -result {1 0}

test rules-1.4 {Metal1: narrow lines and short runs are not judged} -body {
    list [dict get [rule_counts m1_narrow] wide_space] [dict get [rule_counts m1_short_run] wide_space]
} -result {0 0}

test rules-1.5 {Metal2 needs 0.24 um, not Metal1's 0.22 um} -body {
    list [expr {[dict get [rule_counts m2_close] wide_space] > 0}] [dict get [rule_counts m2_spaced] wide_space]
} -result {1 0}

test rules-1.6 {Metal3 over 10 um wide and 10 um of run needs 0.6 um} -body {
    list [expr {[dict get [rule_counts m3_wide_close] wide_space] > 0}] [dict get [rule_counts m3_wide_spaced] wide_space]
} -result {1 0}

test rules-1.7 {TopMetal2 needs 5 um only over a run above 50 um} -body {
    list [expr {[dict get [rule_counts tm2_close] wide_space] > 0}] [dict get [rule_counts tm2_spaced] wide_space] \
        [dict get [rule_counts tm2_short_run] wide_space]
} -result {1 0 0}

test rules-2.1 {the rule check refuses a missing, empty or garbled layout} -body {
    global scratch cases
    set empty [file join $scratch empty.gds]
    close [open $empty w]
    set garbled [file join $scratch garbled.gds]
    file copy -force [file join $cases non_numeric.txt] $garbled
    lmap path [list [file join $scratch none.gds] $empty $garbled] {
        catch {rules::check $path}
    }
} -result {1 1 1}

# DATASHEET
# A small run in tests/cases/datasheet: each worst line is known, with the worst first
# in phase_margin, last in function, a tie in rx and the window's low edge in
# ib_full_scale_pos. model_icarus was not measured, so its name comes from the case's
# own configuration.
source [file join $root doc datasheet.tcl]
set datasheet_case [file join $cases datasheet]
set datasheet_config [file join $datasheet_case coltrac.toml]

proc datasheet_cells {name keys} {
    global datasheet_case datasheet_config
    set row [datasheet::row [datasheet::rows $datasheet_case $datasheet_config] $name]
    lmap key $keys {dict get $row $key}
}

# A copy of the case with one file replaced, or removed when the text is empty.
proc datasheet_variant {name file text} {
    global datasheet_case scratch
    set folder [file join $scratch datasheet_$name]
    file delete -force $folder
    file copy $datasheet_case $folder
    set path [file join $folder $file]
    if {$text eq ""} {
        file delete $path
    } else {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc datasheet_script {spec} {
    global root_dir datasheet_config
    set out [file join $spec out]
    file delete -force $out
    set status [catch {exec tclsh [file join $root_dir doc datasheet.tcl] -run tests \
        -config $datasheet_config -out $out $spec 2>@1} output]
    list $status $output [glob -nocomplain -directory $out *.rst]
}

proc datasheet_refuses {spec pattern} {
    lassign [datasheet_script $spec] status output written
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string match $pattern $output] $written
}

proc case_text {file} {
    global datasheet_case
    set channel [open [file join $datasheet_case $file] r]
    set text [read $channel]
    close $channel
    return $text
}

test datasheet-1.1 {the worst line is found when it comes first} -body {
    datasheet_cells phase_margin {worst status}
} -result {{61.5 at tt_3v3_27c ix_ua=200 vy=1.2} met}

test datasheet-1.2 {the worst line is found when it comes last} -body {
    datasheet_cells function worst
} -result {{0.1365 at ff_3v6_m40c vy=2.0}}

test datasheet-1.3 {a window takes the least margin to either edge, a tie the first line} -body {
    list [datasheet_cells ib_full_scale_pos worst] [datasheet_cells rx worst]
} -result {{{261 at ss_3v0_125c vy=1.6}} {{1.538 at ss_3v0_125c vy=1.6}}}

test datasheet-1.4 {typical: one line as it is, vy=1.6 of several, else the worst with its place} -body {
    lmap name {iz_offset_sigma rx function phase_margin} {
        datasheet_cells $name typical
    }
} -result {0.3698 0.898 {{0.0175 (vy=1.6)}} {{61.5 (worst, ix_ua=200 vy=1.2)}}}

test datasheet-1.5 {status, stretch and source of each kind of row} -body {
    lmap name {thd model_icarus ib_full_scale_pos} {
        datasheet_cells $name {status stretch worst source}
    }
} -result {{missed 1 {0.30451 at tt_3v3_27c} {extracted core}} {{not measured} 0 {not measured} {model against extracted core}} {met 1 {261 at ss_3v0_125c vy=1.6} {extracted core}}}

test datasheet-1.6 {the script writes both tables, named after the run} -body {
    global datasheet_case
    lassign [datasheet_script $datasheet_case] status output
    set out [file join $datasheet_case out]
    set channel [open [file join $out datasheet_rows.rst] r]
    set rows [split [read $channel] \n]
    close $channel
    set channel [open [file join $out datasheet_model.rst] r]
    set model [read $channel]
    close $channel
    file delete -force $out
    list $status [lindex $rows 0] [expr {[lsearch -exact $rows "   * - model_icarus"] > 0}] \
        [string match "*IQ_CODE1\n     - quiescent current, code 1\n     - uA\n     - 60\n     - 55\n     - 66\n*" $model]
} -result {0 {.. Written by doc/datasheet.tcl from table.md and values.csv of the run "tests". Changes belong in the script.} 1 1}

test datasheet-2.1 {an empty table.md is refused and nothing is written} -body {
    datasheet_refuses [datasheet_variant empty_table table.md \n] {*table.md: empty*}
} -result {1 1 {}}

test datasheet-2.2 {a non-numeric value in values.csv is refused} -body {
    set text [string map {0.0175,uA 0.O175,uA} [case_text values.csv]]
    datasheet_refuses [datasheet_variant garbled_values values.csv $text] {*'0.O175' is not a number*}
} -result {1 1 {}}

test datasheet-2.3 {a values.csv whose worst line disagrees with table.md is refused} -body {
    set text [string map {61.5,deg 62.5,deg} [case_text values.csv]]
    datasheet_refuses [datasheet_variant moved_worst values.csv $text] {*row phase_margin*does not match table.md*}
} -result {1 1 {}}

test datasheet-2.4 {a corner without its model parameters is refused} -body {
    datasheet_refuses [datasheet_variant no_corner model/ss_3v0_125c/coltrac_params.txt ""] \
        {*ss_3v0_125c/coltrac_params.txt: no such file*}
} -result {1 1 {}}

test datasheet-2.5 {a garbled or short parameter file is refused} -body {
    set file model/ff_3v6_m40c/coltrac_params.txt
    list [datasheet_refuses [datasheet_variant bad_number $file [string map {"Q 0.9" "Q 0,9"} [case_text $file]]] \
            {*'0,9' is not a number*}] \
        [datasheet_refuses [datasheet_variant no_q $file [string map {"Q 0.9\n" ""} [case_text $file]]] \
            {*coltrac_params.txt: no Q}]
} -result {{1 1 {}} {1 1 {}}}

# MODEL
source [file join $root tests model.tcl]

# SUMMARY
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
