# ============================================================================
# seq_spice.tcl -- the typed-out sequencer in ngspice at tt, against its rules
# ============================================================================

# usage: tclsh tests/seq_spice.tcl   (make seq-spice, after make flow)

set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file join $root build seq]
set netlist [file join $dir amidra_seq.spice]

proc fail {message} {
    puts stderr "seq spice: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
foreach path [list $models $netlist] {
    if {![file readable $path]} {
        fail "missing $path (make flow types the netlist out)"
    }
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}

# ----------------------------------------------------------------------------
# Stimulus, in ns: CLK rises at 10 + 20 k, inputs move 2 ns after an edge
# ----------------------------------------------------------------------------

set vdd    1.8
set period 20
set edge   1
set stop   800

# RST_N released after the edge at 50, so phase A closes at the edge at 70.
# SAMPLE falls after the edges at 150, 290, 430, 550 and 670, each fall seen
# at the next edge. CHOP is 1 for the first two, 0 for the third (phase A,
# nothing moves), 1 for the fourth and 0 for the fifth (phase B back to A).
# Reset is asserted again at 745, in the middle of a cycle.
set rst_n  {0 0 52 1 745 0}
set chop   {0 1 352 1 372 0 492 0 512 1 612 1 632 0}
set sample {0 0 92 1 152 0 232 1 292 0 372 1 432 0 492 1 552 0 612 1 672 0}

# Expected CHA CHB PHASE in the middle of cycles (time in ns)
set expected {
    40  {0 0 0}   60  {0 0 0}   80  {1 0 0}   120 {1 0 0}   160 {1 0 0}
    180 {0 0 0}   200 {0 1 1}   260 {0 1 1}   300 {0 1 1}   320 {0 0 1}
    340 {1 0 0}   420 {1 0 0}   460 {1 0 0}   480 {1 0 0}   560 {1 0 0}
    580 {0 0 0}   600 {0 1 1}   680 {0 1 1}   700 {0 0 1}   720 {1 0 0}
    740 {1 0 0}   760 {0 0 0}   790 {0 0 0}
}

# A PWL source for a list of {time level} steps with the given edge
proc pwl {steps} {
    global vdd edge
    set points {}
    set level [expr {[lindex $steps 1] * $vdd}]
    lappend points 0 $level
    foreach {time to} [lrange $steps 2 end] {
        lappend points ${time}n $level [expr {$time + $edge}]n [expr {$to * $vdd}]
        set level [expr {$to * $vdd}]
    }
    return "PWL([join $points { }])"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set measures {}
set names {}
dict for {time levels} $expected {
    foreach port {cha chb phase} {
        set name ${port}_$time
        lappend measures "meas tran $name find v($port) at=${time}n"
        lappend names $name
    }
}

set deck [join [list \
    "* amidra_seq, typed out from the routed netlist, at tt and 50 MHz" \
    ".lib \"$models\" tt" \
    ".include \"$netlist\"" \
    ".temp 27" \
    "" \
    "VDDD vddd 0 $vdd" \
    "VCLK clk 0 PULSE(0 $vdd 10n ${edge}n ${edge}n [expr {$period / 2 - $edge}]n ${period}n)" \
    "VRST rst_n 0 [pwl $rst_n]" \
    "VCHOP chop 0 [pwl $chop]" \
    "VSAMPLE sample 0 [pwl $sample]" \
    "XSEQ vddd 0 clk rst_n chop sample cha chb phase amidra_seq" \
    "" \
    ".control" \
    "set num_threads=1" \
    "save v(cha) v(chb) v(phase) i(vddd)" \
    "tran 0.02n ${stop}n" \
    {*}$measures \
    "let both = (v(cha) + v(chb) - abs(v(cha) - v(chb))) / 2" \
    "let both_high = vecmax(both)" \
    "print both_high" \
    "meas tran supply_a avg i(vddd) from=60n to=${stop}n" \
    "quit" \
    ".endc" \
    ".end"] "\n"]

file mkdir $dir
set deck_path [file join $dir seq_tt.spice]
set channel [open $deck_path w]
puts $channel $deck
close $channel
set spiceinit [open [file join $dir .spiceinit] w]
puts $spiceinit "set ngbehavior=hsa\nset ng_nomodcheck"
close $spiceinit

set log [file join $dir seq_tt.log]
cd $dir
if {[catch {exec ngspice -b seq_tt.spice > $log 2>@1} message]} {
    fail "ngspice failed ($message); see $log"
}
set channel [open $log r]
set text [read $channel]
close $channel
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|failed|could not find|unknown (model|subcircuit)} $line]} {
        fail "ngspice: [string trim $line]; see $log"
    }
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
proc value {text name} {
    global number log
    if {![regexp -line "^\\s*$name\\s*=\\s*($number)" $text -> found]} {
        fail "no value of $name in $log"
    }
    return $found
}

set wrong 0
dict for {time levels} $expected {
    set seen {}
    foreach port {cha chb phase} level $levels {
        set volts [value $text ${port}_$time]
        set bit [expr {$volts > 0.9 * $vdd ? 1 : $volts < 0.1 * $vdd ? 0 : "?"}]
        lappend seen $bit
        if {$bit ne $level} {
            incr wrong
        }
    }
    puts [format "  %4d ns  CHA CHB PHASE %s  expected %s%s" $time [join $seen] [join $levels] \
              [expr {$seen eq $levels ? "" : "  WRONG"}]]
}
set both [value $text both_high]
set supply [value $text supply_a]
puts [format "  largest level of CHA and CHB together: %.3f V" $both]
puts [format "  mean supply current from 60 ns: %.2f uA" [expr {abs($supply) * 1e6}]]
if {$both > 0.1 * $vdd} {
    incr wrong
    puts "  CHA and CHB were high together"
}
if {$wrong > 0} {
    fail "$wrong levels differ from the sequence; see $log"
}
puts "seq spice: the typed-out sequencer follows the sequence at tt"
