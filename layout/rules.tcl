package require Tcl 8.6

namespace eval rules {
    variable here [file dirname [file normalize [info script]]]
    variable runset [file join [file dirname $here] rules coltrac_rules.drc]
    variable categories {LU.b lu_b wide_space wide_space}
}

# Runs the runset on one GDS file and returns a dict of violation counts,
# keyed lu_b and wide_space. Any failure to run or read is an error.
proc rules::check {path {folder ""}} {
    variable runset
    variable categories
    if {![file isfile $path] || [file size $path] == 0} {
        error "rules: no layout at $path"
    }
    if {$folder eq ""} {
        set folder [file dirname [file normalize $path]]
    }
    set report [file join $folder [file rootname [file tail $path]].rules.lyrdb]
    file delete -force $report
    if {[catch {exec klayout -b -r $runset -rd input=[file normalize $path] -rd report=$report 2>@1} output]} {
        error "rules: KLayout failed on $path: [string trim $output]"
    }
    if {![file isfile $report]} {
        error "rules: KLayout wrote no report for $path"
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel

    set counts {}
    dict for {category key} $categories {
        if {![regexp "<category>\\s*<name>[string map {. \\.} $category]</name>" $text]} {
            error "rules: report for $path has no section $category"
        }
        # KLayout quotes a category name that holds a dot
        dict set counts $key [regexp -all "<category>'?[string map {. \\.} $category]'?</category>" $text]
    }
    return $counts
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh layout/rules.tcl LAYOUT.gds ..."
        exit 2
    }
    set status 0
    foreach path $argv {
        set cell [file rootname [file tail $path]]
        if {[catch {rules::check $path} counts]} {
            puts "$cell: $counts"
            set status 1
            continue
        }
        dict for {key count} $counts {
            puts "$cell $key = $count"
            if {$count != 0} {
                set status 1
            }
        }
    }
    exit $status
}
