# ============================================================================
# seq_netlist.tcl -- types the routed sequencer out as a netlist for ngspice
# ============================================================================

# usage: tclsh scripts/seq_netlist.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set results [file join $root build flow results sky130hd amidra_seq base]
set verilog [file join $results 6_final.v]
set spef [file join $results 6_final.spef]
set out_dir [file join $root build seq]
set out [file join $out_dir amidra_seq.spice]

proc fail {message} {
    puts stderr "seq netlist: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit_spice [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set ports {CLK RST_N CHOP SAMPLE CHA CHB PHASE}
set flop_outputs {CHA CHB PHASE}
set power_pins {VGND VSSD VNB VSSD VPB VDDD VPWR VDDD}
# the output pins of the kit's cells; an open one gets a node of its own
set output_pins {X Y Q Q_N HI LO COUT SUM GCLK Z}

# Junction areas and perimeters from the width, in the kit's micron units:
# each diffusion reaches 0.29 um beyond the gate
set diffusion_um 0.29
set estimate_base_ff 1.0
set estimate_pin_ff 1.0

# ----------------------------------------------------------------------------
# The kit's cells
# ----------------------------------------------------------------------------

# Each cell's ports and body lines, continuation lines joined
set kit_ports [dict create]
set kit_lines [dict create]
set cell ""
foreach line [split [string map {"\n+" " "} [read_text $kit_spice]] "\n"] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
        set cell $name
        dict set kit_ports $cell $rest
        dict set kit_lines $cell {}
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set cell ""
    } elseif {$cell ne "" && $line ne "" && [string index $line 0] ne "*"} {
        dict lappend kit_lines $cell $line
    }
}
if {[dict size $kit_ports] == 0} {
    fail "no .subckt in $kit_spice"
}

# A SPICE number with its scale letter, as the kit writes widths (420000u)
proc spice_number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumk])?$} $text -> mantissa unit]} {
        fail "cannot read the number $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $unit]]
    return [expr {$mantissa * $scale}]
}

# A transistor line with its junctions; other lines as they are
proc with_junctions {line} {
    global diffusion_um
    if {![regexp {^[Xx]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S*fet\S*\s} $line]} {
        return $line
    }
    if {[regexp -nocase {\m(ad|as|pd|ps)=} $line]} {
        fail "the kit's transistor already has junctions: $line"
    }
    if {![regexp -nocase {\mw=(\S+)} $line -> width]} {
        fail "no width in: $line"
    }
    set w [spice_number $width]
    set area [format %.6g [expr {$w * $diffusion_um}]]
    set perimeter [format %.6g [expr {2 * ($w + $diffusion_um)}]]
    return "$line ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# ----------------------------------------------------------------------------
# The routed netlist
# ----------------------------------------------------------------------------

set text [read_text $verilog]
regsub -all {//[^\n]*} $text "" text
regsub -all {/\*.*?\*/} $text "" text

if {[regexp {\massign\M} $text]} {
    fail "6_final.v holds assign statements, which this script does not type out"
}
if {![regexp {module\s+amidra_seq\s*\(([^)]*)\)\s*;(.*)endmodule} $text -> header body]} {
    fail "no module amidra_seq in $verilog"
}
if {[lsort [regexp -all -inline {[A-Za-z_]\w*} $header]] ne [lsort $ports]} {
    fail "the routed ports are [string trim $header], expected $ports"
}

# Verilog names, plain or escaped; in SPICE every character other than a
# letter, digit or underscore becomes an underscore
proc plain {name} {
    regsub {^\\} $name "" name
    return $name
}
set spice_names [dict create]
proc spice_name {name} {
    global spice_names
    set name [plain $name]
    regsub -all {[^A-Za-z0-9_]} $name _ typed
    if {[dict exists $spice_names $typed] && [dict get $spice_names $typed] ne $name} {
        fail "two names become $typed in SPICE"
    }
    dict set spice_names $typed $name
    return $typed
}

set name_pattern {(?:\\\S+|[A-Za-z_][\w$]*)}
set instances {}
set left_out {}
foreach {whole master name connections} [regexp -all -inline \
        "(${name_pattern})\\s+(${name_pattern})\\s*\\((\[^;\]*)\\)\\s*;" $body] {
    if {$master in {input output inout wire}} continue
    if {![dict exists $kit_ports $master]} {
        fail "cell $master of instance [plain $name] is not in the kit's netlist"
    }
    set pins [dict create]
    foreach {pin_whole pin net} [regexp -all -inline "\\.(\\w+)\\s*\\(\\s*(${name_pattern}|\[^)\]*?)\\s*\\)" $connections] {
        if {$net eq ""} {
            fail "pin $pin of instance [plain $name] is open"
        }
        if {![regexp "^${name_pattern}\$" $net]} {
            fail "pin $pin of instance [plain $name] is tied to $net, which this script does not type out"
        }
        dict set pins $pin [plain $net]
    }
    set logic [lsearch -all -inline -not -exact [lmap port [dict get $kit_ports $master] {
        expr {$port in {VGND VNB VPB VPWR} ? "" : $port}}] ""]
    if {[llength $logic] == 0} {
        lappend left_out $master
        continue
    }
    lappend instances [list [plain $name] $master $pins]
}
if {[llength $instances] == 0} {
    fail "no cell instances in $verilog"
}

# every net, and the input pins that each feeds; an output pin left open
# gets a node of its own, with no capacitor
set nets [dict create]
foreach port $ports {
    dict set nets $port 0
}
set open_nodes {}
set typed {}
foreach instance $instances {
    lassign $instance name master pins
    set logic_pins [lsearch -all -inline -not -regexp [dict get $kit_ports $master] {^(VGND|VNB|VPB|VPWR)$}]
    dict for {pin net} $pins {
        if {$pin ni $logic_pins} {
            fail "instance $name connects pin $pin, which $master does not have"
        }
    }
    foreach port $logic_pins {
        if {![dict exists $pins $port]} {
            if {$port ni $output_pins} {
                fail "input $port of instance $name ($master) is not connected"
            }
            dict set pins $port "${name}_${port}_open"
            lappend open_nodes "${name}_${port}_open"
            continue
        }
        set net [dict get $pins $port]
        if {![dict exists $nets $net]} {
            dict set nets $net 0
        }
        if {$port ni $output_pins} {
            dict incr nets $net
        }
    }
    lappend typed [list $name $master $pins]
}
set instances $typed

# CHA, CHB and PHASE: the Q of a flip-flop and no buffer or gate output
foreach port $flop_outputs {
    set from_flop 0
    foreach instance $instances {
        lassign $instance name master pins
        dict for {pin net} $pins {
            if {$net ne $port} continue
            if {$pin eq "Q" && [string match sky130_fd_sc_hd__df* $master]} {
                incr from_flop
            } elseif {$pin in $output_pins} {
                fail "output $port is driven by $master $name, not straight from a flip-flop"
            }
        }
    }
    if {$from_flop != 1} {
        fail "output $port is driven by $from_flop flip-flops, expected 1"
    }
}

# ----------------------------------------------------------------------------
# Net capacitance: the flow's extraction, else an estimate
# ----------------------------------------------------------------------------

set caps [dict create]
if {[file exists $spef]} {
    set spef_text [read_text $spef]
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)} $spef_text -> c_scale c_unit]} {
        fail "no *C_UNIT in $spef"
    }
    set farad [dict get {PF 1e-12 FF 1e-15 NF 1e-9 UF 1e-6} [string toupper $c_unit]]
    set farad [expr {$c_scale * $farad}]
    set names [dict create]
    if {[regexp {\*NAME_MAP\s*\n(.*?)\n\s*\n} $spef_text -> map]} {
        foreach {whole key value} [regexp -all -inline -line {^(\*\d+)\s+(\S+)} $map] {
            dict set names $key [string map {\\ ""} $value]
        }
    }
    foreach {whole key total} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)} $spef_text] {
        set net [expr {[dict exists $names $key] ? [dict get $names $key] : [string map {\\ ""} $key]}]
        dict set caps $net [expr {[spice_number $total] * $farad}]
    }
    foreach net [dict keys $nets] {
        if {![dict exists $caps $net]} {
            fail "net $net has no *D_NET in $spef"
        }
    }
    set method "the flow's extracted total capacitance of each net (6_final.spef)"
} else {
    dict for {net inputs} $nets {
        dict set caps $net [expr {($estimate_base_ff + $estimate_pin_ff * $inputs) * 1e-15}]
    }
    set method "an estimate, $estimate_base_ff fF plus $estimate_pin_ff fF for each input pin on the net (the flow wrote no SPEF)"
}

# ----------------------------------------------------------------------------
# The netlist
# ----------------------------------------------------------------------------

# The copies must not keep the kit's names, because the sign-off replaces a
# deck's copies of the kit's cells with the kit's own netlists.
proc copy_name {master} {
    return seq_[string map {sky130_fd_sc_hd__ hd_} $master]
}

set rule "* [string repeat = 76]"
set open_text [expr {[llength $open_nodes] ? [join $open_nodes {, }] : "none"}]
set lines [list $rule "* amidra_seq.spice -- the routed chopper sequencer in the kit's cells" $rule ""]
lappend lines \
    "* Generated by scripts/seq_netlist.tcl from the stock flow's routed netlist" \
    "* (build/flow, 6_final.v); do not edit." \
    "* [llength $instances] cells; taps, fill and decaps have no logic pins and are left out" \
    "* ([llength $left_out] of them were in the netlist). Open output pins, each on a node" \
    "* of its own: $open_text." \
    "* Each cell is a copy of its kit subcircuit with ad = as = w * $diffusion_um and" \
    "* pd = ps = 2 (w + $diffusion_um) on every transistor, in the kit's micron units," \
    "* renamed (seq_hd_*) because the sign-off swaps a deck's copies of the kit's" \
    "* cells for the kit's own, which carry no junction areas." \
    "* Net capacitance to VSSD: $method." \
    "" \
    ".subckt amidra_seq VDDD VSSD [join $ports { }]"
foreach instance [lsort -index 0 $instances] {
    lassign $instance name master pins
    set nodes {}
    foreach port [dict get $kit_ports $master] {
        if {[dict exists $power_pins $port]} {
            lappend nodes [dict get $power_pins $port]
        } else {
            lappend nodes [spice_name [dict get $pins $port]]
        }
    }
    lappend lines "X[spice_name $name] [join $nodes { }] [copy_name $master]"
}
lappend lines ""
set index 0
foreach net [lsort [dict keys $nets]] {
    lappend lines [format "Cnet%d %s VSSD %.4gf" [incr index] [spice_name $net] [expr {[dict get $caps $net] * 1e15}]]
}
lappend lines ".ends amidra_seq" ""

foreach master [lsort -unique [lmap instance $instances {lindex $instance 1}]] {
    lappend lines ".subckt [copy_name $master] [dict get $kit_ports $master]"
    foreach line [dict get $kit_lines $master] {
        lappend lines [with_junctions $line]
    }
    lappend lines ".ends [copy_name $master]" ""
}

file mkdir $out_dir
set channel [open $out w]
puts -nonewline $channel [join $lines "\n"]
close $channel

set total 0.0
dict for {net cap} $caps {
    if {[dict exists $nets $net]} {
        set total [expr {$total + $cap}]
    }
}
puts [format "seq netlist: %d cells, %d nets, %.1f fF on the nets in all; %s" \
          [llength $instances] [dict size $nets] [expr {$total * 1e15}] $out]
