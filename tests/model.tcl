# Tests of the model's fit, its output reader and its testbench, sourced by run.tcl
source [file join $root model fit.tcl]
source [file join $root model model_sim.tcl]

proc legendre_at {u} {
    list [expr {1.5 * $u ** 2 - 0.5}] [expr {2.5 * $u ** 3 - 1.5 * $u}] \
        [expr {4.375 * $u ** 4 - 3.75 * $u ** 2 + 0.375}] [expr {7.875 * $u ** 5 - 8.75 * $u ** 3 + 1.875 * $u}]
}

proc dict_off {figures expected tolerance} {
    set problems {}
    dict for {key value} $expected {
        lappend problems {*}[absolute_off $key [dict get $figures $key] $value $tolerance]
    }
    return $problems
}

# TRANSFER FIT
# 41 points from -200 to +200 uA, as the model bench takes them
set fit_ix [lmap k [lsearch -all [lrepeat 41 x] x] {expr {($k - 20) * 10e-6}}]
set known_transfer [dict create IZ_OFFSET 0.3e-6 GAIN_ERROR 0.004 \
    RESIDUAL_P2 0.05e-6 RESIDUAL_P3 0.02e-6 RESIDUAL_P4 -0.01e-6 RESIDUAL_P5 0.005e-6]
set fit_iz [lmap x $fit_ix {
    lassign [legendre_at [expr {$x / 200e-6}]] p2 p3 p4 p5
    expr {0.3e-6 - 1.004 * $x + 0.05e-6 * $p2 + 0.02e-6 * $p3 - 0.01e-6 * $p4 + 0.005e-6 * $p5}
}]

test fit-1.1 {transfer fit returns a known offset, gain error and residual} -body {
    set figures [fit::transfer $fit_ix $fit_iz]
    concat [dict_off [dict remove $figures GAIN_ERROR] [dict remove $known_transfer GAIN_ERROR] 1e-15] \
        [absolute_off GAIN_ERROR [dict get $figures GAIN_ERROR] 0.004 1e-12]
} -result {}

# Iz = -Ix + 20 A^-1 Ix^2: u^2 = (1 + 2 P2) / 3, so the bow splits into offset and P2.
test fit-1.2 {a pure bow moves only the offset and P2} -body {
    set bow [lmap x $fit_ix {expr {-$x + 20.0 * $x ** 2}}]
    dict_off [fit::transfer $fit_ix $bow] [dict create IZ_OFFSET [expr {20.0 * 4e-8 / 3.0}] GAIN_ERROR 0.0 \
        RESIDUAL_P2 [expr {20.0 * 4e-8 * 2.0 / 3.0}] RESIDUAL_P3 0.0 RESIDUAL_P4 0.0 RESIDUAL_P5 0.0] 1e-15
} -result {}

test fit-1.3 {the transfer fit does not depend on the order of the points} -body {
    set forward [fit::transfer $fit_ix $fit_iz]
    set backward [fit::transfer [lreverse $fit_ix] [lreverse $fit_iz]]
    dict_off $backward $forward 1e-15
} -result {}

test fit-1.4 {the transfer fit refuses empty, short, mismatched and garbled input} -body {
    list [catch {fit::transfer {} {}}] [catch {fit::transfer {1e-6 2e-6 3e-6} {1 2 3}}] \
        [catch {fit::transfer $fit_ix [lrange $fit_iz 1 end]}] \
        [catch {fit::transfer $fit_ix [lreplace $fit_iz 3 3 1.2e-6x]}]
} -result {1 1 1 1}

# X PORT
# Vx - Vy = 0.4 mV + 1.5 Ohm Ix + 2000 V/A^2 Ix^2 on a 1 uA grid; the line over
# +-10 uA keeps the slope and takes the bow's mean, 2000 * 110e-12 / 3 V.
test fit-2.1 {X port fit returns offset and r_x} -body {
    set xs [lmap k [lsearch -all [lrepeat 201 x] x] {expr {($k - 100) * 1e-6}}]
    set vs [lmap x $xs {expr {0.4e-3 + 1.5 * $x + 2000.0 * $x ** 2}}]
    set figures [fit::x_port [lreverse $xs] [lreverse $vs] 10.5e-6]
    concat [absolute_off R_X [dict get $figures R_X] 1.5 1e-9] \
        [absolute_off VX_OFFSET [dict get $figures VX_OFFSET] [expr {0.4e-3 + 2000.0 * 110e-12 / 3.0}] 1e-15]
} -result {}

test fit-2.2 {X port fit needs three points near zero} -body {
    fit::x_port {-20e-6 0.0 20e-6} {0 0 0} 10e-6
} -returnCodes error -match glob -result {*1 points within*}

# BANDWIDTH
# H = -1 / (1 - x^2 + j x / Q) on the ac bench's grid, 40 points a decade from 1 kHz to 1 GHz
proc two_pole_gains {f0 q {reverse 0}} {
    set freqs {}
    set gains {}
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {1e3 * 10.0 ** ($k / 40.0)}]
        set x [expr {$f / $f0}]
        set re [expr {1.0 - $x * $x}]
        set im [expr {$x / $q}]
        set norm [expr {$re * $re + $im * $im}]
        lappend freqs $f
        lappend gains [list [expr {-$re / $norm}] [expr {$im / $norm}]]
    }
    if {$reverse} {
        return [list [lreverse $freqs] [lreverse $gains]]
    }
    list $freqs $gains
}

test fit-3.1 {two poles from an underdamped response} -body {
    set poles [fit::two_poles {*}[two_pole_gains 20e6 0.65]]
    concat [relative_off F0 [dict get $poles F0] 20e6 0.005] [relative_off Q [dict get $poles Q] 0.65 0.005]
} -result {}

test fit-3.2 {two poles from an overdamped response, frequencies descending} -body {
    set poles [fit::two_poles {*}[two_pole_gains 30e6 0.45 1]]
    concat [relative_off F0 [dict get $poles F0] 30e6 0.005] [relative_off Q [dict get $poles Q] 0.45 0.005]
} -result {}

# A single pole lags 45 deg at its -3 dB frequency, which two poles cannot give.
test fit-3.3 {a one-pole response is refused} -body {
    set freqs {}
    set gains {}
    for {set k 0} {$k <= 240} {incr k} {
        set x [expr {10.0 ** ($k / 40.0) * 1e3 / 10e6}]
        lappend freqs [expr {$x * 10e6}]
        lappend gains [list [expr {1.0 / (1.0 + $x * $x)}] [expr {-$x / (1.0 + $x * $x)}]]
    }
    fit::two_poles $freqs $gains
} -returnCodes error -match glob -result {*two poles need 45 to 180*}

test fit-3.4 {a response that never falls by 3 dB, an empty and a garbled one are refused} -body {
    lassign [two_pole_gains 20e6 0.65] freqs gains
    list [catch {fit::two_poles [lrange $freqs 0 100] [lrange $gains 0 100]}] [catch {fit::two_poles {} {}}] \
        [catch {fit::two_poles $freqs [lreplace $gains 5 5 {0.5 x}]}]
} -result {1 1 1}

# COMPARISON
test fit-4.1 {largest difference is found at either end, in either order} -body {
    set model_x {-2.0 -1.5 -1.0 -0.5 0.0 0.5 1.0 1.5 2.0}
    set model_y {2.0 1.5 1.0 0.5 0.0 -0.5 -1.0 -1.5 -2.0}
    set first [fit::largest_difference $model_x $model_y {-2.0 0.0 2.0} {2.3 0.1 -2.2}]
    set last [fit::largest_difference [lreverse $model_x] [lreverse $model_y] {2.0 0.0 -2.0} {-2.2 0.1 2.3}]
    lmap result [list $first $last] {list [format %.6g [dict get $result worst]] [dict get $result at]}
} -result {{0.3 -2.0} {0.3 -2.0}}

test fit-4.2 {a reference point missing from the model's sweep is an error} -body {
    fit::largest_difference {0.0 1.0 2.0} {0 0 0} {0.5} {0}
} -returnCodes error -match glob -result {*no point at 0.5}

# MODEL OUTPUT
set good_output "checks 3 failures 1\nFAIL step at 10 steps: 1 against 2\nsweep -2.0e-04 1.9e-04\nsweep 0.0e+00 1.0e-09\nfile.sv:1: \$finish called"

test fit-5.1 {the testbench's output is read} -body {
    set result [fit::model_output $good_output]
    list [dict get $result checks] [dict get $result failures] [dict get $result sweep_x] [llength [dict get $result failed]]
} -result {3 1 {-2.0e-04 0.0e+00} 1}

test fit-5.2 {output without a summary, with a stray line or with an unlisted failure is refused} -body {
    list [catch {fit::model_output "sweep 0 0"}] [catch {fit::model_output "$good_output\nwarning: something"}] \
        [catch {fit::model_output [string map {"failures 1" "failures 2"} $good_output]}] \
        [catch {fit::model_output [string map {1.0e-09 1.0e-0x9} $good_output]}]
} -result {1 1 1 1}

# PARAMETER FILES
test fit-6.1 {a parameter file is written and read back} -body {
    global scratch
    set values [dict create]
    set k 0
    foreach name $model_sim::names {
        dict set values $name [expr {1.25e-7 * [incr k]}]
    }
    set path [file join $scratch parameters.txt]
    model_sim::write_parameters $path $values
    set back [model_sim::read_parameters $path]
    list [dict keys $back] [lsort -unique [lmap name [dict keys $values] {expr {[dict get $back $name] == [dict get $values $name]}}]]
} -result [list [list {*}$model_sim::names] 1]

test fit-6.2 {a parameter file with a missing or garbled line is refused} -body {
    global scratch
    set short [file join $scratch short.txt]
    set channel [open $short w]
    puts $channel "R_X 1.5"
    close $channel
    set garbled [file join $scratch garbled.txt]
    file copy -force [file join $scratch parameters.txt] $garbled
    set channel [open $garbled a]
    puts $channel "Q O.5"
    close $channel
    list [catch {model_sim::read_parameters $short}] [catch {model_sim::read_parameters $garbled}] \
        [catch {model_sim::read_parameters [file join $scratch none.txt]}]
} -result {1 1 1}

# TESTBENCH AGAINST PLANTED MODEL BUGS
# Each patch goes onto a copy of the model, whose testbench must then report failures.
proc testbench_failures {patch} {
    global root scratch cases
    set copy [file join $scratch mutant [file rootname $patch]]
    file mkdir [file join $copy model]
    foreach name {coltrac.sv coltrac_tb.sv} {
        file copy -force [file join $root model $name] [file join $copy model $name]
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i [file join $cases $patch]
    }
    set saved $model_sim::root
    set model_sim::root $copy
    try {
        set command [model_sim::compile icarus {} [file join $copy icarus]]
    } finally {
        set model_sim::root $saved
    }
    dict get [fit::model_output [model_sim::run $command $copy]] failures
}

test model-1.1 {the model passes its testbench} -body {
    testbench_failures ""
} -result 0

test model-1.2 {the testbench catches each planted model bug} -body {
    lmap patch {model_residual_sign.patch model_damping.patch model_code_swap.patch model_x_offset_sign.patch} {
        expr {[testbench_failures $patch] > 0}
    }
} -result {1 1 1 1}
