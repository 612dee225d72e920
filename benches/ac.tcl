set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure rawfile.tcl]
source [file join $root measure measure.tcl]

set file [raw::bench_file ac.raw]
set plot [lindex [raw::read $file] 0]
set freqs [raw::real_part [raw::vector $plot frequency]]

# GAIN -IZ/IX AND ITS ERROR
set gains {}
set errors {}
foreach z [raw::vector $plot i(vzm)] x [raw::vector $plot i(vxm)] {
    lassign $z zr zi
    lassign $x xr xi
    set norm [expr {$xr * $xr + $xi * $xi}]
    set gr [expr {-($zr * $xr + $zi * $xi) / $norm}]
    set gi [expr {-($zi * $xr - $zr * $xi) / $norm}]
    lappend gains [list $gr $gi]
    lappend errors [list [expr {$gr - 1.0}] $gi]
}

# The column current is the reference, so the level is 0 dB by definition.
set bandwidth [measure::first_drop_hz $freqs [measure::magnitude $gains] 0.0 3.0]
# Band edges carry a little slack, so that a grid point on an edge counts.
set band {}
set low_band {}
foreach f $freqs e [measure::magnitude $errors] {
    if {$f >= 0.999999e4 && $f <= 1.000001e7} {
        lappend band $e
    }
    if {$f >= 0.999999e4 && $f <= 1.000001e6} {
        lappend low_band $e
    }
}
set peak [tcl::mathfunc::max {*}[measure::magnitude $gains]]
puts [format "bw_mhz = %.4f" [expr {1e-6 * $bandwidth}]]
puts [format "track_error = %.5f" [measure::worst_abs $band]]
puts [format "mid_error = %.5f" [measure::worst_abs $low_band]]
puts [format "peaking_db = %.3f" [expr {20.0 * log10($peak)}]]

# X IMPEDANCE AT 1 MHZ
set impedances {}
foreach v [raw::vector $plot v(x)] x [raw::vector $plot i(vxm)] {
    lassign $v vr vi
    lassign $x xr xi
    set norm [expr {$xr * $xr + $xi * $xi}]
    lappend impedances [list [expr {($vr * $xr + $vi * $xi) / $norm}] [expr {($vi * $xr - $vr * $xi) / $norm}]]
}
lassign [measure::complex_at $freqs $impedances 1e6] zr zi
puts [format "zx_ohm = %.2f" [expr {hypot($zr, $zi)}]]
puts [format "l_uh = %.3f" [expr {1e6 * $zi / (2.0 * acos(-1.0) * 1e6)}]]
