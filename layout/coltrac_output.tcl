set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout gds_layers.tcl]

drc off
snap internal
load coltrac_output -silent

# RESISTOR LENGTHS (um, as in the schematic)
set rsa_length 750.0   ;# RSA and its replica RRA, rppd
set rsb_length 750.0   ;# RSB and its replica RRB, rppd
set rf_length 100.0    ;# RFA and RFB, rhigh
set rdsa_length 21.0   ;# RDSA1, RDSA2, RDRA1 and RDRA2, rhigh
set rdsb_length 26.0   ;# RDSB1, RDSB2, RDRB1 and RDRB2, rhigh

# Each resistor is drawn as an even number of equal bars in series, so both ends come out on top
set load_bars 20
set filter_bars 4
set degeneration_bars 2

# DRAWING HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tie strip: diffusion with a contact row and metal1 over it
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc via1_pad {x y} {
    square metal1 $x $y 0.46
    square metal2 $x $y 0.46
    square via1 $x $y 0.26
}

# Via stack from metal1 to metal5 (or a lower top layer) on a 0.6 um pad
proc stack {x y top} {
    foreach layer {via1 via2 via3 via4} {
        square $layer $x $y 0.6
        if {$layer eq $top} {
            break
        }
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# DEVICES
# Each parameter set is generated once and then placed by its centre.
proc device {type args} {
    global generated
    set key "$type $args"
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type scratch {*}$args
        set generated($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $generated($key)
}

proc place {def name x y} {
    global placed
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    if {$name eq ""} {
        set name [format X%03d [incr placed]]
    }
    identify $name
}

# MOS: gates run vertically, every device in the same orientation, gate contacts on both ends.
# The generator takes w per finger, so a half of M17A (w=128u ng=16) is w 8 nf 8.
proc mos {name type w l nf x y} {
    global mos
    set x [snap $x]
    set y [snap $y]
    place [device sg13_hv_$type w $w l $l nf $nf viagate 0] $name $x $y
    set mos($name) [list $w $l $nf $x $y]
}

proc width_of {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# centre of diffusion k (0 to nf) and of gate k (0 to nf - 1)
proc sdx {name k} {
    lassign $::mos($name) w l nf x y
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc gatex {name k} {
    return [expr {[sdx $name $k] + ([lindex $::mos($name) 1] + 0.38) / 2.0}]
}

# A row of devices from x, each {name type w l nf gap_after}; centres on y
proc row {x y devices} {
    foreach entry $devices {
        lassign $entry name type w l nf gap
        set width [width_of $l $nf]
        mos $name $type $w $l $nf [expr {$x + $width / 2.0}] $y
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# CONNECTION REQUESTS
# Channels hold metal3 tracks; rails are tie strips (metal1) reached by via1.
# A stub is metal2 from a device terminal to the net's track or rail.
set stubs {}
set extents [dict create]
set risers {}

proc want {channel net x} {
    global extents
    set key [list $channel $net]
    if {[dict exists $extents $key]} {
        lassign [dict get $extents $key] low high
        dict set extents $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extents $key [list $x $x]
    }
}

proc stub {channel net x y} {
    global stubs rails
    lappend stubs [list $channel $net $x $y]
    if {![info exists rails($channel,$net)]} {
        want $channel $net $x
    }
}

# terminal: diffusion k of a device to net in the channel above or below
proc terminal {name k net side} {
    lassign $::mos($name) w l nf x y
    if {$side eq "up"} {
        set start [expr {$y + $w / 2.0 - 0.35}]
    } else {
        set start [expr {$y - $w / 2.0 + 0.35}]
    }
    stub $::route($side) $net [sdx $name $k] $start
}

# terminals: the even and odd diffusions of a device
proc terminals {name even even_side odd odd_side} {
    set nf [lindex $::mos($name) 2]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            terminal $name $k $even $even_side
        } else {
            terminal $name $k $odd $odd_side
        }
    }
}

# Gate strap over the top contacts of devices that share a gate, with a via at the right end
proc gate {names net side} {
    set first [lindex $names 0]
    set last [lindex $names end]
    lassign $::mos($first) w l nf x y
    set bottom [expr {$y + $w / 2.0 + 0.14}]
    set left [expr {[gatex $first 0] - $l / 2.0 + 0.02}]
    set tap [expr {[sdx $last [lindex $::mos($last) 2]] + 0.7}]
    rect metal1 $left $bottom $tap [expr {$bottom + 0.26}]
    set right [expr {[gatex $last [expr {[lindex $::mos($last) 2] - 1}]] + $l / 2.0 - 0.02}]
    rect metal1 $left [expr {$y - $w / 2.0 - 0.4}] $right [expr {$y - $w / 2.0 - 0.14}]
    set yc [expr {$bottom + 0.13}]
    via1_pad $tap $yc
    stub $::route($side) $net $tap $yc
}

# riser: metal4 at x joining the net's tracks or the given {y value cut} points
proc riser {net x ends {width 0.4}} {
    global risers
    lappend risers [list $net $x $ends $width]
    foreach end $ends {
        if {[lindex $end 0] eq "track"} {
            want [lindex $end 1] $net $x
        }
    }
}

# FLOORPLAN
set ring 0.8
set margin 10.0
set pitch 0.8                     ;# metal3 track pitch
# channels: H1 under the PMOS tail, H2 over the NMOS tail, H3 over the resistors
set tracks(H3) 15
set tracks(H2) 15
set tracks(H1) 11
set wide_nets {U L}               ;# tail currents: tracks of two pitches

# tail rows: dummy, eight half units, dummy
set p_unit [width_of 4 8]
set n_unit [width_of 4 4]
set dummy [width_of 4 1]
set dummy_gap 1.6
set unit_gap 1.2
set p_first [expr {$margin + $dummy + $dummy_gap + $p_unit / 2.0}]
set n_first [expr {$margin + $dummy + $dummy_gap + $n_unit / 2.0}]
set p_centre [snap [expr {$p_first + 3.5 * ($p_unit + $unit_gap)}]]
set n_centre [snap [expr {$n_first + 3.5 * ($n_unit + $unit_gap)}]]
set p_end [expr {$p_first + 7 * ($p_unit + $unit_gap) + $p_unit / 2.0 + $dummy_gap + $dummy}]
set n_end [expr {$n_first + 7 * ($n_unit + $unit_gap) + $n_unit / 2.0 + $dummy_gap + $dummy}]
set width [snap [expr {$p_end + $margin}]]

# resistor bars hang from one top line
set load_a [expr {$rsa_length / $load_bars}]
set load_b [expr {$rsb_length / $load_bars}]
set filter [expr {$rf_length / $filter_bars}]
set degeneration_a [expr {$rdsa_length / $degeneration_bars}]
set degeneration_b [expr {$rdsb_length / $degeneration_bars}]
set longest [expr {max($load_a, $load_b, $filter, $degeneration_a, $degeneration_b)}]
set res_top [snap [expr {max(3.0 + $longest + 0.86, 37.5)}]]   ;# at least the height of CFA and CFB

set base(H3) [expr {$res_top + 1.2}]
set y_n [snap [expr {$base(H3) + $tracks(H3) * $pitch + 1.0 + 5.4}]]
set vss_rail [expr {$y_n + 8.7}]
set base(H2) [expr {$vss_rail + 0.9}]
set y_m [snap [expr {$base(H2) + $tracks(H2) * $pitch + 1.0 + 8.4}]]
set tie_row [expr {$y_m + 9.4}]
set base(H1) [expr {$tie_row + 0.9}]
set vdd_rail [expr {$base(H1) + $tracks(H1) * $pitch + 0.9}]
set y_p [snap [expr {$vdd_rail + 0.4 + 0.6 + 4.4}]]
set pg_track [expr {$y_p + 6.6}]
set cap_bottom [expr {$y_p + 10.0}]
set height [snap [expr {$cap_bottom + 20.7 + 1.5 + $ring}]]

# CCL at the left end of the top band, CCU at the right end, the VDD feed between them
set ccl_left 12.0
set ccl_pitch 20.6
set ccu_pitch 22.1
set ccu_left [expr {$width - 12.0 - 3 * $ccu_pitch - 20.7}]

set rails(H2,VSS) $vss_rail
set rails(H1,VDD) $vdd_rail

# SUBSTRATE RING
frame hvpsd 0 0 $width $height $ring
frame hvpsc 0.22 0.22 [expr {$width - 0.22}] [expr {$height - 0.22}] 0.36
frame metal1 0 0 $width $height $ring

# TAIL ROWS
# dummy A B C D D C B A dummy, sources at both ends of every half. The metal3
# straps run the same over every unit. The source strap is fed at the centre of
# the row, so that its IR drop is symmetric like the unit order.
proc tail_row {type w nf prefixes y first pitch dummy_x straps} {
    global mos
    set halves {}
    foreach name $prefixes index {0 1 2 3 4 5 6 7} {
        lappend halves ${name}_$index
        mos ${name}_$index $type $w 4 $nf [expr {$first + $index * $pitch}] $y
    }
    lassign $dummy_x left right
    mos [string index $type 0]DL $type $w 4 1 $left $y
    mos [string index $type 0]DR $type $w 4 1 $right $y
    lassign $straps source drain_a drain_b
    set input [lindex $prefixes 3]
    foreach half [concat [string index $type 0]DL $halves [string index $type 0]DR] {
        set count [lindex $mos($half) 2]
        for {set k 0} {$k <= $count} {incr k} {
            if {$k % 2 == 0 || $count == 1} {
                set strap $source
            } elseif {[string match $input* $half]} {
                set strap $drain_b
            } else {
                set strap $drain_a
            }
            set x [sdx $half $k]
            rect via2 [expr {$x - 0.1}] [lindex $strap 0] [expr {$x + 0.1}] [lindex $strap 1]
        }
        if {$count == 1} {
            # dummy: gate, source and drain on the source strap
            set x [lindex $mos($half) 3]
            rect metal1 [expr {$x - 2.34}] [expr {$y + $w / 2.0 - 0.5}] [expr {$x + 2.34}] [expr {$y + $w / 2.0 + 0.4}]
        }
    }
}

# gate strap over the halves, tapped in the gap beside the left dummy and lifted to metal3 at y_out
proc tail_gate {last y w y_out} {
    global margin dummy dummy_gap
    set strap [expr {$y + $w / 2.0 + 0.14}]
    set x [expr {$margin + $dummy + $dummy_gap / 2.0}]
    rect metal1 $x $strap [expr {[gatex $last [expr {[lindex $::mos($last) 2] - 1}]] + 1.98}] [expr {$strap + 0.26}]
    via1_pad $x [expr {$strap + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$strap + 0.13}] [expr {$x + 0.2}] [expr {$y_out + 0.2}]
    square via2 $x $y_out 0.4
    return $x
}

# PMOS tail: U, D18 and VDD straps from the bottom up
set p_u [list [expr {$y_p - 3.6}] [expr {$y_p - 2.4}]]
set p_d18 [list [expr {$y_p - 1.9}] [expr {$y_p - 0.9}]]
set p_vdd [list [expr {$y_p - 0.4}] [expr {$y_p + 1.6}]]
tail_row pmos 8 8 {M17A M17B M17C M18 M18 M17C M17B M17A} $y_p $p_first [expr {$p_unit + $unit_gap}] \
    [list [expr {$margin + $dummy / 2.0}] [expr {$p_end - $dummy / 2.0}]] [list $p_vdd $p_u $p_d18]
set d18_riser [expr {$width - 5.2}]
rect metal3 0 [lindex $p_u 0] [expr {$p_end + 0.5}] [lindex $p_u 1]
rect metal3 0 [lindex $p_d18 0] [expr {$d18_riser + 0.5}] [lindex $p_d18 1]
rect metal3 0 [lindex $p_vdd 0] [expr {$p_end + 0.5}] [lindex $p_vdd 1]
set pg_x [tail_gate M17A_7 $y_p 8 $pg_track]
set pg_riser [expr {$ccu_left + 10.35}]       ;# under the first CCU unit
rect metal3 0 [expr {$pg_track - 0.2}] [expr {$pg_riser + 0.3}] [expr {$pg_track + 0.2}]

# VDDT feed from the top edge into the centre of the source strap. The strap is
# a port of its own, so that a testbench can measure the tail current.
rect metal4 [expr {$p_centre - 1.0}] [lindex $p_vdd 0] [expr {$p_centre + 1.0}] $height
rect via3 [expr {$p_centre - 1.0}] [lindex $p_vdd 0] [expr {$p_centre + 1.0}] [lindex $p_vdd 1]
set vdd_feed [expr {$p_centre + 3.0}]

# n-well with tie strips above and below, joined to the VDD strap at the left end
set p_tie_top [list [expr {$y_p + 5.0}] [expr {$y_p + 5.8}]]
set p_tie_bottom [list [expr {$vdd_rail - 0.4}] [expr {$vdd_rail + 0.4}]]
rect nwell [expr {$margin - 1.8}] [expr {[lindex $p_tie_bottom 0] - 0.62}] [expr {$p_end + 1.8}] [expr {[lindex $p_tie_top 1] + 0.62}]
foreach strip [list $p_tie_top $p_tie_bottom] {
    tie hvnsd hvnsc [expr {$margin - 1.0}] [lindex $strip 0] [expr {$p_end + 1.0}] [lindex $strip 1]
}

# VDD feed from the top edge onto the upper tie strip
rect metal4 [expr {$vdd_feed - 1.0}] [expr {$y_p + 5.1}] [expr {$vdd_feed + 1.0}] $height
stack $vdd_feed [expr {$y_p + 5.4}] via3
set link [expr {$margin - 0.6}]
rect metal2 [expr {$link - 0.2}] $vdd_rail [expr {$link + 0.2}] [expr {$y_p + 5.4}]
foreach y [list $vdd_rail [expr {$y_p + 5.4}]] {
    square via1 $link $y 0.3
}

# NMOS tail: VSS, D16 and L straps from the bottom up
set n_vss [list [expr {$y_n - 2.7}] [expr {$y_n - 0.7}]]
set n_d16 [list [expr {$y_n - 0.3}] [expr {$y_n + 0.5}]]
set n_l [list [expr {$y_n + 0.9}] [expr {$y_n + 2.3}]]
tail_row nmos 6 4 {M15A M15B M15C M16 M16 M15C M15B M15A} $y_n $n_first [expr {$n_unit + $unit_gap}] \
    [list [expr {$margin + $dummy / 2.0}] [expr {$n_end - $dummy / 2.0}]] [list $n_vss $n_l $n_d16]
set d16_riser [expr {$n_end + 1.5}]
rect metal3 [expr {$margin - 0.3}] [lindex $n_vss 0] [expr {$n_end + 0.3}] [lindex $n_vss 1]
rect metal3 0 [lindex $n_d16 0] [expr {$d16_riser + 0.5}] [lindex $n_d16 1]
rect metal3 0 [lindex $n_l 0] [expr {$n_end + 0.5}] [lindex $n_l 1]
set ng_y [expr {$y_n + 4.6}]
set ng_x [tail_gate M15A_7 $y_n 6 $ng_y]
rect metal3 0 [expr {$ng_y - 0.2}] [expr {$ng_x + 0.2}] [expr {$ng_y + 0.2}]

# VSST feed from the bottom edge into the centre of the source strap, a port of its own
rect metal4 [expr {$n_centre - 1.0}] 0 [expr {$n_centre + 1.0}] [lindex $n_vss 1]
rect via3 [expr {$n_centre - 1.0}] [lindex $n_vss 0] [expr {$n_centre + 1.0}] [lindex $n_vss 1]
set vss_feed [expr {$n_centre + 2.5}]

# SERIES PATH: each device beside its replica, every PMOS in a well of its own tied to its source
set route(down) H3
set series_left [expr {$n_end + 3.5}]
proc series_pmos {name nf x} {
    global y_n
    set width [width_of 1 $nf]
    mos $name pmos 10 1 $nf [expr {$x + 0.62 + $width / 2.0}] $y_n
    set left [expr {$x + 0.62}]
    set right [expr {$left + $width}]
    rect nwell $x [expr {$y_n - 5.62}] [expr {$right + 0.62}] [expr {$y_n + 7.32}]
    tie hvnsd hvnsc $left [expr {$y_n + 5.9}] $right [expr {$y_n + 6.7}]
    set source [sdx $name 0]
    rect metal2 [expr {$source - 0.15}] [expr {$y_n + 4.5}] [expr {$source + 0.15}] [expr {$y_n + 6.5}]
    square via1 $source [expr {$y_n + 6.3}] 0.26
    return [expr {$right + 0.62}]
}
set x [row $series_left $y_n {{M19R nmos 10 1 1 1.8} {M19 nmos 10 1 4 1.3}}]
set x [series_pmos M20 8 $x]
set x [series_pmos M20R 2 [expr {$x + 1.8}]]
set x [series_pmos M22R 2 [expr {$x + 1.8}]]
set x [series_pmos M22 8 [expr {$x + 1.8}]]
set series_right [row [expr {$x + 1.4}] $y_n {{M21 nmos 10 1 4 1.6} {M21R nmos 10 1 1 0}}]

terminals M19R VDD down NAR down
terminals M19 NA down D18 down
terminals M20 NA down D16 down
terminals M20R NAR down VCP down
terminals M22R NBR down VSS down
terminals M22 NB down D16 down
terminals M21 NB down D18 down
terminals M21R NBR down VCN down
gate M19R GAR down
gate M19 GAF down
gate M20 VCP down
gate M20R VCP down
gate M22R GBR down
gate M22 GBF down
gate M21 VCN down
gate M21R VCN down

# BAND BETWEEN THE TAILS: FCS pairs, down shifter and QB mirror in one n-well, IQ legs and up shifter
set route(up) H1
set route(down) H2
set x [row 70.0 $y_m {{M11 nmos 10 0.5 4 2.2} {M12 nmos 10 0.5 4 0}}]
set well_left [expr {$x + 2.5}]
set x [row [expr {$well_left + 1.0}] $y_m {
    {M13 pmos 10 0.5 8 2.2} {M14 pmos 10 0.5 8 2.2}
    {MSB1 pmos 16 2 1 2.2} {MSB2 pmos 16 2 1 2.2}
    {MSBT pmos 8 4 4 1.0} {MRBT pmos 8 4 4 2.2}
    {MRB2 pmos 16 2 1 1.0} {MRB1 pmos 16 2 1 2.2}
    {MPB0 pmos 8 4 1 1.0} {MPB1 pmos 8 4 1 0}
}]
set well_right [expr {$x + 3.5}]
row [expr {$well_right + 2.5}] $y_m {
    {MQA0 nmos 5.5 4 1 1.0} {MQA1S nmos 5.5 4 1 1.0} {MQA2S nmos 5.5 4 2 1.0}
    {MQB2S nmos 5.5 4 2 1.0} {MQB1S nmos 5.5 4 1 1.0} {MQB0 nmos 5.5 4 1 2.2}
    {MQA1 nmos 2 0.45 1 1.0} {MQB1 nmos 2 0.45 1 2.2}
    {MQA2 nmos 2 0.45 2 1.0} {MQB2 nmos 2 0.45 2 2.2}
    {MSA1 nmos 8 2 1 2.2} {MSA2 nmos 8 2 1 2.2}
    {MSAT nmos 8 4 2 1.0} {MRAT nmos 8 4 2 2.2}
    {MRA2 nmos 8 2 1 1.0} {MRA1 nmos 8 2 1 0}
}

terminals M11 L down X up
terminals M12 L down Z up
gate M11 G up
gate M12 VR up
terminals M13 U up X up
terminals M14 U up Z up
gate M13 G up
gate M14 VR up
terminals MSB1 VSS down SB1 down
terminals MSB2 GB down SB2 down
terminals MSBT VDD up SB down
terminals MRBT VDD up SBR down
terminals MRB2 SBR2 down GBR down
terminals MRB1 SBR1 down VSS down
gate MSB1 G up
gate MSB2 VR up
gate {MSBT MRBT} VBP up
gate {MRB2 MRB1} VR up
terminals MPB0 QB up VDD up
terminals MPB1 VDD up VCN down
gate {MPB0 MPB1} QB up
terminals MQA0 VCP down VSS down
terminals MQA1S QA1 up VSS down
terminals MQA2S VSS down QA2 up
terminals MQB2S VSS down QB2 up
terminals MQB1S VSS down QB1 up
terminals MQB0 VSS down QB up
gate {MQA0 MQA1S MQA2S MQB2S MQB1S MQB0} VBN up
terminals MQA1 QA1 up VCP down
terminals MQB1 QB1 up QB up
gate {MQA1 MQB1} CTL0 up
terminals MQA2 QA2 up VCP down
terminals MQB2 QB2 up QB up
gate {MQA2 MQB2} CTL1 up
terminals MSA1 VDD up SA1 down
terminals MSA2 GA down SA2 down
terminals MSAT VSS down SA down
terminals MRAT VSS down SAR down
terminals MRA2 SAR2 down GAR down
terminals MRA1 SAR1 down VDD up
gate MSA1 G up
gate MSA2 VR up
gate {MSAT MRAT} VBN up
gate {MRA2 MRA1} VR up

# the PMOS well joins the tail row's well; its own tie strip sits just above the devices
rect nwell $well_left [expr {$y_m - 8.62}] $well_right [expr {[lindex $p_tie_bottom 0] - 0.1}]
tie hvnsd hvnsc [expr {$well_left + 0.8}] [expr {$tie_row - 0.4}] [expr {$well_right - 0.8}] [expr {$tie_row + 0.4}]
set link [expr {$well_right - 1.4}]
rect metal2 [expr {$link - 0.2}] $tie_row [expr {$link + 0.2}] $vdd_rail
square via1 $link $tie_row 0.3
square via1 $link $vdd_rail 0.3

# substrate ties of the band
tie hvpsd hvpsc $ring [expr {$tie_row - 0.4}] [expr {$well_left - 1.5}] [expr {$tie_row + 0.4}]
tie hvpsd hvpsc [expr {$well_right + 1.5}] [expr {$tie_row - 0.4}] [expr {$width - $ring}] [expr {$tie_row + 0.4}]
tie hvpsd hvpsc $ring [expr {$vss_rail - 0.4}] [expr {$width - $ring}] [expr {$vss_rail + 0.4}]

# RESISTORS
# Bars hang from one top line, in banks with a dummy bar at each end. Bars of one
# resistor are joined alternately at the bottom and the top.
set marker_boxes {}

proc bar {type w length x} {
    global res_top marker_boxes
    set y [expr {$res_top - 0.43 - $length / 2.0}]
    place [device $type w $w l $length bar 0 guard 0 vias 0] {} $x $y
    set half [expr {$w / 2.0 + 0.18}]
    set reach [expr {$length / 2.0 + 0.61}]
    set layers {111}
    if {$type eq "rhigh"} {
        lappend layers 7
    }
    foreach layer $layers {
        lappend marker_boxes [list $layer 0 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]]
    }
    return [expr {$y - $length / 2.0 - 0.28}]
}

# bank TYPE W PITCH X {{name bars length first_net last_net} ...}; returns the last bar's x
proc bank {type w pitch x resistors} {
    global res_top ring
    set head [expr {$w / 2.0 - 0.02}]
    set bars [list [list dummy [lindex $resistors 0 2]]]
    foreach resistor $resistors {
        lassign $resistor name count length first last
        for {set index 0} {$index < $count} {incr index} {
            lappend bars [list $name $length $index $count $first $last]
        }
    }
    lappend bars [list dummy [lindex $resistors end 2]]
    foreach entry $bars {
        set length [lindex $entry 1]
        set bottom [bar $type $w $length $x]
        if {[lindex $entry 0] eq "dummy"} {
            # both ends on the substrate ring
            rect metal1 [expr {$x - $head}] [expr {$ring / 2.0}] [expr {$x + $head}] [expr {$res_top - 0.07}]
        } else {
            lassign $entry name length index count first last
            set next [expr {$x + $pitch}]
            if {$index % 2 == 0 && $index < $count - 1} {
                rect metal1 [expr {$x - $head}] [expr {$bottom - 0.28}] [expr {$next + $head}] [expr {$bottom + 0.08}]
            } elseif {$index < $count - 1} {
                rect metal1 [expr {$x - $head}] [expr {$res_top - 0.23}] [expr {$next + $head}] [expr {$res_top + 0.13}]
            }
            if {$index == 0 || $index == $count - 1} {
                via1_pad $x [expr {$res_top + 0.05}]
                stub H3 [expr {$index == 0 ? $first : $last}] $x [expr {$res_top + 0.05}]
            }
        }
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch}]
}

set x [bank rppd 0.5 1.5 4.0 [list \
    [list RSA $load_bars $load_a VDD GA] \
    [list RRA $load_bars $load_a VDD GAR]]]
set x [bank rhigh 1 2.0 [expr {$x + 3.0}] [list \
    [list RFA $filter_bars $filter GA GAF] \
    [list RFB $filter_bars $filter GBF GB]]]
set x [bank rppd 0.5 1.5 [expr {$x + 3.0}] [list \
    [list RSB $load_bars $load_b GB VSS] \
    [list RRB $load_bars $load_b GBR VSS]]]
set x [bank rhigh 1 2.0 [expr {$series_right + 8.0}] [list \
    [list RDSB1 $degeneration_bars $degeneration_b SB1 SB] \
    [list RDSB2 $degeneration_bars $degeneration_b SB2 SB] \
    [list RDRB1 $degeneration_bars $degeneration_b SBR1 SBR] \
    [list RDRB2 $degeneration_bars $degeneration_b SBR2 SBR]]]
set x [bank rhigh 1 2.0 [expr {$x + 3.0}] [list \
    [list RDSA1 $degeneration_bars $degeneration_a SA1 SA] \
    [list RDSA2 $degeneration_bars $degeneration_a SA2 SA] \
    [list RDRA1 $degeneration_bars $degeneration_a SAR1 SAR] \
    [list RDRA2 $degeneration_bars $degeneration_a SAR2 SAR]]]

# MIM CAPACITORS
# Equal units in a row: bottom plates joined on Metal5, top plates on TopMetal1
proc caps {side x y count pitch} {
    set def [device cap_cmim w $side l $side]
    set half [expr {$side / 2.0 + 0.6}]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        set xc [expr {$x + $half + $index * $pitch}]
        place $def {} $xc [expr {$y + $half}]
        lappend centres $xc
    }
    set first [lindex $centres 0]
    set last [lindex $centres end]
    set top [expr {$y + 2 * $half}]
    rect metal5 [expr {$first - $half}] $y [expr {$last + $half}] $top
    rect metal6 [expr {$first - $side / 2.0 + 0.2}] [expr {$y + 0.8}] [expr {$last + $side / 2.0 - 0.2}] [expr {$top - 0.8}]
    return $centres
}

# top plate contact: TopMetal1 tab onto a Metal5 island through TopVia1, via4 below for a riser
proc island {x y} {
    rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    square via5 $x $y 1.0
    square via4 $x $y 0.4
}

# CCL: tabs to the left margin, where NG and D16 rise beside the tail rows
set ccl [caps 18 $ccl_left $cap_bottom 4 $ccl_pitch]
set ng_riser 2.6
set d16_margin 5.4
set ccl_mid [expr {$cap_bottom + 9.6}]
rect metal6 [expr {$ng_riser - 1.0}] [expr {$ccl_mid - 1.0}] [expr {$ccl_left + 3.0}] [expr {$ccl_mid + 1.0}]
island $ng_riser $ccl_mid
rect metal5 [expr {$d16_margin - 0.8}] $cap_bottom $ccl_left [expr {$cap_bottom + 2.0}]
square via4 $d16_margin [expr {$cap_bottom + 1.0}] 0.4

# CCU: bottom plate tab to the right margin, top plate tab down to the PG track
set ccu [caps 19.5 $ccu_left $cap_bottom 4 $ccu_pitch]
rect metal5 [expr {$ccu_left + 3 * $ccu_pitch + 20.7}] $cap_bottom [expr {$d18_riser + 0.8}] [expr {$cap_bottom + 2.0}]
square via4 $d18_riser [expr {$cap_bottom + 1.0}] 0.4
rect metal6 [expr {$pg_riser - 1.0}] [expr {$cap_bottom - 3.0}] [expr {$pg_riser + 1.0}] [expr {$cap_bottom + 3.0}]
island $pg_riser [expr {$cap_bottom - 2.0}]

# CFA and CFB below the series path, nothing active under them; bottom plates on the ring
set cf_bottom 3.0
set cf_top [expr {$cf_bottom + 31.2}]
set cf [concat [caps 30 $series_left $cf_bottom 1 0] [caps 30 [expr {$series_left + 32.6}] $cf_bottom 1 0]]
foreach xc $cf {
    rect metal5 [expr {$xc - 1.0}] 0 [expr {$xc + 1.0}] $cf_bottom
    stack $xc [expr {$ring / 2.0}] via4
    rect metal6 [expr {$xc - 1.0}] [expr {$cf_top - 3.0}] [expr {$xc + 1.0}] [expr {$cf_top + 3.0}]
    island $xc [expr {$cf_top + 2.0}]
}

# RISERS
# Metal4 between channels. None crosses a tail unit: they rise in the margins, in the
# centre gap of a tail row, or beside the series path.
riser NG $ng_riser [list [list y $ng_y via3] [list y $ccl_mid via4]]
riser D16 $d16_margin [list [list y [expr {$y_n + 0.1}] via3] [list y [expr {$cap_bottom + 1.0}] via4]]
riser VDD 7.0 [list {track H3} [list y [expr {$vdd_rail + 1.0}] via3]]
rect metal3 6.8 [expr {$vdd_rail + 0.8}] [expr {$margin - 0.4}] [expr {$vdd_rail + 1.2}]
square via2 [expr {$margin - 0.6}] [expr {$vdd_rail + 1.0}] 0.4
riser D18 $d18_riser [list {track H3} [list y [expr {$y_p - 1.4}] via3] [list y [expr {$cap_bottom + 1.0}] via4]]
riser PG $pg_riser [list [list y $pg_track via3] [list y [expr {$cap_bottom - 2.0}] via4]]
riser D16 $d16_riser [list {track H3} [list y [expr {$y_n + 0.1}] via3]]
riser U $p_centre [list {track H1} [list y [expr {$y_p - 3.0}] via3]] 1.0
riser L $n_centre [list {track H2} [list y [expr {$y_n + 1.6}] via3]] 1.0
riser GAF [lindex $cf 0] [list {track H3} [list y [expr {$cf_top + 2.0}] via4]]
riser GBF [lindex $cf 1] [list {track H3} [list y [expr {$cf_top + 2.0}] via4]]
set x [expr {$series_right + 3.0}]
foreach net {SB1 SB SB2 SBR1 SBR SBR2 GB GBR VCN VCP GA GAR SA1 SA SA2 SAR1 SAR SAR2} {
    riser $net $x {{track H2} {track H3}}
    set x [expr {$x + 1.0}]
}

# ports reached through tracks
foreach net {G VR X Z} {
    want H1 $net 0.0
}
foreach net {VBN CTL0 CTL1 VBP} {
    want H1 $net $width
}
want H3 VSS $vss_feed

# TRACKS
# Each net gets one metal3 track per channel, spanning its stubs and risers; nets
# that do not overlap along x share a track.
foreach channel {H1 H2 H3} {
    set spans {}
    dict for {key span} $extents {
        lassign $key name net
        if {$name eq $channel} {
            lassign $span low high
            lappend spans [list $net [expr {max($low - 0.7, 0.0)}] [expr {min($high + 0.7, $width)}]]
        }
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set size [expr {$net in $wide_nets ? 2 : 1}]
        set index 0
        while {1} {
            set free 1
            for {set slot $index} {$slot < $index + $size} {incr slot} {
                if {$slot < [llength $ends] && [lindex $ends $slot] + 0.6 > $low} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
            incr index
        }
        if {$index + $size > $tracks($channel)} {
            error "channel $channel needs more than $tracks($channel) tracks"
        }
        for {set slot $index} {$slot < $index + $size} {incr slot} {
            while {[llength $ends] <= $slot} {
                lappend ends -1e9
            }
            lset ends $slot $high
        }
        set y [expr {$base($channel) + 0.4 + ($index + ($size - 1) / 2.0) * $pitch}]
        set half [expr {0.2 + ($size - 1) * $pitch / 2.0}]
        set track($channel,$net) $y
        set track_half($channel,$net) $half
        rect metal3 $low [expr {$y - $half}] $high [expr {$y + $half}]
    }
    puts "channel $channel uses [llength $ends] of $tracks($channel) tracks"
}

# STUBS
foreach entry $stubs {
    lassign $entry channel net x y
    if {[info exists rails($channel,$net)]} {
        set target $rails($channel,$net)
        set half 0.2
        set cut via1
    } else {
        set target $track($channel,$net)
        set half $track_half($channel,$net)
        set cut via2
    }
    set over [expr {$target > $y ? $half : -$half}]
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$target + $over}]
    rect $cut [expr {$x - 0.15}] [expr {$target - $half}] [expr {$x + 0.15}] [expr {$target + $half}]
}

foreach entry $risers {
    lassign $entry net x ends size
    set half [expr {$size / 2.0}]
    set ys {}
    foreach end $ends {
        if {[lindex $end 0] eq "track"} {
            set channel [lindex $end 1]
            set y $track($channel,$net)
            rect via3 [expr {$x - $half}] [expr {$y - $track_half($channel,$net)}] [expr {$x + $half}] [expr {$y + $track_half($channel,$net)}]
        } else {
            lassign $end - y cut
            if {$cut eq "via3"} {
                square via3 $x $y [expr {max($size, 0.4)}]
            }
        }
        lappend ys $y
    }
    rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# VSS feed from the ring at the bottom edge up to the VSS track of H3
rect metal4 [expr {$vss_feed - 1.0}] 0 [expr {$vss_feed + 1.0}] [expr {$track(H3,VSS) + 0.5}]
stack $vss_feed [expr {$ring / 2.0}] via3
square via3 $vss_feed $track(H3,VSS) 0.4

# overlapping risers would short
foreach a $risers {
    foreach b $risers {
        lassign $a net_a x_a
        lassign $b net_b x_b
        if {$net_a ne $net_b && abs($x_a - $x_b) < 1.0} {
            error "risers $net_a and $net_b at $x_a and $x_b"
        }
    }
}

# PORTS
set edge [expr {$width - $ring}]
port_label VDDT metal4 [expr {$p_centre - 1.0}] [expr {$height - $ring}] [expr {$p_centre + 1.0}] $height
port_label VSST metal4 [expr {$n_centre - 1.0}] 0 [expr {$n_centre + 1.0}] $ring
port_label VDD metal4 [expr {$vdd_feed - 1.0}] [expr {$height - $ring}] [expr {$vdd_feed + 1.0}] $height
port_label VSS metal4 [expr {$vss_feed - 1.0}] 0 [expr {$vss_feed + 1.0}] $ring
port_label U metal3 0 [lindex $p_u 0] $ring [lindex $p_u 1]
port_label D18 metal3 0 [lindex $p_d18 0] $ring [lindex $p_d18 1]
port_label PG metal3 0 [expr {$pg_track - 0.2}] $ring [expr {$pg_track + 0.2}]
port_label L metal3 0 [lindex $n_l 0] $ring [lindex $n_l 1]
port_label D16 metal3 0 [lindex $n_d16 0] $ring [lindex $n_d16 1]
port_label NG metal3 0 [expr {$ng_y - 0.2}] $ring [expr {$ng_y + 0.2}]
foreach net {G VR X Z} {
    port_label $net metal3 0 [expr {$track(H1,$net) - 0.2}] $ring [expr {$track(H1,$net) + 0.2}]
}
foreach net {VBN CTL0 CTL1 VBP} {
    port_label $net metal3 $edge [expr {$track(H1,$net) - 0.2}] $width [expr {$track(H1,$net) + 0.2}]
}

select top cell
gds write coltrac_output.gds

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD: both are
# added over each bar, matching the pSD that Magic draws there.
gds::add_boxes coltrac_output.gds coltrac_output $marker_boxes
quit -noprompt
