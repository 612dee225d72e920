set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout gds_layers.tcl]

drc off
snap internal
load coltrac_comp_lower -silent

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Each device is generated once and then placed by its origin.
proc device {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
}

# M2 stub from a device terminal to a bus, with the via onto the bus
proc stub {x y1 bus} {
    lassign $bus y2 y3
    rect metal2 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y3)}]
    rect via2 [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $y3
}

proc bus {y x1 x2} {
    rect metal3 $x1 $y $x2 [expr {$y + 0.42}]
    return [list $y [expr {$y + 0.42}]]
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tie ring: the contacts sit inset so that the diffusion encloses them
proc tie_ring {diffusion contact x1 y1 x2 y2 width} {
    frame $diffusion $x1 $y1 $x2 $y2 $width
    set inset [expr {($width - 0.36) / 2.0}]
    frame $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] 0.36
    frame metal1 $x1 $y1 $x2 $y2 $width
}

# DEVICES
set pair_finger [device sg13_hv_pmos w 5 l 4 nf 1 botc 0]
set tail [device sg13_hv_pmos w 10 l 4 nf 8 botc 0]
set load_finger [device sg13_hv_nmos w 2.75 l 2 nf 1 topc 0]
set bar_length 33.33
set bar [device rhigh w 1 l $bar_length bar 0 guard 0 vias 0]
set unit [device cap_cmim w 25 l 25]

# FLOORPLAN
set ring 0.8
set cap_x 46.4
set cap_y 1.6
set width [expr {$cap_x + 52.8 + $ring}]
set height [expr {$cap_y + 52.8 + $ring}]
set well {1.8 9.6 43.54 34.7}
set tie {2.3 10.1 43.04 34.2}     ;# n-well tie ring, outer edges
set center 22.67                  ;# transistor column
set pair_pitch 5.6
set load_pitch 3.2
set load_y 4.0
set pair_y 14.5
set tail_y 26.6
set s_link 3.9
set d23_link 12.5
set trunk 44.6                    ;# LF from the resistor to the pair and the capacitor
set bar_x 48.4
set bar_pitch 2.0

# SUBSTRATE RING
tie_ring psd psc 0 0 $width $height $ring

# N-WELL AND ITS TIE RING
rect nwell {*}$well
tie_ring nsd nsc {*}$tie $ring
lassign $tie tie_left - tie_right -

# MIRROR LOAD: dummy M25 M26 M26 M25 dummy, sources on the left
set loads {dummy M25 M26 M26 M25 dummy}
set load_gate [bus 1.6 [expr {$d23_link - 0.2}] [expr {$center + 1.5 * $load_pitch + 0.2}]]
set vss_bus [bus 6.2 0 [expr {$center + 1.5 * $load_pitch - 0.9}]]
set out_bus [bus 7.1 0 [expr {$center + 0.5 * $pair_pitch + 2.4}]]
set d23_bus [bus 8.0 [expr {$d23_link - 0.2}] [expr {$center + 1.5 * $pair_pitch + 2.4}]]
set s_bus [bus 8.9 [expr {$s_link - 0.2}] [expr {$center + 2.5 * $pair_pitch - 2.0}]]
stack {via1 via2} 0.1 6.2 0.7 6.62
foreach name $loads index {0 1 2 3 4 5} {
    set x [expr {$center + ($index - 2.5) * $load_pitch}]
    place $load_finger L$index $x $load_y
    if {$name eq "dummy"} {
        rect metal1 [expr {$x - 1.34}] 0.4 [expr {$x + 1.34}] [expr {$load_y + 1.4}]
        continue
    }
    stub [expr {$x - 1.19}] [expr {$load_y + 1.3}] $vss_bus
    stub $x [expr {$load_y - 1.5}] $load_gate
    if {$name eq "M25"} {
        stub [expr {$x + 1.19}] [expr {$load_y + 1.3}] $d23_bus
    } else {
        stub [expr {$x + 1.19}] [expr {$load_y + 1.3}] $out_bus
    }
}
stub $d23_link 1.6 $d23_bus
rect via2 [expr {$d23_link - 0.2}] 1.6 [expr {$d23_link + 0.2}] 2.02

# INPUT PAIR: dummy M23 M24 M24 M23 dummy, sources on the left
set pairs {dummy M23 M24 M24 M23 dummy}
set d16_bus [bus 17.8 0 [expr {$center + 1.5 * $pair_pitch}]]
set lf_bus [bus 18.7 [expr {$center - 0.5 * $pair_pitch}] [expr {$trunk + 0.2}]]
foreach name $pairs index {0 1 2 3 4 5} {
    set x [expr {$center + ($index - 2.5) * $pair_pitch}]
    place $pair_finger P$index $x $pair_y
    if {$name eq "dummy"} {
        rect metal1 [expr {$x - 2.34}] [expr {$pair_y - 2.525}] [expr {$x + 2.34}] [expr {$pair_y + 2.73}]
        if {$index == 0} {
            rect metal1 $tie_left [expr {$pair_y - 0.3}] $x [expr {$pair_y + 0.3}]
        } else {
            rect metal1 $x [expr {$pair_y - 0.3}] $tie_right [expr {$pair_y + 0.3}]
        }
        continue
    }
    stub [expr {$x - 2.19}] [expr {$pair_y - 2.4}] $s_bus
    if {$name eq "M23"} {
        stub [expr {$x + 2.19}] [expr {$pair_y - 2.4}] $d23_bus
        stub $x [expr {$pair_y + 2.6}] $d16_bus
    } else {
        stub [expr {$x + 2.19}] [expr {$pair_y - 2.4}] $out_bus
        stub $x [expr {$pair_y + 2.6}] $lf_bus
    }
}

# TAIL: nine diffusions alternate S and VDD
set vdd_bus [bus 19.6 0 $tie_right]
set tail_bus [bus 20.5 [expr {$s_link - 0.2}] [expr {$center + 17.72}]]
set vbp_bus [bus 32.4 0 [expr {$center + 15.53}]]
place $tail M31 $center $tail_y
for {set index 0} {$index <= 8} {incr index} {
    set x [expr {$center + ($index - 4) * 4.38}]
    if {$index % 2 == 0} {
        stub $x [expr {$tail_y - 4.9}] $tail_bus
    } else {
        stub $x [expr {$tail_y - 4.9}] $vdd_bus
    }
    if {$index < 8} {
        stub [expr {$x + 2.19}] [expr {$tail_y + 5.1}] $vbp_bus
    }
}
stack {via1 via2} [expr {$tie_left + 0.1}] 19.6 [expr {$tie_left + 0.7}] 20.02
stack {via1 via2} [expr {$tie_right - 0.7}] 19.6 [expr {$tie_right - 0.1}] 20.02
stub $s_link 8.9 $tail_bus
rect via2 [expr {$s_link - 0.2}] 8.9 [expr {$s_link + 0.2}] 9.32

# L FILTER: six bars in series between two dummies
# The bars lie under the capacitor, whose VSS bottom plate covers them.
set bar_y [expr {$cap_y + 26.2}]
set top [expr {$bar_y + $bar_length / 2 + 0.24}]
set bottom [expr {$bar_y - $bar_length / 2 - 0.24}]
for {set index 0} {$index <= 7} {incr index} {
    place $bar R$index [expr {$bar_x + $index * $bar_pitch}] $bar_y
}
foreach index {0 7} {
    set x [expr {$bar_x + $index * $bar_pitch}]
    rect metal1 [expr {$x - 0.48}] 0.4 [expr {$x + 0.48}] [expr {$bottom + 0.15}]
    rect metal1 [expr {$x - 0.48}] [expr {$top - 0.15}] [expr {$x + 0.48}] [expr {$height - 0.4}]
}
foreach index {1 3 5} {
    set x [expr {$bar_x + $index * $bar_pitch}]
    rect metal1 [expr {$x - 0.48}] [expr {$top - 0.15}] [expr {$x + $bar_pitch + 0.48}] [expr {$top + 0.45}]
}
foreach index {2 4} {
    set x [expr {$bar_x + $index * $bar_pitch}]
    rect metal1 [expr {$x - 0.48}] [expr {$bottom - 0.45}] [expr {$x + $bar_pitch + 0.48}] [expr {$bottom + 0.15}]
}
foreach index {1 6} {
    set x [expr {$bar_x + $index * $bar_pitch}]
    rect metal1 [expr {$x - 0.48}] 1.6 [expr {$x + 0.48}] [expr {$bottom + 0.15}]
    rect via1 [expr {$x - 0.2}] 1.6 [expr {$x + 0.2}] 2.0
}
set lf_end [expr {$bar_x + $bar_pitch}]
set l_end [expr {$bar_x + 6 * $bar_pitch}]
rect metal2 [expr {$trunk - 0.2}] 1.6 [expr {$lf_end + 0.2}] 2.0
rect metal2 [expr {$l_end - 0.2}] 0 [expr {$l_end + 0.2}] 2.0

# LF TRUNK AND THE CAPACITOR TOP PLATE
rect metal2 [expr {$trunk - 0.2}] 1.6 [expr {$trunk + 0.2}] 21.8
rect via2 [expr {$trunk - 0.2}] 18.7 [expr {$trunk + 0.2}] 19.12
stack {via2 via3 via4} [expr {$trunk - 0.4}] 21.0 [expr {$trunk + 0.4}] 21.8
rect metal5 [expr {$trunk - 0.8}] 20.6 [expr {$cap_x - 0.6}] 23.6
rect via5 [expr {$trunk - 0.5}] 22.2 [expr {$trunk + 0.5}] 23.2
rect metal6 [expr {$trunk - 0.9}] 21.7 [expr {$cap_x + 2.0}] 23.7

# CF: four units, bottom plates on VSS
foreach {column row} {0 0 1 0 0 1 1 1} {
    place $unit C$column$row [expr {$cap_x + 13.1 + 26.2 * $column}] [expr {$cap_y + 13.1 + 26.2 * $row}]
}
rect metal6 [expr {$cap_x + 0.8}] [expr {$cap_y + 0.8}] [expr {$cap_x + 51.6}] [expr {$cap_y + 51.6}]
rect metal5 $cap_x $cap_y $width [expr {$cap_y + 52.4}]
stack {via1 via2 via3 via4} [expr {$width - 0.7}] 6.0 [expr {$width - 0.1}] 50.0

# PORTS
pin VSS metal1 0 26.0 $ring 27.0
pin VDD metal3 0 19.6 $ring 20.02
pin D16 metal3 0 17.8 $ring 18.22
pin OUT metal3 0 7.1 $ring 7.52
pin VBP metal3 0 32.4 $ring 32.82
pin L metal2 [expr {$l_end - 0.2}] 0 [expr {$l_end + 0.2}] $ring

select top cell
gds write coltrac_comp_lower.gds

# Magic writes rhigh without nSD and EXTBlock, so both are added over
# each bar, matching the pSD that Magic draws there.
set boxes {}
for {set index 0} {$index <= 7} {incr index} {
    set x [expr {$bar_x + $index * $bar_pitch}]
    foreach layer {7 111} {
        lappend boxes [list $layer 0 [expr {$x - 0.68}] [expr {$bar_y - $bar_length / 2 - 0.61}] [expr {$x + 0.68}] [expr {$bar_y + $bar_length / 2 + 0.61}]]
    }
}
gds::add_boxes coltrac_comp_lower.gds coltrac_comp_lower $boxes
quit -noprompt
