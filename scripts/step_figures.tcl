# ============================================================================
# step_figures.tcl -- the step bench's own figures from a signoff sim log
# ============================================================================

# signoff sim prints a line 'step WHERE: name=value, ...' for each run of the
# step bench, then its verdict on every row of that bench. This prints the
# figures of the one run asked for, and fails when that run or a figure is
# missing.

set names {settle_rise_ns settle_fall_ns settle_ns
           ipk_rise_ua ipk_fall_ua ipk_ua ce_rise ce_fall ce}

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/step_figures.tcl SIGNOFF_SIM_LOG"
    exit 1
}
set channel [open [lindex $argv 0] r]
set log [read $channel]
close $channel

set runs [regexp -all -inline -line {^step [^:]*:.*$} $log]
if {[llength $runs] != 1} {
    puts $log
    puts stderr "step_figures: [llength $runs] runs of the step bench in the log, 1 expected"
    exit 1
}
set line [lindex $runs 0]
set colon [string first : $line]
set where [string range $line 5 [expr {$colon - 1}]]

set figures [dict create]
foreach pair [split [string range $line [expr {$colon + 1}] end] ,] {
    if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
        dict set figures $name $value
    }
}

puts "step bench at $where"
set missing {}
foreach name $names {
    if {[dict exists $figures $name]
            && [string is double -strict [dict get $figures $name]]} {
        puts [format "  %-15s %s" $name [dict get $figures $name]]
    } else {
        lappend missing $name
    }
}
if {[llength $missing] > 0} {
    puts $line
    puts stderr "step_figures: no value for [join $missing {, }]"
    exit 1
}
