set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]

set root [file dirname $here]
set runs [file join $root build signoff coltrac spec]
set output [file join $root doc plots]
set work [file join $root build plots]
file mkdir $output $work

proc need {path} {
    if {![file isfile $path]} {
        error "$path is missing: run make check first"
    }
    return $path
}

proc write_columns {path columns} {
    set channel [open $path w]
    set count [llength [lindex $columns 0]]
    for {set k 0} {$k < $count} {incr k} {
        puts $channel [join [lmap column $columns {lindex $column $k}] " "]
    }
    close $channel
}

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path
}

set corners {tt_3v3_27c ss_3v0_m40c ss_3v0_125c ff_3v6_m40c}

# TRANSFER ERROR
# Iz + Ix against Ix at Vy = 1.6 V, both half sweeps joined.
set lines {}
foreach corner $corners {
    set folder [expr {$corner eq "tt_3v3_27c" ? $corner : "${corner}_vy_1.6"}]
    set ix {}
    set error {}
    foreach plot [raw::read [need [file join $runs convey $folder convey.raw]]] {
        foreach x [raw::vector $plot i(vxm)] z [raw::vector $plot i(vzm)] {
            lappend ix [expr {1e6 * $x}]
            lappend error [expr {1e6 * ($z + $x)}]
        }
    }
    set order [lsort -real -indices $ix]
    set data [file join $work convey_$corner.dat]
    write_columns $data [list [lmap k $order {lindex $ix $k}] [lmap k $order {lindex $error $k}]]
    lappend lines "'$data' using 1:2 with lines title '$corner'"
}
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $output convey_error.png]'
set title 'Iz + Ix against Ix, Vy = 1.6 V (drawn cells extracted, make check)'
set xlabel 'Ix (uA)'
set ylabel 'Iz + Ix (uA)'
set grid
set key bottom right
plot [join $lines {, }]"

# CURRENT GAIN
# |Iz/Ix| at tt_3v3_27c, Vy = 1.2 V, at the three column currents.
set lines {}
foreach ix {-200 0 200} {
    set plot [lindex [raw::read [need [file join $runs ac tt_3v3_27c_ix_ua_${ix}_vy_1.2 ac.raw]]] 0]
    set freqs [raw::real_part [raw::vector $plot frequency]]
    set gains {}
    foreach z [raw::vector $plot i(vzm)] x [raw::vector $plot i(vxm)] {
        lassign $z zr zi
        lassign $x xr xi
        lappend gains [expr {20.0 * log10(hypot($zr, $zi) / hypot($xr, $xi))}]
    }
    set data [file join $work ac_$ix.dat]
    write_columns $data [list $freqs $gains]
    lappend lines "'$data' using 1:2 with lines title 'Ix = $ix uA'"
}
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $output current_gain.png]'
set title '|Iz/Ix|, tt_3v3_27c, Vy = 1.2 V (drawn cells extracted, make check)'
set xlabel 'frequency (Hz)'
set ylabel '|Iz/Ix| (dB)'
set logscale x
set format x '%.0s%c'
set yrange \[-20:8\]
set grid
set key bottom left
plot [join $lines {, }]"

# START-UP
# Both tails after the 10 us supply ramp at ss_3v0_m40c.
set plot [lindex [raw::read [need [file join $runs startup ss_3v0_m40c startup.raw]]] 0]
set data [file join $work startup.dat]
write_columns $data [list [lmap t [raw::vector $plot time] {expr {1e6 * $t}}] \
    [lmap i [raw::vector $plot i15] {expr {1e6 * abs($i)}}] \
    [lmap i [raw::vector $plot i17] {expr {1e6 * abs($i)}}]]
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $output startup.png]'
set title 'Tail currents after a 10 us supply ramp, ss_3v0_m40c (drawn cells extracted, make check)'
set xlabel 'time (us)'
set ylabel 'current (uA)'
set grid
set key bottom right
plot '$data' using 1:2 with lines title 'I15', '$data' using 1:3 with lines title 'I17'"

puts "plots written to $output"
