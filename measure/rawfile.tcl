package require Tcl 8.6
package provide coltrac::raw 1.0

namespace eval raw {
    namespace export read vector real_part bench_file
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# A post step reads the raw file its bench wrote in $SIGNOFF_DIR, or the file
# given as its first argument when run by hand.
proc raw::bench_file {name} {
    global argc argv env
    if {[info exists argc] && $argc > 0} {
        return [lindex $argv 0]
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    file join $folder $name
}

proc raw::read {path} {
    if {![file isfile $path]} {
        error "raw file $path: no such file"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    if {[string trim $bytes] eq ""} {
        error "raw file $path: empty"
    }

    set plots {}
    set position 0
    while {$position < [string length $bytes]} {
        if {[string trim [string range $bytes $position end]] eq ""} {
            break
        }
        lassign [ParseHeader $path $bytes $position] plot position section
        if {$section eq "Binary"} {
            lassign [ReadBinary $path $bytes $position $plot] data position
        } else {
            lassign [ReadAscii $path $bytes $position $plot] data position
        }
        dict set plot data $data
        lappend plots $plot
    }
    return $plots
}

proc raw::vector {plot name} {
    set names [dict get $plot names]
    set index [lsearch -exact -nocase $names $name]
    if {$index < 0} {
        error "raw plot '[dict get $plot plotname]' has no vector '$name' (has: [join $names {, }])"
    }
    return [dict get $plot data [lindex $names $index]]
}

proc raw::real_part {values} {
    lmap value $values {lindex $value 0}
}

# HEADER
proc raw::ParseHeader {path bytes position} {
    set plot [dict create title "" plotname "" flags "" names {}]
    set variables -1
    set points -1
    set listing 0
    while 1 {
        if {$position >= [string length $bytes]} {
            error "raw file $path: header without Values or Binary section"
        }
        set end [string first "\n" $bytes $position]
        if {$end < 0} {
            set end [string length $bytes]
        }
        set line [string trimright [string range $bytes $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]

        if {$line in {Values: Binary:}} {
            set section [string range $line 0 end-1]
            break
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {$listing && [string match "\t*" $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 3 || [lindex $fields 0] ne [llength [dict get $plot names]]} {
                error "raw file $path: bad variable line '$line'"
            }
            dict lappend plot names [lindex $fields 1]
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path: unparsed header line '[string range $line 0 60]'"
        }
        set listing 0
        switch -- $key {
            Title { dict set plot title $value }
            Plotname { dict set plot plotname $value }
            Flags { dict set plot flags $value }
            "No. Variables" { set variables [Count $path $key $value] }
            "No. Points" { set points [Count $path $key $value] }
            Variables { set listing 1 }
            Date - Command - Option - Dimensions {}
            default {
                error "raw file $path: unparsed header line '[string range $line 0 60]'"
            }
        }
    }

    if {$variables < 1 || $points < 0} {
        error "raw file $path: header lacks No. Variables or No. Points"
    }
    if {[llength [dict get $plot names]] != $variables} {
        error "raw file $path: header declares $variables variables and lists [llength [dict get $plot names]]"
    }
    dict set plot points $points
    return [list $plot $position $section]
}

proc raw::Count {path key value} {
    if {![string is digit -strict $value]} {
        error "raw file $path: '$key' is not a count: '$value'"
    }
    return [scan $value %d]
}

proc raw::IsComplex {plot} {
    expr {"complex" in [regexp -all -inline {\S+} [dict get $plot flags]]}
}

# DATA SECTIONS
proc raw::ReadBinary {path bytes position plot} {
    set names [dict get $plot names]
    set points [dict get $plot points]
    set width [expr {[IsComplex $plot] ? 2 : 1}]
    set count [expr {$points * [llength $names] * $width}]
    set available [expr {([string length $bytes] - $position) / 8}]
    if {$available < $count} {
        error "raw file $path: binary data truncated, $points points declared, [expr {$available / ([llength $names] * $width)}] present"
    }
    binary scan $bytes @${position}q$count values
    foreach value $values {
        if {[regexp -nocase {nan|inf} $value]} {
            error "raw file $path: non-numeric value '$value' in binary data"
        }
    }
    return [list [Columns $names $points $width $values] [expr {$position + 8 * $count}]]
}

proc raw::ReadAscii {path bytes position plot} {
    variable number
    set names [dict get $plot names]
    set points [dict get $plot points]
    set width [expr {[IsComplex $plot] ? 2 : 1}]

    # The section ends where the next plot's header begins
    set next [string first "\nTitle:" $bytes [expr {$position - 1}]]
    set stop [expr {$next < 0 ? [string length $bytes] : $next + 1}]
    set tokens [regexp -all -inline {\S+} [string range $bytes $position [expr {$stop - 1}]]]

    set stride [expr {[llength $names] + 1}]
    if {[llength $tokens] != $points * $stride} {
        set present [expr {[llength $tokens] / double($stride)}]
        error "raw file $path: $points points declared, data holds [format %.4g $present]"
    }
    set values {}
    set index 0
    foreach token $tokens {
        if {$index % $stride == 0} {
            if {$token ne $index / $stride} {
                error "raw file $path: point index '$token' where [expr {$index / $stride}] expected"
            }
        } else {
            set parts [split $token ,]
            if {[llength $parts] != $width} {
                error "raw file $path: value '$token' does not match flags '[dict get $plot flags]'"
            }
            foreach part $parts {
                if {![regexp $number $part]} {
                    error "raw file $path: non-numeric value '$token'"
                }
                lappend values [expr {double($part)}]
            }
        }
        incr index
    }
    return [list [Columns $names $points $width $values] $stop]
}

proc raw::Columns {names points width values} {
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set stride [expr {[llength $names] * $width}]
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * $stride}]
        set column 0
        foreach name $names {
            set first [expr {$base + $column * $width}]
            if {$width == 2} {
                dict lappend data $name [lrange $values $first [expr {$first + 1}]]
            } else {
                dict lappend data $name [lindex $values $first]
            }
            incr column
        }
    }
    return $data
}
