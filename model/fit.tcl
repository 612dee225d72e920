package require Tcl 8.6
package provide coltrac::fit 1.0
source [file join [file dirname [file dirname [file normalize [info script]]]] measure measure.tcl]

namespace eval fit {
    namespace export legendre transfer x_port two_poles largest_difference model_output
    variable pi [expr {acos(-1.0)}]
    variable full_scale 200e-6
}

# LEAST SQUARES
# Normal equations, solved by Gauss elimination with partial pivoting
proc fit::Solve {matrix vector} {
    set n [llength $vector]
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "least squares: singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Legendre polynomials P0 to Pdegree at u
proc fit::Legendre {u degree} {
    set values [list 1.0 $u]
    for {set n 1} {$n < $degree} {incr n} {
        lappend values [expr {((2 * $n + 1) * $u * [lindex $values $n] - $n * [lindex $values $n-1]) / ($n + 1.0)}]
    }
    lrange $values 0 $degree
}

# Coefficients of P0 to Pdegree in u = x / span that fit y
proc fit::legendre {xs ys span degree} {
    measure::Pair legendre $xs $ys [expr {$degree + 1}]
    measure::Numbers legendre [list $span $degree]
    if {$span <= 0.0} {
        error "legendre: span must be positive"
    }
    set size [expr {$degree + 1}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set basis [Legendre [expr {$x / $span}] $degree]
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $basis $i]
            lset vector $i [expr {[lindex $vector $i] + $bi * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $bi * [lindex $basis $j]}]
            }
        }
    }
    Solve $matrix $vector
}

# TRANSFER
# Iz = IZ_OFFSET - (1 + GAIN_ERROR) Ix + sum of RESIDUAL_Pn Pn(Ix / 200 uA), n = 2 to 5
proc fit::transfer {ix iz} {
    variable full_scale
    lassign [legendre $ix $iz $full_scale 5] c0 c1 c2 c3 c4 c5
    dict create \
        IZ_OFFSET $c0 \
        GAIN_ERROR [expr {-$c1 / $full_scale - 1.0}] \
        RESIDUAL_P2 $c2 \
        RESIDUAL_P3 $c3 \
        RESIDUAL_P4 $c4 \
        RESIDUAL_P5 $c5
}

# X PORT
# Line of Vx - Vy against Ix within the half width of Ix = 0
proc fit::x_port {ix vxy halfwidth} {
    measure::Pair x_port $ix $vxy
    measure::Numbers x_port [list $halfwidth]
    set near {}
    set values {}
    foreach x $ix v $vxy {
        if {abs($x) <= $halfwidth} {
            lappend near $x
            lappend values $v
        }
    }
    if {[llength $near] < 3} {
        error "x_port: [llength $near] points within $halfwidth of Ix = 0, at least 3 needed"
    }
    lassign [legendre $near $values $halfwidth 1] offset slope
    dict create VX_OFFSET $offset R_X [expr {$slope / $halfwidth}]
}

# BANDWIDTH
# The two poles that give the measured -3 dB frequency and the phase there. With
# H = 1 / (1 - x^2 + j x / Q), x = f / F0 at |H|^2 = 1/2 and phase theta:
# 1 - x^2 = sqrt(2) cos(theta) and x / Q = sqrt(2) sin(theta).
proc fit::two_poles {freqs gains} {
    variable pi
    measure::Numbers two_poles $freqs 2
    if {[llength $freqs] != [llength $gains]} {
        error "two_poles: [llength $freqs] frequencies against [llength $gains] gains"
    }
    set rows {}
    foreach f $freqs gain $gains {
        if {[llength $gain] == 1} {
            lappend gain 0.0
        }
        if {[llength $gain] != 2} {
            error "two_poles: '$gain' is not a number or a {re im} pair"
        }
        measure::Numbers two_poles $gain
        lappend rows [list $f {*}$gain]
    }
    set rows [lsort -real -index 0 $rows]
    lassign [lindex $rows 0] f0 re0 im0
    if {$f0 <= 0.0} {
        error "two_poles: frequencies must be positive"
    }
    set reference [expr {hypot($re0, $im0)}]
    if {$reference == 0.0} {
        error "two_poles: no gain at [lindex $rows 0 0] Hz"
    }

    set previous {}
    foreach row $rows {
        lassign $row f re im
        # gain relative to the lowest frequency, as magnitude and phase lag
        set ratio_re [expr {($re * $re0 + $im * $im0) / ($reference ** 2)}]
        set ratio_im [expr {($im * $re0 - $re * $im0) / ($reference ** 2)}]
        set level [expr {20.0 * log10(max(hypot($ratio_re, $ratio_im), 1e-300))}]
        set lag [expr {-atan2($ratio_im, $ratio_re) * 180.0 / $pi}]
        if {$previous ne "" && $level <= -3.0103} {
            lassign $previous fa levela laga
            set share [expr {(-3.0103 - $levela) / ($level - $levela)}]
            set f3 [expr {10.0 ** (log10($fa) + $share * (log10($f) - log10($fa)))}]
            set theta [expr {($laga + $share * ($lag - $laga)) * $pi / 180.0}]
            set square [expr {1.0 - sqrt(2.0) * cos($theta)}]
            if {$theta >= $pi || $square <= 1e-6} {
                error [format "two_poles: phase lag %.1f deg at the -3 dB frequency, two poles need 45 to 180" \
                    [expr {$theta * 180.0 / $pi}]]
            }
            set x [expr {sqrt($square)}]
            return [dict create F0 [expr {$f3 / $x}] Q [expr {$x / (sqrt(2.0) * sin($theta))}] f3db $f3]
        }
        set previous [list $f $level $lag]
    }
    error "two_poles: the gain never falls by 3 dB up to [lindex $rows end 0] Hz"
}

# COMPARISON
# Largest |model - reference| at the reference's abscissae, each found in the model's
# sweep to within a tenth of its step
proc fit::largest_difference {model_x model_y reference_x reference_y} {
    measure::Pair largest_difference $model_x $model_y 2
    measure::Pair largest_difference $reference_x $reference_y
    set sorted [lsort -real -unique $model_x]
    if {[llength $sorted] != [llength $model_x]} {
        error "largest_difference: the model's sweep repeats an abscissa"
    }
    set step [expr {([lindex $sorted end] - [lindex $sorted 0]) / ([llength $sorted] - 1)}]
    set tolerance [expr {0.1 * $step}]
    foreach x $model_x y $model_y {
        set model([expr {round($x / $step)}]) [list $x $y]
    }
    set worst 0.0
    set where {}
    foreach x $reference_x y $reference_y {
        set key [expr {round($x / $step)}]
        if {![info exists model($key)] || abs([lindex $model($key) 0] - $x) > $tolerance} {
            error "largest_difference: the model's sweep has no point at $x"
        }
        set difference [expr {abs([lindex $model($key) 1] - $y)}]
        if {$where eq "" || $difference > $worst} {
            set worst $difference
            set where $x
        }
    }
    dict create worst $worst at $where
}

# MODEL OUTPUT
# The testbench's summary line, its sweep and its record
proc fit::model_output {text} {
    set checks {}
    set sweep_x {}
    set sweep_y {}
    set wave {}
    set failed {}
    foreach line [split $text \n] {
        set line [string trim $line]
        switch -regexp -matchvar match -- $line {
            {^checks (\d+) failures (\d+)$} {
                if {$checks ne ""} {
                    error "model output: two summary lines"
                }
                set checks [lrange $match 1 2]
            }
            {^sweep (\S+) (\S+)$} {
                lappend sweep_x [lindex $match 1]
                lappend sweep_y [lindex $match 2]
            }
            {^wave (\S+) (\S+) (\S+)$} {
                lappend wave [lrange $match 1 3]
            }
            {^FAIL } {
                lappend failed $line
            }
            {^$} - {\$finish} - {^- } {}
            default {
                error "model output: unread line '$line'"
            }
        }
    }
    if {$checks eq ""} {
        error "model output: no summary line"
    }
    measure::Numbers "model output" $sweep_x 0
    measure::Numbers "model output" $sweep_y 0
    measure::Numbers "model output" [concat {*}$wave] 0
    if {[llength $failed] != [lindex $checks 1]} {
        error "model output: [llength $failed] FAIL lines against a summary of [lindex $checks 1]"
    }
    dict create checks [lindex $checks 0] failures [lindex $checks 1] failed $failed \
        sweep_x $sweep_x sweep_y $sweep_y wave $wave
}
