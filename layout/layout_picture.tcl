package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here gds_layers.tcl]

lassign $argv input output width
if {$output eq "" || ![string is integer -strict $width]} {
    puts stderr "usage: tclsh layout/layout_picture.tcl FLAT.gds PICTURE.ppm WIDTH"
    exit 2
}
set shapes [gds::boundaries $input]
if {[llength $shapes] == 0} {
    error "$input holds no shapes"
}

# LAYERS IN DRAWING ORDER: gds layer, colour, opacity
set layers {
    31 {250 230 120} 0.35
    1 {40 170 60} 0.6
    5 {220 40 40} 0.7
    8 {40 80 230} 0.45
    10 {200 60 200} 0.4
    30 {40 190 200} 0.4
    50 {240 140 30} 0.35
    67 {150 100 60} 0.3
    36 {120 120 120} 0.3
    126 {120 140 40} 0.25
}

# EXTENT AND SCALE
set xs {}
set ys {}
foreach shape $shapes {
    foreach {x y} [lindex $shape 2] {
        lappend xs $x
        lappend ys $y
    }
}
set x0 [tcl::mathfunc::min {*}$xs]
set y0 [tcl::mathfunc::min {*}$ys]
set scale [expr {($width - 1) / ([tcl::mathfunc::max {*}$xs] - $x0)}]
set height [expr {int(ceil(([tcl::mathfunc::max {*}$ys] - $y0) * $scale)) + 1}]
set white [lrepeat [expr {3 * $width}] 255.0]
set image [lrepeat $height $white]

# Each pixel row crossing a shape is filled between its edge crossings (even-odd).
proc paint {points colour opacity} {
    global image x0 y0 scale width height
    set edges {}
    set low Inf
    set high -Inf
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        lappend edges [list [expr {($xa - $x0) * $scale}] [expr {($ya - $y0) * $scale}] \
            [expr {($xb - $x0) * $scale}] [expr {($yb - $y0) * $scale}]]
        set low [expr {min($low, ($ya - $y0) * $scale)}]
        set high [expr {max($high, ($ya - $y0) * $scale)}]
    }
    for {set row [expr {max(0, int(floor($low)))}]} {$row <= min($height - 1, int(ceil($high)))} {incr row} {
        set centre [expr {$row + 0.5}]
        set crossings {}
        foreach edge $edges {
            lassign $edge xa ya xb yb
            if {($ya <= $centre) != ($yb <= $centre)} {
                lappend crossings [expr {$xa + ($centre - $ya) * ($xb - $xa) / ($yb - $ya)}]
            }
        }
        set line [lindex $image [expr {$height - 1 - $row}]]
        foreach {left right} [lsort -real $crossings] {
            for {set column [expr {max(0, int(round($left)))}]} {$column < min($width, int(round($right)))} {incr column} {
                foreach channel {0 1 2} {
                    set index [expr {3 * $column + $channel}]
                    lset line $index [expr {(1.0 - $opacity) * [lindex $line $index] + $opacity * [lindex $colour $channel]}]
                }
            }
        }
        lset image [expr {$height - 1 - $row}] $line
    }
}

foreach {layer colour opacity} $layers {
    foreach shape $shapes {
        if {[lindex $shape 0] == $layer && [lindex $shape 1] == 0} {
            paint [lindex $shape 2] $colour $opacity
        }
    }
}

# BINARY PPM
set channel [open $output wb]
puts -nonewline $channel "P6\n$width $height\n255\n"
foreach line $image {
    puts -nonewline $channel [binary format cu* [lmap value $line {expr {int(round($value))}}]]
}
close $channel
