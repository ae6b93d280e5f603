# ============================================================================
# seq_bench.tcl -- the sequencer's Icarus testbench as a sign-off command bench
# ============================================================================

# usage: tclsh scripts/seq_bench.tcl

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "seq bench: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build seq]
}
file mkdir $dir

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

set sources [list [file join $root rtl amidra_seq.sv] [file join $root tb amidra_seq_tb.sv]]
foreach source $sources {
    if {![file readable $source]} {
        fail "missing source $source"
    }
}

# The testbench carries a timescale and the synthesisable RTL none.
set image [file join $dir amidra_seq_tb.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s amidra_seq_tb -o $image {*}$sources 2>@1} output]} {
    fail "iverilog failed:\n$output"
}
if {$output ne ""} {
    puts stderr $output
}

set log [file join $dir amidra_seq_tb.log]
if {[catch {exec vvp -n $image > $log 2>@1} message]} {
    fail "vvp failed ($message); see $log"
}
set channel [open $log r]
set text [read $channel]
close $channel

# The testbench prints each failure in full (the first 20) and its summary.
foreach line [split $text "\n"] {
    if {[string match "amidra_seq_tb*" $line]} {
        puts $line
    }
}

set counts [regexp -all -inline -line {^amidra_seq_tb: failures = (\d+)$} $text]
if {[llength $counts] != 2} {
    fail "no single failure line in $log"
}
puts "seq_failures = [lindex $counts 1]"
