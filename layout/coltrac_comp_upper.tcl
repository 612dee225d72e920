set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout gds_layers.tcl]

set cell coltrac_comp_upper
drc off
load $cell -silent

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack from metal $bottom up to metal $top, 0.5 um pads
proc stack {x y bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc vwire {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc bus {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one cell definition per device size, then instances placed by origin
proc make_device {gen args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc put {def name x y {orient 0}} {
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# FLOORPLAN
set width 112.7
set height 56.2
set ring 0.6

set pair_x 4.5                          ;# first pair finger
set pair_pitch 5.2                      ;# thick oxide overlaps and merges (TGO.e)
set pair_y 39.8
set tail_x 42.27
set tail_y 36.05
set load_x 7.0
set load_pitch 4.2                      ;# pSD and thick oxide gaps above 0.31 and 0.86 um
set load_y 48.7
set rf_x 27.6
set rf_y 21.54
set cf_x 84.3
set cf_y 28.1

# channel between the rows, bottom to top
set vss_y 41.55
set s_y 42.25
set out_y 42.95
set d27_y 43.65

# gate tracks below the rows, ties, and the rails of the load row
set track1_y 29.95                      ;# D18 and VBN
set track2_y 29.25                      ;# UF
set gate_bus_y 53.45                    ;# load gates, D27
set vdd_y 54.3                          ;# n-well tie

# DEVICES
set pair_def [make_device sg13_hv_nmos w 2.5 l 4 nf 1 topc 0 botc 1 viagate 0 guard 0]
set tail_def [make_device sg13_hv_nmos w 10 l 4 nf 4 topc 0 botc 1 viagate 0 guard 0]
set load_def [make_device sg13_hv_pmos w 7.4 l 2 nf 1 topc 1 botc 0 viagate 0 guard 0]
set rf_length 33.33
set rf_def [make_device rhigh w 1 l $rf_length nx 8 bar 0 guard 0]
set cf_def [make_device cap_cmim w 25 l 25 nx 2 ny 2]

# fingers in order: dummy A B B A dummy, every one with its drain on the left
set pair_names {MD27_0 M27_0 M28_0 M28_1 M27_1 MD27_1}
set load_names {MD29_0 M29_0 M30_0 M30_1 M29_1 MD29_1}
for {set k 0} {$k < 6} {incr k} {
    put $pair_def [lindex $pair_names $k] [expr {$pair_x + $k * $pair_pitch}] $pair_y
    put $load_def [lindex $load_names $k] [expr {$load_x + $k * $load_pitch}] $load_y
}
put $tail_def M32 $tail_x $tail_y
put $rf_def RF $rf_x $rf_y 90
put $cf_def CF $cf_x $cf_y 90

# SUBSTRATE TIES
tie 0 0 $width $ring
tie 0 [expr {$height - $ring}] $width $height
tie 0 0 $ring $height
tie [expr {$width - $ring}] 0 $width $height
tie 0 28.0 53.0 28.6
tie 0 14.48 53.0 15.08

# INPUT PAIR
# The generated fingers have their contact columns 2.19 um either side of
# the gate (1.19 um on the load) and their gate contact outside the channel.
set pair_gate_y [expr {$pair_y - 1.7}]
set pair_top [expr {$pair_y + 1.2}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$pair_x + $k * $pair_pitch}]
    set drain [expr {$x - 2.19}]
    set source [expr {$x + 2.19}]
    rect m1 [expr {$x - 0.25}] [expr {$pair_y - 1.9}] [expr {$x + 0.25}] [expr {$pair_y - 1.295}]
    via1 $x $pair_gate_y
    switch $k {
        0 - 5 {
            set drain_y $vss_y
            set source_y $vss_y
            set gate_y 28.3
        }
        1 - 4 {
            set drain_y $d27_y
            set source_y $s_y
            set gate_y $track1_y
        }
        default {
            set drain_y $out_y
            set source_y $s_y
            set gate_y $track2_y
        }
    }
    vwire $drain $pair_top [expr {$drain_y + 0.15}]
    via1 $drain $drain_y
    vwire $source $pair_top [expr {$source_y + 0.15}]
    via1 $source $source_y
    vwire $x [expr {$gate_y - 0.15}] $pair_gate_y
    via1 $x $gate_y
}

# TAIL
set tail_gate_y [expr {$tail_y - 5.45}]
foreach column {-8.76 -4.38 0 4.38 8.76} net {vss s vss s vss} {
    set x [expr {$tail_x + $column}]
    set y [set ${net}_y]
    vwire $x $pair_top [expr {$y + 0.15}]
    via1 $x $y
}
foreach column {-6.57 -2.19 2.19 6.57} {
    set x [expr {$tail_x + $column}]
    rect m1 [expr {$x - 0.25}] [expr {$tail_y - 5.65}] [expr {$x + 0.25}] [expr {$tail_y - 5.045}]
    via1 $x $tail_gate_y
    vwire $x [expr {$track1_y - 0.15}] $tail_gate_y
    via1 $x $track1_y
}

# MIRROR LOAD
set load_gate_y [expr {$load_y + 4.15}]
set load_bottom [expr {$load_y - 3.7}]
set load_top [expr {$load_y + 3.5}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$load_x + $k * $load_pitch}]
    set drain [expr {$x - 1.19}]
    set source [expr {$x + 1.19}]
    rect m1 [expr {$x - 0.25}] [expr {$load_y + 3.745}] [expr {$x + 0.25}] [expr {$load_y + 4.35}]
    via1 $x $load_gate_y
    vwire $source $load_top [expr {$vdd_y + 0.15}]
    via1 $source $vdd_y
    switch $k {
        0 - 5 {
            vwire $drain $load_top [expr {$vdd_y + 0.15}]
            via1 $drain $vdd_y
            vwire $x $load_gate_y [expr {$vdd_y + 0.15}]
            via1 $x $vdd_y
        }
        1 - 4 {
            vwire $drain [expr {$d27_y - 0.15}] $load_bottom
            via1 $drain $d27_y
        }
        default {
            vwire $drain [expr {$out_y - 0.15}] $load_bottom
            via1 $drain $out_y
        }
    }
    if {$k >= 1 && $k <= 4} {
        vwire $x $load_gate_y [expr {$gate_bus_y + 0.15}]
        via1 $x $gate_bus_y
    }
}

# one n-well over the load row, tied to VDD along its top
rect nwell 4.8 44.2 30.2 55.0
rect nsd 5.5 54.0 29.5 54.6
rect nsc 5.6 54.1 29.4 54.5
bus $vdd_y 2.5 56.25

# diode connection beside the load row
bus $gate_bus_y 11.0 31.15
vwire 31.0 [expr {$d27_y - 0.15}] [expr {$gate_bus_y + 0.15}]
via1 31.0 $d27_y
via1 31.0 $gate_bus_y

# CHANNEL
bus $vss_y 0 51.3
bus $s_y 11.74 46.8
bus $out_y 0.8 18.56
bus $d27_y 7.36 31.15

# GATE TRACKS
bus $track1_y 0.8 25.45
bus $track1_y 35.4 53.85
bus $track2_y 1.35 54.65

# U FILTER RESISTOR
# bars 1 to 6 in series from U to UF, dummy bars 0 and 7 on VSS
set left_head [expr {$rf_x - $rf_length / 2 - 0.24}]
set right_head [expr {$rf_x + $rf_length / 2 + 0.24}]
proc bar_y {j} { expr {$::rf_y - 5.18 + 1.48 * $j} }
proc strap {x j1 j2} {
    rect m1 [expr {$x - 0.145}] [bar_y $j1] [expr {$x + 0.145}] [bar_y $j2]
}
strap $right_head 1 2
strap $left_head 2 3
strap $right_head 3 4
strap $left_head 4 5
strap $right_head 5 6
foreach x [list $left_head $right_head] {
    rect m1 [expr {$x - 0.145}] 14.9 [expr {$x + 0.145}] [bar_y 0]
    rect m1 [expr {$x - 0.145}] [bar_y 7] [expr {$x + 0.145}] 28.3
}
rect m2 0 [expr {[bar_y 1] - 0.15}] $left_head [expr {[bar_y 1] + 0.15}]
rect m2 1.4 [expr {[bar_y 6] - 0.15}] $left_head [expr {[bar_y 6] + 0.15}]
vwire 1.5 [expr {[bar_y 6] - 0.15}] [expr {$track2_y + 0.15}]
via1 1.5 $track2_y

# U FILTER CAPACITOR
# The generator joins the units in pairs only, so the two pairs are bridged
# here with the generator's own bridge shapes.
foreach offset {-13.4 13.4} {
    set x [expr {$cf_x + $offset}]
    rect m5 [expr {$x - 0.5}] [expr {$cf_y - 0.3}] [expr {$x + 0.5}] [expr {$cf_y + 0.3}]
    rect m6 [expr {$x - 0.82}] [expr {$cf_y - 1.1}] [expr {$x + 0.82}] [expr {$cf_y + 1.1}]
}
set cf_left [expr {$cf_x - 26.8}]

# top plate (UF) from the upper left tab down to the UF track
set tab_y [expr {$cf_y + 13.4}]
set drop_x [expr {$cf_left - 3.0}]
rect m6 [expr {$cf_left - 2.6}] [expr {$tab_y - 0.82}] [expr {$cf_left + 0.3}] [expr {$tab_y + 0.82}]
rect m5 [expr {$cf_left - 3.25}] [expr {$tab_y - 0.31}] [expr {$cf_left - 1.66}] [expr {$tab_y + 0.31}]
rect via5 [expr {$cf_left - 2.28}] [expr {$tab_y - 0.31}] [expr {$cf_left - 1.66}] [expr {$tab_y + 0.31}]
stack $drop_x $tab_y 2 5
vwire $drop_x [expr {$track2_y - 0.15}] $tab_y
via1 $drop_x $track2_y

# bottom plate (VDD) from the n-well tie
stack 56.0 $vdd_y 1 5
rect m5 55.75 [expr {$vdd_y - 0.25}] [expr {$cf_x - 26.0}] [expr {$vdd_y + 0.25}]

# PORTS
via1 0.95 $track1_y
via1 0.95 $out_y
via1 3.0 $vdd_y
via1 53.7 $track1_y
rect m2 0 [expr {$track1_y - 0.15}] 1.1 [expr {$track1_y + 0.15}]
rect m2 0 [expr {$out_y - 0.15}] 1.1 [expr {$out_y + 0.15}]
vwire 3.0 $vdd_y $height
vwire 53.7 0 $track1_y

pin VSS m1 0 10 $ring 10.6
pin U m2 0 [expr {[bar_y 1] - 0.15}] $ring [expr {[bar_y 1] + 0.15}]
pin D18 m2 0 [expr {$track1_y - 0.15}] $ring [expr {$track1_y + 0.15}]
pin OUT m2 0 [expr {$out_y - 0.15}] $ring [expr {$out_y + 0.15}]
pin VBN m2 53.6 0 53.8 $ring
pin VDD m2 2.9 [expr {$height - $ring}] 3.1 $height

# GDS
select top cell
gds write $cell.gds

# Magic leaves nSD and EXTBlock off the rhigh bars, so both go in over the
# bars' pSD box (poly grown by 0.18 um), which Rhi.b needs exactly.
select cell RF
lassign [box values] x1 y1 x2 y2
set implant [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
gds::add_boxes $cell.gds $cell [list [list 7 0 {*}$implant] [list 111 0 {*}$implant]]

quit -noprompt
