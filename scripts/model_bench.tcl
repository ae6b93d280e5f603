# ============================================================================
# model_bench.tcl -- Verilog-A model fitted to and against the transistors
# ============================================================================

# usage: tclsh scripts/model_bench.tcl ?--replay-transistors COUNT?
# Runs as a signoff command bench, once a corner, in $SIGNOFF_DIR.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this script through signoff"
    }
}
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir     $env(SIGNOFF_DIR)

set replay_count 0
if {[llength $argv] == 2 && [lindex $argv 0] eq "--replay-transistors"} {
    set replay_count [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    fail "unknown arguments: $argv"
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set ranges        {fast 1 lp 0}
set cload         10p
set cload_farad   10e-12
set vcm           0.9
set fit_rounds    8
set ugf_tolerance 0.01
set pm_tolerance  0.3
set lsb_volt      [expr {0.3 / 1024}]
set pi            3.141592653589793

# offset of the chopped replay, 3 sigma of the buffer's, and how far the
# pair halves may sit from it before the run is void
set chop_vos        8e-3
set split_tolerance 0.1

# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copies a bench deck into the run folder with the cells of the transistors
# or of the model in place of spice/amidra.spice, absolute includes, extra
# .control lines before .endc and the parameters after it, where the last
# definition wins. A bench include that holds the cells is copied in place.
# Lines from drop_from up to .endc are left out.
proc expand {source cells} {
    global header
    set bench_dir [file dirname [file normalize $source]]
    set out {}
    foreach line [split [read_text $source] "\n"] {
        if {$line eq ".include ../spice/amidra.spice"} {
            lappend out ".include $header" ".include $cells"
        } elseif {[regexp {^\.include\s+(\S+)$} $line -> path]
                  && [file pathtype $path] eq "relative"} {
            # a deck generated into the run folder includes from bench/
            if {![file exists [file join $bench_dir $path]]} {
                set bench_dir [file normalize bench]
            }
            set path [file normalize [file join $bench_dir $path]]
            if {[string first "../spice/amidra.spice" [read_text $path]] >= 0} {
                lappend out {*}[expand $path $cells]
            } else {
                lappend out ".include $path"
            }
        } else {
            lappend out $line
        }
    }
    return $out
}

proc write_deck {name source kind parameters {control {}} {drop_from {}}} {
    global netlist dir
    set cells [dict get [dict create model $dir/model.spice \
        chopped $dir/model_chopped.spice transistors $netlist] $kind]
    set out {}
    set dropping 0
    set dropped [expr {$drop_from eq ""}]
    set lines [expand $source $cells]
    if {[llength [lsearch -all -exact $lines ".include $cells"]] != 1} {
        fail "$source does not include spice/amidra.spice exactly once"
    }
    foreach line $lines {
        if {$dropping && $line ne ".endc"} {
            continue
        }
        if {$drop_from ne "" && [string first $drop_from $line] == 0} {
            set dropping 1
            set dropped 1
            continue
        }
        if {$line eq ".control"} {
            # The model's runs use KLU. The default sparse solver returned a
            # near-singular AC solution for the low-power loop at tt (the
            # 1 GH choke against 29 MOhm at OUT: crossover at 40 kHz, then
            # noise; KLU gave 1.35 MHz and 72.9 deg on the same card), and it
            # held the low-power off run at ss_cold in steps of picoseconds
            # for minutes (0.6 s with KLU).
            if {$kind ne "transistors"} {
                lappend out ".options klu"
            }
            lappend out $line
            if {$kind ne "transistors"} {
                lappend out "pre_osdi $dir/amidra.osdi"
            }
        } elseif {$line eq ".endc"} {
            # ngspice-45 under ngbehavior=hsa spends minutes on a deck whose
            # .control ends in a blank line, so trailing blank lines go
            while {[llength $out] > 0 && [string trim [lindex $out end]] eq ""} {
                set out [lrange $out 0 end-1]
            }
            set dropping 0
            foreach extra $control {
                lappend out $extra
            }
            lappend out $line
            dict for {parameter value} $parameters {
                lappend out ".param $parameter=$value"
            }
        } else {
            lappend out $line
        }
    }
    if {!$dropped} {
        fail "$source has no line starting with '$drop_from'"
    }
    write_text $dir/$name.sp [join $out "\n"]
}

# Runs one deck and returns its printed figures; fails when ngspice fails or
# a figure that the caller needs is missing.
proc run_deck {name needed} {
    global dir root run_seconds
    set start [clock milliseconds]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $root
    if {$failed} {
        fail "ngspice failed on $name.sp: [lindex [split $message \n] 0]"
    }
    set run_seconds($name) [expr {([clock milliseconds] - $start) / 1000.0}]
    puts stderr [format "%-26s %7.1f s" $name $run_seconds($name)]
    set figures [dict create]
    foreach line [split [read_text $dir/$name.log] "\n"] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> key value]
            && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    foreach key $needed {
        if {![dict exists $figures $key]} {
            fail "$name.sp printed no $key (see $dir/$name.log)"
        }
    }
    return $figures
}

# Data that wrdata wrote: scale and value of one vector, or the values of
# the first two vectors
proc read_columns {path} {
    if {![file exists $path]} {
        fail "missing data file $path"
    }
    set rows {}
    foreach line [split [read_text $path] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 4} {
            lappend rows [list [lindex $fields 1] [lindex $fields 3]]
        } elseif {[llength $fields] == 2} {
            lappend rows $fields
        }
    }
    if {[llength $rows] < 10} {
        fail "too few rows in $path"
    }
    return $rows
}

# rms difference of two sampled curves {time value ...}, the second
# interpolated onto the times of the first
proc curve_rms {reference other} {
    set sum 0.0
    set count 0
    set index 0
    set last [expr {[llength $other] - 1}]
    foreach row $reference {
        lassign $row time value
        while {$index < $last - 1 && [lindex $other [expr {$index + 1}] 0] < $time} {
            incr index
        }
        lassign [lindex $other $index] t0 v0
        lassign [lindex $other [expr {$index + 1}]] t1 v1
        set fraction [expr {$t1 > $t0 ? min(max(($time - $t0) / ($t1 - $t0), 0.0), 1.0) : 0.0}]
        set error [expr {$v0 + $fraction * ($v1 - $v0) - $value}]
        set sum [expr {$sum + $error * $error}]
        incr count
    }
    return [expr {sqrt($sum / $count)}]
}

# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------

set model_names {
    iq gm beta isrc isnk rout cout fp2 irel ksrc ksnk iq_off
}

proc model_card {card vos} {
    global model model_names
    set text ".model $card amidra_va\n"
    foreach range {fast lp} {
        foreach name $model_names {
            append text [format "+ %-12s = %.6g\n" ${name}_$range [dict get $model $range $name]]
        }
    }
    append text [format "+ %-12s = %.6g\n" vos $vos]
    foreach name {ibias_nom vbias_nom} {
        append text [format "+ %-12s = %.6g\n" $name [dict get $model $name]]
    }
    return $text
}

proc model_wrapper {subckt card} {
    set ports "VDD VSS IBIAS RNG INP INN OUT EN CHA CHB"
    return "\n.subckt $subckt $ports\nNDUT $ports $card\n.ends $subckt\n"
}

proc write_model {} {
    global dir model
    set text "* Verilog-A model card, fitted at corner $::env(SIGNOFF_CORNER)\n"
    append text [model_card amidra_model [dict get $model vos]]
    append text [model_wrapper amidra amidra_model]
    write_text $dir/model.spice $text
}

# The chopped replay compares the fitted card carrying chop_vos, as amidra,
# with the same card carrying no offset, as amidra_plain.
proc write_chopped_model {} {
    global dir chop_vos
    set text "* Verilog-A model cards, fitted at corner $::env(SIGNOFF_CORNER), with and without offset\n"
    append text [model_card amidra_model $chop_vos]
    append text [model_wrapper amidra amidra_model]
    append text "\n" [model_card amidra_plain_model 0]
    append text [model_wrapper amidra_plain amidra_plain_model]
    write_text $dir/model_chopped.spice $text
}

# ----------------------------------------------------------------------------
# Output current law
# ----------------------------------------------------------------------------

proc law {vd gm beta isrc isnk} {
    set raw [expr {$gm * $vd + $beta * $vd * abs($vd)}]
    if {$raw > 0} {
        return [expr {$isrc * tanh($raw / $isrc)}]
    }
    return [expr {$isnk * tanh($raw / $isnk)}]
}

# rows of {vd_mV iout_uA}; returns vos, gm, beta, isrc, isnk and the rms
# error of the fit in SI units
proc fit_law {rows} {
    set count [llength $rows]
    set crossing ""
    for {set index 1} {$index < $count} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] v0 i0
        lassign [lindex $rows $index] v1 i1
        if {$i0 <= 0 && $i1 > 0} {
            set crossing [expr {($v0 - $i0 * ($v1 - $v0) / ($i1 - $i0)) * 1e-3}]
            set slope [expr {($i1 - $i0) / ($v1 - $v0) * 1e-3}]
            break
        }
    }
    if {$crossing eq ""} {
        fail "the output current does not cross zero in the sweep"
    }
    set isrc [expr {[lindex $rows end 1] * 1e-6}]
    set isnk [expr {-[lindex $rows 0 1] * 1e-6}]
    if {$isrc <= 0 || $isnk <= 0} {
        fail "the sweep does not reach a sourced and a sunk current"
    }

    # beta by a grid search on the rms error of the whole sweep
    set best_error ""
    for {set step 0} {$step <= 1000} {incr step} {
        set beta [expr {$step * 0.2e-3}]
        set sum 0.0
        foreach row $rows {
            lassign $row vd id
            set vd [expr {$vd * 1e-3 - $crossing}]
            set error [expr {[law $vd $slope $beta $isrc $isnk] - $id * 1e-6}]
            set sum [expr {$sum + $error * $error}]
        }
        if {$best_error eq "" || $sum < $best_error} {
            set best_error $sum
            set best_beta $beta
        }
    }
    set rms [expr {sqrt($best_error / $count)}]
    return [list $crossing $slope $best_beta $isrc $isnk $rms]
}

# ----------------------------------------------------------------------------
# Compile
# ----------------------------------------------------------------------------

if {[catch {exec openvaf model/amidra.va -o $dir/amidra.osdi 2>@1} message]} {
    fail "openvaf failed: $message"
}
if {![file exists $dir/amidra.osdi]} {
    fail "openvaf wrote no $dir/amidra.osdi"
}

# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

set step_figures {settle_ns ipk_rise_ua ipk_fall_ua ce_rise ce_fall}
set source_marker "* FVF source headroom"
set wake_marker   "* EN rises"

dict for {range level} $ranges {
    set common [dict create rng $level cload $cload]

    write_deck idle_$range bench/idle.spice transistors $common {
        "meas tran m_vbias avg v(ibias) from=5u to=6u"
        "echo vbias_v = $&m_vbias"
    }
    set transistor($range,idle) [run_deck idle_$range {iq_ua vbias_v}]

    write_deck loop_$range bench/loop.spice transistors \
        [dict merge $common [dict create vcm $vcm sample 1]]
    set transistor($range,loop) [run_deck loop_$range {gain_db ugf_mhz pm_deg}]

    write_deck transfer_$range bench/transfer.spice transistors \
        [dict create rng $level vcm $vcm] [list "wrdata $dir/transfer_tr_$range.txt vd_mv iout_ua"]
    run_deck transfer_$range {}

    write_deck pulse_$range bench/pulse.spice transistors \
        [dict create rng $level vcm $vcm] [list "wrdata $dir/pulse_tr_$range.txt iout_ua"]
    run_deck pulse_$range {}

    write_deck step_$range bench/step.spice transistors $common {} $source_marker
    set transistor($range,step) [run_deck step_$range $step_figures]

    write_deck small_step_$range bench/small_step.spice transistors $common
    set transistor($range,small) [run_deck small_step_$range {overshoot_pct}]

    write_deck off_$range bench/off.spice transistors $common {} $wake_marker
    set transistor($range,off) [run_deck off_$range {iq_off_ua}]
}

# ----------------------------------------------------------------------------
# Parameters from the transistor runs
# ----------------------------------------------------------------------------

set model [dict create vos 0 ibias_nom 1e-6 \
    vbias_nom [dict get $transistor(fast,idle) vbias_v]]

dict for {range level} $ranges {
    lassign [fit_law [read_columns $dir/transfer_tr_$range.txt]] vos gm beta isrc isnk rms
    set gain [expr {pow(10, [dict get $transistor($range,loop) gain_db] / 20.0)}]
    set ugf  [expr {[dict get $transistor($range,loop) ugf_mhz] * 1e6}]
    set ctotal [expr {$gm / (2 * $pi * $ugf)}]
    dict set model $range iq   [expr {[dict get $transistor($range,idle) iq_ua] * 1e-6}]
    dict set model $range gm   $gm
    dict set model $range beta $beta
    dict set model $range isrc $isrc
    dict set model $range isnk $isnk
    dict set model $range rout [expr {$gain / $gm}]
    dict set model $range cout [expr {max($ctotal - $cload_farad, 1e-12)}]
    dict set model $range fp2  [expr {3 * $ugf}]
    dict set model $range irel [expr {$isrc / 4}]
    dict set model $range ksrc 0
    dict set model $range ksnk 0
    dict set model $range iq_off [expr {max([dict get $transistor($range,off) iq_off_ua] * 1e-6, 0.0)}]
    set fit_vos($range) $vos
    set fit_rms($range) $rms
}
# the offset is the fast range's; the low-power one is printed beside it
dict set model vos $fit_vos(fast)

# ----------------------------------------------------------------------------
# Crossover and phase margin of the model
# ----------------------------------------------------------------------------

# C_out sets the crossover and the second pole the phase margin; both are
# moved until the model's own loop run matches the transistors.
dict for {range level} $ranges {
    set ugf_target [expr {[dict get $transistor($range,loop) ugf_mhz] * 1e6}]
    set pm_target  [dict get $transistor($range,loop) pm_deg]
    set gm [dict get $model $range gm]
    set matched 0
    for {set round 0} {$round < $fit_rounds} {incr round} {
        write_model
        write_deck model_loop_$range bench/loop.spice model \
            [dict create rng $level cload $cload vcm $vcm sample 1]
        set figures [run_deck model_loop_$range {gain_db ugf_mhz pm_deg}]
        set ugf [expr {[dict get $figures ugf_mhz] * 1e6}]
        set pm  [dict get $figures pm_deg]
        puts stderr [format "  loop fit %s: cout %.3g fp2 %.3g -> ugf %.4g pm %.2f" $range \
            [dict get $model $range cout] [dict get $model $range fp2] $ugf $pm]
        if {abs($ugf / $ugf_target - 1) < $ugf_tolerance && abs($pm - $pm_target) < $pm_tolerance} {
            set matched 1
            break
        }
        set cout [expr {[dict get $model $range cout] + $gm / (2 * $pi) * (1 / $ugf_target - 1 / $ugf)}]
        dict set model $range cout [expr {max($cout, 0.1e-12)}]
        set lag [expr {atan($ugf / [dict get $model $range fp2]) + ($pm - $pm_target) * $pi / 180}]
        set lag [expr {min(max($lag, 1e-3), 1.5)}]
        dict set model $range fp2 [expr {$ugf_target / tan($lag)}]
    }
    if {!$matched} {
        fail "the model's loop did not reach the transistors' crossover and phase margin in $fit_rounds rounds ($range range)"
    }
    set model_loop($range) $figures
}

# ----------------------------------------------------------------------------
# Collapse of a large output current
# ----------------------------------------------------------------------------

# irel sets how much faster than tau2 a large output current collapses. It
# is searched on a grid of ratios to the largest sourced current, then on a
# finer one, for the least rms difference from the transistors' pulse run.
proc pulse_error {range level irel} {
    global model dir vcm transistor_pulse
    dict set model $range irel $irel
    write_model
    write_deck model_pulse_$range bench/pulse.spice model \
        [dict create rng $level vcm $vcm] [list "wrdata $dir/pulse_model_$range.txt iout_ua"]
    run_deck model_pulse_$range {}
    return [curve_rms $transistor_pulse($range) [read_columns $dir/pulse_model_$range.txt]]
}

# the first of the candidates {base * 2^(exponent / divisor)} with the least
# error, as {irel error}
proc search_irel {range level base exponents divisor} {
    set best ""
    foreach exponent $exponents {
        set irel [expr {$base * pow(2.0, double($exponent) / $divisor)}]
        set error [pulse_error $range $level $irel]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $irel $error]
        }
    }
    return $best
}

dict for {range level} $ranges {
    set transistor_pulse($range) [read_columns $dir/pulse_tr_$range.txt]
    set coarse [search_irel $range $level [dict get $model $range isrc] \
        {-10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2} 2]
    set fine [search_irel $range $level [lindex $coarse 0] {-3 -2 -1 1 2 3} 8]
    lassign [expr {[lindex $fine 1] < [lindex $coarse 1] ? $fine : $coarse}] irel error
    dict set model $range irel $irel
    set pulse_rms($range) $error
}
write_model

# ----------------------------------------------------------------------------
# Supply current during the step
# ----------------------------------------------------------------------------

# The overheads only add VDD-to-VSS current, so the model's load current is
# the same with any of them and its VDD current at each peak is linear in
# them. Two runs give the line, and the overheads are set so that the model's
# current efficiency of each edge is the transistors'.
dict for {range level} $ranges {
    foreach overhead {0 1} {
        dict set model $range ksrc $overhead
        dict set model $range ksnk $overhead
        write_model
        write_deck model_step_${range}_$overhead bench/step.spice model \
            [dict create rng $level cload $cload] {} $source_marker
        set run($overhead) [run_deck model_step_${range}_$overhead $step_figures]
    }
    foreach edge {rise fall} name {ksrc ksnk} {
        set peak [dict get $run(0) ipk_${edge}_ua]
        set supply0 [expr {$peak / [dict get $run(0) ce_$edge]}]
        set supply1 [expr {$peak / [dict get $run(1) ce_$edge]}]
        set target  [expr {$peak / [dict get $transistor($range,step) ce_$edge]}]
        if {$supply1 <= $supply0} {
            fail "the model's supply current does not grow with its overhead ($range range, $edge)"
        }
        dict set model $range $name [expr {max(($target - $supply0) / ($supply1 - $supply0), 0.0)}]
    }
}
write_model

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

dict for {range level} $ranges {
    set common [dict create rng $level cload $cload]

    write_deck model_idle_$range bench/idle.spice model $common
    set model_run($range,idle) [run_deck model_idle_$range {iq_ua}]

    write_deck model_off_$range bench/off.spice model $common {} $wake_marker
    set model_run($range,off) [run_deck model_off_$range {iq_off_ua}]

    write_deck model_step_$range bench/step.spice model $common {} $source_marker
    set model_run($range,step) [run_deck model_step_$range $step_figures]

    write_deck model_small_step_$range bench/small_step.spice model $common
    set model_run($range,small) [run_deck model_small_step_$range {overshoot_pct}]

    write_deck model_transfer_$range bench/transfer.spice model \
        [dict create rng $level vcm $vcm] [list "wrdata $dir/transfer_model_$range.txt vd_mv iout_ua"]
    run_deck model_transfer_$range {}

    # output current of both, for the datasheet's plot
    set text ""
    foreach row [read_columns $dir/transfer_tr_$range.txt] \
            model_row [read_columns $dir/transfer_model_$range.txt] {
        append text [format "%10.3f %12.4f %12.4f\n" [lindex $row 0] [lindex $row 1] [lindex $model_row 1]]
    }
    write_text $dir/transfer_$range.txt $text
}

# ----------------------------------------------------------------------------
# Replay
# ----------------------------------------------------------------------------

write_deck model_replay bench/replay.spice model [dict create rng 1 cload $cload]
set replay [run_deck model_replay {replay_lsb}]

# The first acquisitions of the same sequence on both, for the recorded
# comparison outside CI
if {$replay_count > 0} {
    if {[catch {exec tclsh scripts/replay_deck.tcl $dir/replay_short.spice $replay_count} message]} {
        fail "replay deck: $message"
    }
    foreach kind {model transistors} {
        write_deck replay_$kind $dir/replay_short.spice $kind \
            [dict create rng 1 cload $cload] {"print sampled > sampled.txt"}
        set short($kind) [run_deck replay_$kind {replay_lsb}]
        # print lists index, time and value; rows past the vector's end
        # carry no value
        set values {}
        foreach line [split [read_text $dir/sampled.txt] "\n"] {
            if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> index time value]} {
                lappend values $value
            }
        }
        if {[llength $values] != $replay_count} {
            fail "replay on the $kind gave [llength $values] sampled values, not $replay_count"
        }
        set sampled($kind) $values
    }
    set difference 0.0
    foreach a $sampled(model) b $sampled(transistors) {
        set difference [expr {max($difference, abs($a - $b) / $lsb_volt)}]
    }
}

# ----------------------------------------------------------------------------
# Chopped replay
# ----------------------------------------------------------------------------

# The pair halves must show the offset, or a card that ignored the chopper
# pins would pass.
write_chopped_model
if {[catch {exec tclsh scripts/replay_deck.tcl --chopped $dir/replay_chopped.spice} message]} {
    fail "chopped replay deck: $message"
}
write_deck model_chop $dir/replay_chopped.spice chopped [dict create rng 1 cload $cload]
set chop [run_deck model_chop {chop_pair_lsb chop_split_mv}]
set split [expr {[dict get $chop chop_split_mv] * 1e-3}]
if {abs($split + $chop_vos) > $split_tolerance * $chop_vos} {
    fail [format "the chopped replay split its pairs by %.3g mV, not by -%.3g mV (worst pair %.3g LSB)" \
        [expr {$split * 1e3}] [expr {$chop_vos * 1e3}] [dict get $chop chop_pair_lsb]]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

dict for {range level} $ranges {
    set settle_tr [dict get $transistor($range,step) settle_ns]
    set settle_md [dict get $model_run($range,step) settle_ns]
    figure settle_${range}_transistor_ns $settle_tr
    set settle_err($range) [expr {100 * abs($settle_md - $settle_tr) / $settle_tr}]
    figure settle_${range}_model_ns      $settle_md
    figure settle_err_${range}_pct       $settle_err($range)
    figure pm_${range}_transistor_deg    [dict get $transistor($range,loop) pm_deg]
    figure pm_${range}_model_deg         [dict get $model_loop($range) pm_deg]
    figure ugf_${range}_transistor_mhz   [dict get $transistor($range,loop) ugf_mhz]
    figure ugf_${range}_model_mhz        [dict get $model_loop($range) ugf_mhz]
    figure gain_${range}_transistor_db   [dict get $transistor($range,loop) gain_db]
    figure gain_${range}_model_db        [dict get $model_loop($range) gain_db]
    figure overshoot_${range}_transistor_pct [dict get $transistor($range,small) overshoot_pct]
    figure overshoot_${range}_model_pct  [dict get $model_run($range,small) overshoot_pct]
    figure iq_${range}_transistor_ua     [dict get $transistor($range,idle) iq_ua]
    figure iq_${range}_model_ua          [dict get $model_run($range,idle) iq_ua]
    figure iq_off_${range}_transistor_ua [dict get $transistor($range,off) iq_off_ua]
    figure iq_off_${range}_model_ua      [dict get $model_run($range,off) iq_off_ua]
    figure ce_${range}_transistor        [dict get $transistor($range,step) ce_rise]
    figure ce_${range}_model             [dict get $model_run($range,step) ce_rise]
    figure gm_${range}_ms                [expr {[dict get $model $range gm] * 1e3}]
    figure beta_${range}_ma_v2           [expr {[dict get $model $range beta] * 1e3}]
    figure isrc_${range}_ua              [expr {[dict get $model $range isrc] * 1e6}]
    figure isnk_${range}_ua              [expr {[dict get $model $range isnk] * 1e6}]
    figure law_rms_${range}_ua           [expr {$fit_rms($range) * 1e6}]
    figure rout_${range}_mohm            [expr {[dict get $model $range rout] * 1e-6}]
    figure cout_${range}_pf              [expr {[dict get $model $range cout] * 1e12}]
    figure fp2_${range}_mhz              [expr {[dict get $model $range fp2] * 1e-6}]
    figure irel_${range}_ua              [expr {[dict get $model $range irel] * 1e6}]
    figure pulse_rms_${range}_ua         $pulse_rms($range)
    figure ksrc_${range}                 [dict get $model $range ksrc]
    figure ksnk_${range}                 [dict get $model $range ksnk]
    figure vos_${range}_uv               [expr {$fit_vos($range) * 1e6}]
}
figure vbias_v [dict get $model vbias_nom]
figure replay_lsb [dict get $replay replay_lsb]
figure chop_pair_lsb [dict get $chop chop_pair_lsb]
figure chop_split_mv [dict get $chop chop_split_mv]
if {$replay_count > 0} {
    figure replay_count                 $replay_count
    figure replay_transistor_lsb        [dict get $short(transistors) replay_lsb]
    figure replay_model_short_lsb       [dict get $short(model) replay_lsb]
    figure replay_difference_lsb        $difference
    figure replay_time_ratio            [expr {$run_seconds(replay_transistors) / $run_seconds(replay_model)}]
}

# row model_settle reads the fast range
figure settle_err_pct $settle_err(fast)
