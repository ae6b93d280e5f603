# ============================================================================
# ron_sweep.tcl -- Sampling switch on-resistance across corners
# ============================================================================

cd [file dirname [file dirname [file normalize [info script]]]]

set config    signoff/amidra.toml
set limit_ohm 500.0

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# label           corner   overrides
set cases {
    tt              tt       {}
    ss_cold         ss_cold  {}
    ss_hot          ss_hot   {}
    ff_hot          ff_hot   {}
    ss_cold_1v98    ss_cold  {vdd=1.98}
    ff_hot_1v60     ff_hot   {vdd=1.6}
    ss_0c_1v45      ss_cold  {vdd=1.45 temp=0}
    ss_70c_1v45     ss_hot   {vdd=1.45 temp=70}
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Supply and temperature as the deck actually ran them
proc run_conditions {out} {
    set vdd  ?
    set temp ?
    foreach deck [glob -nocomplain -directory $out/spec/ron *] {
        if {![file exists $deck/run.sp]} {
            continue
        }
        foreach line [split [read_text $deck/run.sp] \n] {
            regexp -nocase {^\.param\s+vdd\s*=\s*(\S+)} $line -> vdd
            regexp -nocase {^\.temp\s+(\S+)} $line -> temp
        }
    }
    return [list $vdd $temp]
}

# signoff lists a run's figures as "name=value" only when ngspice succeeded
proc figure {text name} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {[regexp "\\m$name=($number)(?!\\w)" $text -> value]} {
        return $value
    }
    return ""
}

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

set format "%-14s %-8s %6s %6s %12s  %s"
puts [format $format label corner vdd temp ron_max_ohm status]

set failures 0
foreach {label corner overrides} $cases {
    set out build/ron/$label
    file delete -force $out

    set command [list signoff sim $config ron --corner $corner]
    foreach setting $overrides {
        lappend command --at $setting
    }
    lappend command --out $out

    # A deck that prints nothing still exits 0, so a missing figure fails too
    set crashed [catch {exec {*}$command 2>@1} output]
    set value [figure $output ron_max_ohm]
    lassign [run_conditions $out] vdd temp

    if {$crashed} {
        set status "FAIL run error"
    } elseif {$value eq ""} {
        set status "FAIL no ron_max_ohm"
    } elseif {$value > $limit_ohm} {
        set status "FAIL above $limit_ohm Ohm"
    } else {
        set status pass
    }

    set shown [expr {$value eq "" ? "-" : [format %.1f $value]}]
    puts [format $format $label $corner $vdd $temp $shown $status]

    if {$status ne "pass"} {
        incr failures
        if {$value eq ""} {
            puts "    [lindex [split [string trim $output] \n] 0]"
        }
    }
}

if {$failures > 0} {
    puts "$failures of [expr {[llength $cases] / 3}] cases failed"
    exit 1
}
puts "every case holds $limit_ohm Ohm"
