# ============================================================================
# flow_figures.tcl -- timing, routing DRC and antenna figures of the flow run
# ============================================================================

# usage: tclsh scripts/flow_figures.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set flow [file join $root build flow]
set reports [file join $flow reports sky130hd amidra_seq base]
set logs [file join $flow logs sky130hd amidra_seq base]

proc fail {message} {
    puts stderr "flow figures: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path; run make flow first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The last match of a pattern with one number in it, or a failure
proc last_number {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        fail "no line for $what"
    }
    set number [lindex $found end]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $number]} {
        fail "$what is not a number: $number"
    }
    return $number
}

# A slack beyond any path of a 20 ns clock means the timer found no path
proc slack {number what} {
    if {abs($number) > 1000.0} {
        fail "$what is $number ns: no constrained path"
    }
    return $number
}

# Slacks by corner and unrouted nets, from the flow's final report hook
set figures [read_text [file join $reports 6_amidra_figures.rpt]]
set setup [slack [last_number $figures {^setup_slack_slow_ns (\S+)$} "the setup slack at the slow corner"] \
               "the setup slack at the slow corner"]
set hold [slack [last_number $figures {^hold_slack_fast_ns (\S+)$} "the hold slack at the fast corner"] \
              "the hold slack at the fast corner"]
set unrouted [last_number $figures {^unrouted_nets (\d+)\M} "the unrouted nets"]

# Routing DRC: the detailed router's last count, and its report agreeing
set route_log [read_text [file join $logs 5_2_route.log]]
set drc [last_number $route_log {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} \
             "the detailed router's violations"]
set drc_report [read_text [file join $reports 5_route_drc.rpt]]
set listed [regexp -all -line {^\s*violation type:} $drc_report]
if {$listed != $drc} {
    fail "the routing DRC report lists $listed violations and the router's log $drc"
}

# Antennas: the check after detailed routing, whose report must exist
read_text [file join $reports drt_antennas.log]
set antenna [last_number $route_log {\[INFO ANT-0002\] Found (\d+) net violations\.} \
                 "the antenna check after routing"]

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "drc_violations = $drc"
puts "unrouted_nets = $unrouted"
puts "antenna_violations = $antenna"
