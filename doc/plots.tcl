set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]
source [file join $here datasheet.tcl]

set runs [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff coltrac spec]}]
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

# The worst case of each marked figure comes from the run's values.csv.
set rows [datasheet::rows $runs [file join $root signoff coltrac.toml]]
set corners [datasheet::corners $rows]

proc worst_case {name} {
    global rows
    set row [datasheet::row $rows $name]
    set where [dict get $row where]
    dict create where $where value [dict get $row worst_value] \
        corner [datasheet::corner_of $where] qualifiers [datasheet::qualifiers $where]
}

# A run's folder is its place with blanks and equals signs as underscores.
proc folder_of {corner qualifiers} {
    string map {" " _ = _} [string trim "$corner $qualifiers"]
}

proc setting {qualifiers name} {
    if {![regexp "(?:^|\\s)$name=(\\S+)" $qualifiers -> value]} {
        error "no $name in '$qualifiers'"
    }
    return $value
}

proc gain_plot {name title commands} {
    global output
    gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $output $name]'
set title '$title (drawn cells extracted, make check)'
set xlabel 'frequency (Hz)'
set ylabel '|Iz/Ix| (dB)'
set logscale x
set format x '%.0s%c'
set yrange \[-20:8\]
set grid
set key bottom left
$commands"
}

proc current_gain_db {path} {
    set plot [lindex [raw::read [need $path]] 0]
    set gains {}
    foreach z [raw::vector $plot i(vzm)] x [raw::vector $plot i(vxm)] {
        lassign $z zr zi
        lassign $x xr xi
        lappend gains [expr {20.0 * log10(hypot($zr, $zi) / hypot($xr, $xi))}]
    }
    list [raw::real_part [raw::vector $plot frequency]] $gains
}

# TRANSFER ERROR
# Iz + Ix against Ix at Vy = 1.6 V, both half sweeps joined. The first point of each
# is the bench's fresh operating point at -2 uA, which the post step drops as well.
set lines {}
foreach corner $corners {
    set folder [expr {$corner eq "tt_3v3_27c" ? $corner : "${corner}_vy_1.6"}]
    set ix {}
    set error {}
    foreach plot [raw::read [need [file join $runs convey $folder convey.raw]]] {
        foreach x [lrange [raw::vector $plot i(vxm)] 1 end] z [lrange [raw::vector $plot i(vzm)] 1 end] {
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
    lassign [current_gain_db [file join $runs ac tt_3v3_27c_ix_ua_${ix}_vy_1.2 ac.raw]] freqs gains
    set data [file join $work ac_$ix.dat]
    write_columns $data [list $freqs $gains]
    lappend lines "'$data' using 1:2 with lines title 'Ix = $ix uA'"
}
gain_plot current_gain.png "|Iz/Ix|, tt_3v3_27c, Vy = 1.2 V" "plot [join $lines {, }]"

# CURRENT GAIN AT EVERY CORNER
# At the column current and Vy of the least bandwidth, which is marked at -3 dB.
set worst [worst_case bandwidth]
set ix [setting [dict get $worst qualifiers] ix_ua]
set vy [setting [dict get $worst qualifiers] vy]
set lines {}
foreach corner $corners {
    lassign [current_gain_db [file join $runs ac [folder_of $corner "ix_ua=$ix vy=$vy"] ac.raw]] freqs gains
    set data [file join $work ac_$corner.dat]
    write_columns $data [list $freqs $gains]
    lappend lines "'$data' using 1:2 with lines title '$corner'"
}
set bandwidth_hz [expr {1e6 * [dict get $worst value]}]
gain_plot current_gain_corners.png "|Iz/Ix| at Ix = $ix uA, Vy = $vy V" "set label 1 'least bandwidth [datasheet::figure [dict get $worst value]] MHz, [dict get $worst corner]' at $bandwidth_hz,-3 right offset -1,-0.6
plot [join $lines {, }], '-' using 1:2 with points pointtype 7 pointsize 0.8 linecolor 'black' notitle
$bandwidth_hz -3
e"

# Y-TO-X LOOP GAIN
# Tian's two runs of the X break are the first two plots of the loop bench's file.
set worst [worst_case phase_margin]
set path [file join $runs loop [folder_of [dict get $worst corner] [dict get $worst qualifiers]] loop.raw]
lassign [raw::read [need $path]] voltage current
set freqs [raw::real_part [raw::vector $voltage frequency]]
set gain [measure::tian_loop_gain \
    [raw::vector $voltage v(x)] [raw::vector $voltage i(vtx)] \
    [raw::vector $current v(x)] [raw::vector $current i(vtx)]]
set margin [measure::phase_margin $freqs $gain]

# A margin other than the row's means the wrong plots or the wrong run were read.
if {abs([dict get $margin pm_deg] - [dict get $worst value]) > 0.01} {
    error "$path reads [format %.2f [dict get $margin pm_deg]] deg, values.csv [dict get $worst value] deg"
}

set levels {}
set phases {}
set previous 0.0
foreach value $gain {
    lassign $value re im
    lappend levels [expr {20.0 * log10(hypot($re, $im))}]
    set phase [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
    set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
    lappend phases $phase
    set previous $phase
}
set data [file join $work loop.dat]
write_columns $data [list $freqs $levels $phases]
set crossover [dict get $margin crossover_hz]
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $output loop_gain.png]'
set multiplot title 'Y-to-X loop gain, [dict get $worst where] (drawn cells extracted, make check)'
set logscale x
set format x '%.0s%c'
set xrange \[[lindex $freqs 0]:[lindex $freqs end]\]
set grid
set arrow 1 from $crossover, graph 0 to $crossover, graph 1 nohead dashtype 2
set lmargin 10
set tmargin at screen 0.9
set bmargin at screen 0.55
set format x ''
set ylabel '|T| (dB)'
set ytics 40
plot '$data' using 1:2 with lines notitle
set tmargin at screen 0.5
set bmargin at screen 0.13
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'phase of T (deg)'
set ytics 45
set label 1 'phase margin [datasheet::figure [dict get $worst value]] deg at [format %.1f [expr {1e-6 * $crossover}]] MHz' at $crossover, graph 0.85 right offset -1,0
plot '$data' using 1:3 with lines notitle
unset multiplot"

# START-UP
# Both tails after the 10 us supply ramp at the slowest corner, with the settling time marked.
set worst [worst_case startup]
set corner [dict get $worst corner]
set plot [lindex [raw::read [need [file join $runs startup [folder_of $corner [dict get $worst qualifiers]] startup.raw]]] 0]
set data [file join $work startup.dat]
write_columns $data [list [lmap t [raw::vector $plot time] {expr {1e6 * $t}}] \
    [lmap i [raw::vector $plot i15] {expr {1e6 * abs($i)}}] \
    [lmap i [raw::vector $plot i17] {expr {1e6 * abs($i)}}]]
set settled [expr {10.0 + [dict get $worst value]}]
gnuplot "set terminal pngcairo size 640,400 font ',10' noenhanced
set output '[file join $output startup.png]'
set title 'Tail currents after a 10 us supply ramp, $corner (drawn cells extracted, make check)'
set xlabel 'time (us)'
set ylabel 'current (uA)'
set grid
set key bottom right
set arrow 1 from $settled, graph 0 to $settled, graph 1 nohead dashtype 2
set label 1 'settled [datasheet::figure [dict get $worst value]] us after the ramp' at $settled, graph 0.5 offset 1,0
plot '$data' using 1:2 with lines title 'I15', '$data' using 1:3 with lines title 'I17'"

puts "plots written to $output"
