package require Tcl 8.6
package provide coltrac::gds_layers 1.0

# Magic writes the kit's poly resistors without some of their marker layers,
# so the layout scripts add those rectangles to the written GDS here.

namespace eval gds {
    namespace export add_boxes
}

# GDS 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc gds::Real8 {bytes} {
    binary scan $bytes Wu whole
    set first [expr {$whole >> 56}]
    set sign [expr {($first & 0x80) ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa [expr {($whole & 0x00ffffffffffffff) / double(1 << 56)}]
    expr {$sign * $mantissa * pow(16.0, $exponent)}
}

proc gds::Record {type datatype payload} {
    set length [expr {4 + [string length $payload]}]
    if {$length > 65535} {
        error "gds: record of $length bytes"
    }
    return [binary format Sucucu $length $type $datatype]$payload
}

proc gds::Boundary {layer datatype x1 y1 x2 y2} {
    set points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
    return [join [list \
        [Record 0x08 0x00 ""] \
        [Record 0x0d 0x02 [binary format S $layer]] \
        [Record 0x0e 0x02 [binary format S $datatype]] \
        [Record 0x10 0x03 [binary format I* $points]] \
        [Record 0x11 0x00 ""]] ""]
}

# Splits GDS data into {position type payload} records up to ENDLIB.
proc gds::Records {data path} {
    set position 0
    set size [string length $data]
    if {$size == 0} {
        error "gds: $path is empty"
    }
    set records {}
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "gds: $path is cut off at byte $position"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $position + $length > $size} {
            error "gds: $path has a bad record at byte $position"
        }
        lappend records [list $position $type [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]]
        if {$type == 4} {
            break
        }
        incr position $length
    }
    return $records
}

# Adds each {layer datatype x1 y1 x2 y2} rectangle, in microns, to structure
# cell of the GDS file at path, which is rewritten in place.
proc gds::add_boxes {path cell boxes} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set unit ""
    set current ""
    set insert -1
    foreach record [Records $data $path] {
        lassign $record position type payload
        switch -- $type {
            3 {
                set unit [Real8 [string range $payload 8 15]]
            }
            6 {
                set current [string trimright $payload "\0"]
            }
            7 {
                if {$current eq $cell} {
                    set insert $position
                }
                set current ""
            }
        }
    }
    if {$unit eq "" || $unit <= 0.0} {
        error "gds: $path has no UNITS record"
    }
    if {$insert < 0} {
        error "gds: $path has no structure $cell"
    }

    set scale [expr {1e-6 / $unit}]
    set elements ""
    foreach box $boxes {
        if {[llength $box] != 6} {
            error "gds: '$box' is not {layer datatype x1 y1 x2 y2}"
        }
        lassign $box layer datatype x1 y1 x2 y2
        set corners [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $scale)}}]
        append elements [Boundary $layer $datatype {*}$corners]
    }

    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {$insert - 1}]]
    puts -nonewline $channel $elements
    puts -nonewline $channel [string range $data $insert end]
    close $channel
    return [llength $boxes]
}

# Writes a one-cell GDS file of {layer datatype x1 y1 x2 y2} rectangles in
# microns, with a 1 nm database unit, for the rule tests.
proc gds::write_boxes {path cell boxes} {
    set now [binary format S* {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set data [Record 0x00 0x02 [binary format S 600]]
    append data [Record 0x01 0x02 $now]
    append data [Record 0x02 0x06 [Even coltrac]]
    append data [Record 0x03 0x05 [Real8Bytes 1e-3][Real8Bytes 1e-9]]
    append data [Record 0x05 0x02 $now]
    append data [Record 0x06 0x06 [Even $cell]]
    foreach box $boxes {
        if {[llength $box] != 6} {
            error "gds: '$box' is not {layer datatype x1 y1 x2 y2}"
        }
        lassign $box layer datatype x1 y1 x2 y2
        append data [Boundary $layer $datatype {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000.0)}}]]
    }
    append data [Record 0x07 0x00 ""] [Record 0x04 0x00 ""]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc gds::Even {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}

# GDS 8-byte real from a double
proc gds::Real8Bytes {value} {
    if {$value == 0.0} {
        return [binary format W 0]
    }
    set sign 0
    if {$value < 0} {
        set sign 0x80
        set value [expr {-$value}]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * (1 << 56)))}]
    return [binary format W [expr {(($sign | $exponent) << 56) | $mantissa}]]
}

# Returns every boundary of a flat GDS file as {layer datatype {x y x y ...}},
# in microns.
proc gds::boundaries {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set unit ""
    set shapes {}
    set inside 0
    foreach record [Records $data $path] {
        lassign $record position type payload
        switch -- $type {
            3 { set unit [Real8 [string range $payload 8 15]] }
            8 { set inside 1; set layer ""; set kind 0; set points {} }
            13 { binary scan $payload S layer }
            14 { binary scan $payload S kind }
            16 {
                if {$inside} {
                    binary scan $payload I* points
                }
            }
            17 {
                if {$inside && $layer ne ""} {
                    lappend shapes [list $layer $kind [lmap value $points {expr {$value * $unit * 1e6}}]]
                }
                set inside 0
            }
        }
    }
    if {$unit eq ""} {
        error "gds: $path has no UNITS record"
    }
    return $shapes
}
