set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]

set output [file join $root doc plots]
set work [file join $root build plots]
file mkdir $output $work
if {$argc != 2} {
    error "usage: column_plot.tcl BEFORE_RUN AFTER_RUN (signoff sim --out folders of the column bench)"
}

proc transient_of {folder} {
    set found [glob -nocomplain -directory $folder -type f {spec/column/*/column.raw}]
    if {[llength $found] != 1} {
        error "$folder: [llength $found] column.raw files, one expected"
    }
    foreach plot [raw::read [lindex $found 0]] {
        if {[lindex [dict get $plot names] 0] eq "time"} {
            return $plot
        }
    }
    error "[lindex $found 0]: no transient plot"
}

# REVERSAL WINDOW
# +FS to -FS at 4 us, the worst change in every run so far
set files {}
foreach {name folder} [list before [lindex $argv 0] after [lindex $argv 1]] {
    set plot [transient_of $folder]
    set path [file join $work column_$name.dat]
    set channel [open $path w]
    foreach t [raw::vector $plot time] x [raw::vector $plot v(x)] y [raw::vector $plot v(y)] \
            z [raw::vector $plot i(vzm)] ideal [raw::vector $plot i(vxid)] {
        if {$t >= 3.9e-6 && $t <= 5.0e-6} {
            puts $channel [format "%.5f %.3f %.3f %.3f" [expr {1e6 * $t}] [expr {1e3 * ($x - $y)}] \
                [expr {-1e6 * $z}] [expr {1e6 * $ideal}]]
        }
    }
    close $channel
    lappend files $path
}
lassign $files before after

set script [file join $work column.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 640,560 font ',10' noenhanced
set output '[file join $output column_change.png]'
set multiplot layout 2,1
set grid
set key right center
set ylabel '-Iz (uA)'
plot '$after' using 1:4 with lines lw 2 lc rgb 'gray' title 'column with X held at Vy', \\
     '$before' using 1:3 with lines lc rgb 'red' title 'boost straps open', \\
     '$after' using 1:3 with lines lc rgb 'blue' title 'with boost'
set key top right
set xlabel 'time (us), +FS to -FS at 4 us, tt_3v3_27c'
set ylabel 'Vx - Vy (mV)'
plot '$before' using 1:2 with lines lc rgb 'red' title 'boost straps open', \\
     '$after' using 1:2 with lines lc rgb 'blue' title 'with boost'
unset multiplot"
close $channel
exec gnuplot $script
