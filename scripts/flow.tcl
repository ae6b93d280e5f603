# ============================================================================
# flow.tcl -- hardens amidra_seq with the stock OpenROAD flow
# ============================================================================

# usage: tclsh scripts/flow.tcl

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set (the stock flow, /opt/orfs/flow here)"
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file readable $makefile]} {
    fail "no flow Makefile at $makefile"
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# a make that runs this script must not hand its flags and variables on
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

set dir [file join $root build flow]
file delete -force $dir
file mkdir $dir
cd $dir

set log [file join $dir flow.log]
set start [clock seconds]
set failed [catch {
    exec make -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] > $log 2>@1
} message]
set seconds [expr {[clock seconds] - $start}]
if {$failed} {
    catch {exec tail -n 40 $log} tail
    puts stderr $tail
    fail "the flow failed after $seconds s ($message); see $log"
}
puts "flow: amidra_seq hardened in $seconds s; log in $log"

cd $root
if {[catch {exec tclsh [file join $root scripts seq_netlist.tcl] 2>@1} output]} {
    puts stderr $output
    fail "typing out the netlist failed"
}
puts $output
