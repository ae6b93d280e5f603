# ============================================================================
# replay_deck.tcl -- writes the SAR replay testbench decks
# ============================================================================

# usage: tclsh scripts/replay_deck.tcl ?--chopped? ?OUTPUT? ?COUNT?
# The plain deck goes to bench/replay.spice with every level unless told
# otherwise. The chopped deck runs on the model alone, so the model testbench
# writes it into its run folder.
set chopped 0
if {[lindex $argv 0] eq "--chopped"} {
    set chopped 1
    set argv [lrange $argv 1 end]
    set argc [llength $argv]
}
set output [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : ""}]
cd [file dirname [file dirname [file normalize [info script]]]]
if {$output eq ""} {
    if {$chopped} {
        puts stderr "replay_deck.tcl: the chopped deck needs an output path"
        exit 1
    }
    set output bench/replay.spice
}

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

set replay_seed   7411
set level_count   1000
set chop_count    32
set level_low     0.75
set level_high    1.05
set level_middle  0.90
set count         [expr {$argc > 1 ? [lindex $argv 1] : ($chopped ? $chop_count : $level_count)}]

# times in ns; each acquisition is read sample_time after its switch has
# closed, hold_margin before the switch starts to open
set start_time    1000
set period        640
set preset_start  10
set preset_time   300
set sample_start  320
set sample_time   300
set hold_margin   10
set edge          1

# the sequencer's clock, and its cycles from SAMPLE falling to the closed
# phase opening and then to the other phase closing
set clock_period  20
set open_cycles   1
set dead_cycles   1

set lsb_mv        [expr {300.0 / 1024}]

# Tcl's rand() is a fixed linear congruential generator, so the same seed
# gives the same levels on every host
expr {srand($replay_seed)}
set levels {}
for {set index 0} {$index < $level_count} {incr index} {
    lappend levels [format %.5f [expr {$level_low + ($level_high - $level_low) * rand()}]]
}
set levels [lrange $levels 0 [expr {$count - 1}]]

# ----------------------------------------------------------------------------
# Waveform points
# ----------------------------------------------------------------------------

proc time_text {value} {
    return [format "%.0fn" $value]
}

source scripts/pwl.tcl

# Plain: the input moves to the next level as the preset switch puts the
# previous level on the sampling capacitor, so the buffer settles unloaded
# and then takes the charge of the previous sample.
# Chopped: each level is acquired twice, first in phase A and then in phase
# B, each time after a preset to the opposite end of the range. The phases
# swap after every falling edge of SAMPLE.
if {$chopped} {
    set acquired {}
    set presets  {}
    foreach level $levels {
        set opposite [expr {$level < $level_middle ? $level_high : $level_low}]
        lappend acquired $level $level
        lappend presets $opposite $opposite
    }
} else {
    set acquired $levels
    set presets  [concat $level_middle [lrange $levels 0 end-1]]
}

set previous     $level_middle
set preset_value $level_middle
set input_points [list 0 $previous]
set preset_level [list 0 $preset_value]
set preset_gate  [list 0 0]
set sample_gate  [list 0 0]
set phase_a      [list 0 vdd]
set phase_b      [list 0 0]
set start        $start_time
set last         [expr {[llength $acquired] - 1}]
for {set index 0} {$index <= $last} {incr index} {
    set level  [lindex $acquired $index]
    set preset [lindex $presets $index]
    step input_points $start $previous $level
    step preset_level $start $preset_value $preset
    pulse preset_gate [expr {$start + $preset_start}] $preset_time vdd
    pulse sample_gate [expr {$start + $sample_start}] [expr {$sample_time + $hold_margin}] vdd
    if {$chopped && $index < $last} {
        set sample_fall [expr {$start + $sample_start + $sample_time + $hold_margin}]
        set open_time   [expr {$sample_fall + $open_cycles * $clock_period}]
        set close_time  [expr {$open_time + $dead_cycles * $clock_period}]
        if {$index % 2 == 0} {
            step phase_a $open_time vdd 0
            step phase_b $close_time 0 vdd
        } else {
            step phase_b $open_time vdd 0
            step phase_a $close_time 0 vdd
        }
    }
    set previous     $level
    set preset_value $preset
    set start [expr {$start + $period}]
}
set stop_time $start

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set first_close [format %.0fe-9 [expr {$start_time + $sample_start + $edge}]]
set deck [open $output w]

if {!$chopped} {
    puts $deck "AMIDRA replay of random sampled input levels
* ============================================================================
* replay.spice -- SAR acquisitions of a random level sequence
* ============================================================================
* Generated by scripts/replay_deck.tcl, do not edit.
* [llength $levels] levels from seed $replay_seed, uniform over $level_low to $level_high V

.include ../spice/amidra.spice
.include sar_sampler.spice
.include sar_bootstrap.spice

.param rng=1 cload=10p

* ----------------------------------------------------------------------------
* Supplies, reference and range
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VREF  vref   0 {vdd}
IREF  vref   ibias 1u
VRNG  rng_in 0 {rng*vdd}

* ----------------------------------------------------------------------------
* Input, buffer and sampler
* ----------------------------------------------------------------------------

[pwl_lines VIN in $input_points]RIN   in     inp 1k
* chopper held in phase A
XDUT  vdd 0 ibias rng_in inp out out vdd vdd 0 amidra
* the sampling switch's gate comes from the transistor bootstrap
XSMP  out    top vdd 0 sample preset vpreset sar_sampler_boot cload={cload}

[pwl_lines VPRE vpreset $preset_level]
[pwl_lines VPG preset $preset_gate]
[pwl_lines VSG sample $sample_gate]"

    puts $deck ".control
tran 1n [time_text $stop_time] 0 2n
let probe = v(top)
let reference = v(out)
let acquisitions = [llength $acquired]
let first_close = $first_close
let period = [format %.0fe-9 $period]
let acquire_time = [format %.0fe-9 $sample_time]
let lsb = [format %.4fe-3 $lsb_mv]
.include measure/replay.inc
echo replay_lsb = \$&replay_lsb
.endc
.end"

} else {
    puts $deck "AMIDRA chopped replay of random DC levels on the model
* ============================================================================
* replay_chopped.spice -- chopped acquisitions against the plain model
* ============================================================================
* Generated by scripts/replay_deck.tcl, do not edit.
* [llength $levels] levels from seed $replay_seed, uniform over $level_low to $level_high V,
* each acquired in phase A and then in phase B

* amidra is the model with its offset, and amidra_plain is the same card
* with none. The model testbench writes both, so the deck runs on the model
* alone.
.include ../spice/amidra.spice
.include sar_sampler.spice
.include sar_bootstrap.spice

.param rng=1 cload=10p

* ----------------------------------------------------------------------------
* Supplies, references and range
* ----------------------------------------------------------------------------

VDD   vdd    0 {vdd}
VREF  vref   0 {vdd}
IREF  vref   ibias       1u
IPLN  vref   ibias_plain 1u
VRNG  rng_in 0 {rng*vdd}

* ----------------------------------------------------------------------------
* Chopper phases
* ----------------------------------------------------------------------------

[pwl_lines VCHA cha $phase_a][pwl_lines VCHB chb $phase_b]
* ----------------------------------------------------------------------------
* Input, buffers and samplers
* ----------------------------------------------------------------------------

[pwl_lines VIN in $input_points]RIN   in     inp       1k
RPLN  in     inp_plain 1k
XDUT  vdd 0 ibias       rng_in inp       out       out       vdd cha chb amidra
XPLN  vdd 0 ibias_plain rng_in inp_plain out_plain out_plain vdd vdd 0   amidra_plain
* the sampling switches' gates come from the transistor bootstrap
XSMP  out       top       vdd 0 sample preset vpreset sar_sampler_boot cload={cload}
XSPL  out_plain top_plain vdd 0 sample preset vpreset sar_sampler_boot cload={cload}

[pwl_lines VPRE vpreset $preset_level]
[pwl_lines VPG preset $preset_gate]
[pwl_lines VSG sample $sample_gate]"

    # phase_level is half the lowest supply
    puts $deck ".control
save top top_plain cha chb
tran 1n [time_text $stop_time] 0 2n
let probe = v(top)
let reference = v(top_plain)
let phase = v(cha) - v(chb)
let phase_level = 0.8
let acquisitions = [llength $acquired]
let first_close = $first_close
let period = [format %.0fe-9 $period]
let acquire_time = [format %.0fe-9 $sample_time]
let lsb = [format %.4fe-3 $lsb_mv]
.include measure/chop.inc
echo chop_pair_lsb = \$&chop_pair_lsb
echo chop_split_mv = \$&chop_split_mv
.endc
.end"
}

close $deck
