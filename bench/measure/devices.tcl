# ============================================================================
# devices.tcl -- summed drain currents of devices found by their nets
# ============================================================================

proc fail {message} {puts stderr "devices.tcl: $message"; exit 1}

proc slurp {path} {
    if {[catch {open $path r} channel]} {fail "cannot read $path"}
    try {return [read $channel]} finally {close $channel}
}

if {$argc != 1 || ![info exists env(SIGNOFF_DIR)]} {
    fail "usage: SIGNOFF_DIR=RUN tclsh bench/measure/devices.tcl TABLE"
}
set folder $env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

set settings [dict create cell amidra netlist cells.spice]
set rows {}
foreach line [split [slurp [lindex $argv 0]] \n] {
    set words [regexp -all -inline {\S+} [regsub {#.*} $line {}]]
    switch [llength $words] {
        0 {}
        2 {
            if {[lindex $words 0] ni {cell instance netlist}} {fail "unknown setting: $line"}
            dict set settings {*}$words
        }
        5 {lappend rows [string tolower $words]}
        default {fail "table line not understood: $line"}
    }
}
if {![dict exists $settings instance] || [llength $rows] == 0} {
    fail "the table needs an instance line and at least one device row"
}
set cell     [string tolower [dict get $settings cell]]
set instance [string tolower [dict get $settings instance]]

# ----------------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------------

# Comments are taken out first, because one may stand between a line and its
# continuation.
set text [string tolower [slurp $folder/[dict get $settings netlist]]]
regsub -all -line {^[ \t]*\*.*$|[ \t]\$([ \t].*)?$} $text {} text
regsub -all {\n([ \t]*\n)*[ \t]*\+} $text { } text

# parameters, braced expressions included, are dropped
set subckts [dict create]
set current {}
foreach line [split $text \n] {
    regsub -all {\{[^{}]*\}|'[^']*'} [regsub -all {\s*=\s*} $line =] value line
    set words [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $line] {=|^params:$}]
    switch -glob -- [lindex $words 0] {
        .subckt {
            set current [lindex $words 1]
            dict set subckts $current [dict create ports [lrange $words 2 end] body {}]
        }
        .ends   {set current {}}
        x*      {if {$current ne ""} {dict with subckts $current {lappend body $words}}}
    }
}
if {![dict exists $subckts $cell]} {fail "[dict get $settings netlist] holds no subcircuit $cell"}

# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

# Inner nets are named path_net in lower case, as in the Magic extraction.
proc flatten {name path nets} {
    global subckts devices
    foreach words [dict get $subckts $name body] {
        set model [lindex $words end]
        set here  [concat $path [lindex $words 0]]
        set pins  [lmap pin [lrange $words 1 end-1] {
            expr {[dict exists $nets $pin] ? [dict get $nets $pin]
                  : ($pin eq "0" || $path eq "" ? $pin : "[join $path _]_$pin")}
        }]
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $pins]} {
                fail "[join $here .] has [llength $pins] nets, $model [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports pin $pins {dict set inner $port $pin}
            flatten $model $here $inner
        } elseif {[string match sky130_fd_pr__* $model]} {
            lappend devices [list m.$::instance.[join $here .].m$model $model {*}$pins]
        } else {
            fail "[join $here .] instantiates $model, which the netlist does not define"
        }
    }
}

set devices {}
flatten $cell {} [dict create]
set everyone [lmap device $devices {lindex $device 0}]

# ----------------------------------------------------------------------------
# Devices of each row
# ----------------------------------------------------------------------------

set listed {}
foreach row $rows {
    lassign $row figure model gate one two
    set names {}
    foreach device $devices {
        lassign $device name kind drain control source
        if {$kind eq $model && $control eq $gate
                && [lsort [list $drain $source]] eq [lsort [list $one $two]]} {
            lappend names $name
        }
    }
    if {$names eq ""} {fail "no $model in $cell has gate $gate and channel $one, $two"}
    lappend listed $figure $names
}

# ----------------------------------------------------------------------------
# Blocks of show output
# ----------------------------------------------------------------------------

set blocks [dict create]
set label  {}
foreach line [split [slurp $folder/run.log] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[lrange $words 0 1] eq {device currents}} {
        if {$label ne ""} {fail "block $label has no end line"}
        set label [lrange $words 2 end]
        if {![regexp {^\w+$} $label] || [dict exists $blocks $label]} {
            fail "block label '$label' is not one new word"
        }
        dict set blocks $label {}
        set tokens {}
    } elseif {$label eq ""} {
        continue
    } elseif {$words eq {end of device currents}} {
        set label {}
    } elseif {[lindex $words 0] eq "device"} {
        set tokens [lrange $words 1 end]
    } elseif {[lindex $words 0] eq "id"} {
        set values [lrange $words 1 end]
        if {[llength $values] != [llength $tokens]} {
            fail "block $label has [llength $tokens] devices and [llength $values] ids in a row"
        }
        foreach token $tokens value $values {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                fail "block $label: id '$value' of $token is no number"
            }
            dict lappend blocks $label $token $value
        }
        set tokens {}
    }
}
if {$label ne ""} {fail "block $label has no end line"}
if {[dict size $blocks] == 0} {fail "run.log holds no block of device currents"}

# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

# show cuts names to 21 characters, so every listed device needs exactly one
# token in a block, and that token must begin no other device's name.
set figures {}
dict for {label pairs} $blocks {
    foreach {figure names} $listed {
        set total 0.0
        foreach name $names {
            set found {}
            foreach {token value} $pairs {
                if {[string first $token $name] == 0} {lappend found $token $value}
            }
            if {[llength $found] != 2} {fail "block $label has no single token for $name"}
            lassign $found token value
            set fitting 0
            foreach other $everyone {incr fitting [expr {[string first $token $other] == 0}]}
            if {$fitting != 1} {fail "block $label: $token fits $fitting devices"}
            set total [expr {$total + abs($value)}]
        }
        lappend figures [format "%s_%s = %.6g" $label $figure [expr {$total * 1e6}]]
    }
}
puts [join $figures \n]
