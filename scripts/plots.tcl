# ============================================================================
# plots.tcl -- datasheet curves from simulations, through gnuplot
# ============================================================================

cd [file dirname [file dirname [file normalize [info script]]]]

set config   signoff/amidra.toml
set work     build/plots
set pictures doc/plots
set jobs     4

set corners {tt ss_cold ss_hot ff_hot}
# range name, RNG level, legend
set ranges {
    fast  1  "fast range"
    lp    0  "low-power range"
}
set plots {step loop transfer supply wake ron noise layout}

# settling band of the step bench, 0.1 % of the 300 mV step
set band_mv 0.3

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc fail {plot message} {
    if {![dict exists $::failed $plot]} {
        dict set ::failed $plot $message
        puts stderr "plots: $plot: $message"
    }
}

proc failed {plot} {
    return [dict exists $::failed $plot]
}

proc first_lines {text count} {
    set lines [lrange [split [string trim $text] \n] 0 [expr {$count - 1}]]
    return [join [lmap line $lines {string range $line 0 159}] "\n    "]
}

# Rows of finite numbers from a whitespace-separated file, which may begin
# with a line of column names. A file without data is an error.
proc read_rows {path columns} {
    if {![file exists $path]} {
        error "missing data file $path"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match #* [lindex $words 0]]} {
            continue
        }
        if {[llength $rows] == 0 && ![regexp $number [lindex $words 0]]} {
            continue
        }
        set row [lrange $words 0 [expr {$columns - 1}]]
        if {[llength $row] < $columns} {
            error "short line in $path: $line"
        }
        foreach value $row {
            if {![regexp $number $value]} {
                error "not a finite number in $path: $line"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "no data in $path"
    }
    return $rows
}

proc write_rows {path rows} {
    write_text $path [join [lmap row $rows {join $row " "}] \n]\n
}

# 1, 2 or 5 times a power of ten, at least value
proc nice_ceiling {value} {
    set decade [expr {10.0 ** floor(log10($value))}]
    foreach step {1 2 5 10} {
        if {$step * $decade >= $value} {
            return [expr {$step * $decade}]
        }
    }
}

# ----------------------------------------------------------------------------
# Parallel runs
# ----------------------------------------------------------------------------

# Each task is {key folder command}; the result of each key is {code output}
proc run_parallel {tasks} {
    set ::results [dict create]
    set ::running 0
    set queue $tasks
    while {[llength $queue] > 0 || $::running > 0} {
        while {$::running < $::jobs && [llength $queue] > 0} {
            set queue [lassign $queue task]
            lassign $task key folder command
            set here [pwd]
            cd $folder
            set started [catch {open |[list {*}$command 2>@1] r} channel]
            cd $here
            if {$started != 0} {
                dict set ::results $key [list 1 $channel]
                continue
            }
            fconfigure $channel -blocking 0
            set ::collected($channel) ""
            fileevent $channel readable [list collect $channel $key]
            incr ::running
        }
        if {$::running > 0} {
            vwait ::finished
        }
    }
    return $::results
}

proc collect {channel key} {
    append ::collected($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel}]
    dict set ::results $key [list $code $::collected($channel)]
    unset ::collected($channel)
    incr ::running -1
    set ::finished $key
}

# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

# name -> {bench corner arguments plots}
set simulations [dict create]

proc simulation {plot name bench corner args} {
    if {[dict exists $::simulations $name]} {
        dict with ::simulations $name {
            lappend plots $plot
        }
        return
    }
    dict set ::simulations $name [dict create bench $bench corner $corner \
        arguments $args plots [list $plot] output "" folder ""]
}

# signoff names a run's folder after its corner and the parameters set, so
# the nominal run of a bench that also sweeps a row's own conditions is the
# one with the shortest name
proc run_folder {out bench corner} {
    set folders [glob -nocomplain -types d -directory $out/spec/$bench $corner*]
    set best ""
    foreach folder $folders {
        if {![file exists $folder/run.sp]} {
            continue
        }
        if {$best eq "" || [string length $folder] < [string length $best]} {
            set best $folder
        }
    }
    return $best
}

# figures of the nominal run, from the line 'BENCH CORNER ...: name=value, ...'
proc figures {output bench corner} {
    set best ""
    foreach line [split $output \n] {
        set colon [string first : $line]
        if {$colon > 0 && [string match "$bench $corner*" $line]} {
            set where [string range $line 0 $colon]
            if {$best eq "" || [string length $where] < [string length [lindex $best 0]]} {
                set best [list $where [string range $line [expr {$colon + 1}] end]]
            }
        }
    }
    set found [dict create]
    foreach pair [split [lindex $best 1] ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc run_simulations {} {
    set tasks {}
    dict for {name run} $::simulations {
        dict with run {}
        set out $::work/$name
        set command [list signoff sim $::config $bench --corner $corner \
            {*}$arguments -j 1 --out $out]
        lappend tasks [list $name . $command]
    }
    if {[llength $tasks] == 0} {
        return
    }
    puts "signoff sim: [llength $tasks] runs, $::jobs at a time"
    dict for {name result} [run_parallel $tasks] {
        lassign $result code output
        dict set ::simulations $name output $output
        set out $::work/$name
        if {[file isdirectory $out]} {
            write_text $out/signoff.log $output
        }
        # signoff sim exits 1 when a row misses, so the decks and figures
        # that it leaves decide
        set bench  [dict get $::simulations $name bench]
        set corner [dict get $::simulations $name corner]
        dict set ::simulations $name folder [run_folder $out $bench $corner]
    }
}

proc simulation_figure {name figure} {
    set run [dict get $::simulations $name]
    set found [figures [dict get $run output] [dict get $run bench] [dict get $run corner]]
    if {![dict exists $found $figure]} {
        error "$name printed no $figure:\n    [first_lines [dict get $run output] 6]"
    }
    return [dict get $found $figure]
}

# ----------------------------------------------------------------------------
# Waveform runs
# ----------------------------------------------------------------------------

# name -> {lines plots}
set waveforms [dict create]

proc waveform {plot name lines} {
    if {[dict exists $::waveforms $name]} {
        dict with ::waveforms $name {
            lappend plots $plot
        }
        return
    }
    dict set ::waveforms $name [dict create lines $lines plots [list $plot]]
}

# A copy of the run's deck with the lines before .endc. The corner's .param
# lines that signoff appends after .endc stay, because the last definition
# wins and the deck's own defaults would otherwise run silently.
proc waveform_deck {name lines} {
    set run    [dict get $::simulations $name]
    set source [dict get $run folder]
    if {$source eq ""} {
        error "signoff sim of [dict get $run bench] at [dict get $run corner] left no deck:\n    [first_lines [dict get $run output] 6]"
    }
    set folder $::work/$name/wave
    file delete -force $folder
    file mkdir $folder

    foreach path [glob -nocomplain -types f -directory $source *] {
        set tail [file tail $path]
        if {![string match run.* $tail]} {
            file copy $path $folder/$tail
        }
    }
    set init [read_text $::work/$name/spice/.spiceinit]
    if {![regexp -line {^set num_threads=1$} $init]} {
        append init "set num_threads=1\n"
    }
    write_text $folder/.spiceinit $init

    # lines go before .endc, or after the last line matching a pattern
    # given as "after PATTERN" in their first element
    set deck [split [read_text $source/run.sp] \n]
    if {[regexp {^after (.*)$} [lindex $lines 0] -> pattern]} {
        set end [lsearch -all -regexp $deck $pattern]
        if {[llength $end] == 0} {
            error "no line matching '$pattern' in $source/run.sp"
        }
        set end [expr {[lindex $end end] + 1}]
        set lines [lrange $lines 1 end]
    } else {
        set end [lsearch -all -regexp $deck {^\s*\.endc\M}]
        if {[llength $end] == 0} {
            error "no .endc in $source/run.sp"
        }
        set end [lindex $end end]
    }
    write_text $folder/run.sp [join [linsert $deck $end {*}$lines] \n]
    return $folder
}

set spice_errors {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file}

proc run_waveforms {} {
    set tasks {}
    dict for {name wave} $::waveforms {
        set plots [dict get $wave plots]
        set needed 0
        foreach plot $plots {
            if {![failed $plot]} {
                set needed 1
            }
        }
        if {!$needed} {
            continue
        }
        if {[catch {waveform_deck $name [dict get $wave lines]} folder]} {
            foreach plot $plots {
                fail $plot $folder
            }
            continue
        }
        # ngspice finds its start-up file as in signoff's own runs
        set init [file normalize $folder]
        lappend tasks [list $name $folder \
            [list env SPICE_USERINIT_DIR=$init ngspice -b run.sp]]
    }
    if {[llength $tasks] == 0} {
        return
    }
    puts "ngspice: [llength $tasks] waveform runs, $::jobs at a time"
    dict for {name result} [run_parallel $tasks] {
        lassign $result code output
        set folder $::work/$name/wave
        write_text $folder/run.log $output
        set errors [regexp -all -inline -line $::spice_errors $output]
        if {$code != 0 || [llength $errors] > 0} {
            foreach plot [dict get $::waveforms $name plots] {
                fail $plot "ngspice failed in $folder (exit $code), see run.log"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

proc preamble {width height} {
    return [join [list \
        "set terminal pngcairo size $width,$height font \"DejaVu Sans,9\" linewidth 1" \
        "set output \"@OUTPUT@\"" \
        "set grid lc rgb \"#d0d0d0\"" \
        "set key box opaque samplen 2.5 spacing 1.1 font \",8\"" \
        "set style line 1 lc rgb \"#1f5fbf\" lw 1.5" \
        "set style line 2 lc rgb \"#c0392b\" lw 1.5" \
        "set style line 3 lc rgb \"#2e8b57\" lw 1.5" \
        "set style line 4 lc rgb \"#8e44ad\" lw 1.5" \
        "set style line 5 lc rgb \"#1f5fbf\" lw 1.5 dt 2" \
        "set style line 6 lc rgb \"#c0392b\" lw 1.5 dt 2" \
        "set style line 9 lc rgb \"#606060\" lw 1 dt 3" \
    ] \n]\n
}

# gnuplot warns and still writes a picture when a curve has no points, so a
# warning counts as a failure. The picture is drawn aside and replaces the
# old one only when it is good.
proc gnuplot {name script} {
    file mkdir $::work/gnuplot
    set path $::work/gnuplot/$name.gp
    set drawn $::work/gnuplot/amidra_$name.png
    set png $::pictures/amidra_$name.png
    file delete -force $drawn
    write_text $path [string map [list @OUTPUT@ $drawn] $script]
    if {[catch {exec gnuplot $path 2>@1} output] || [regexp -nocase {warning|error} $output]} {
        error "gnuplot failed on $path:\n    [first_lines $output 6]"
    }
    if {![file exists $drawn] || [file size $drawn] == 0} {
        error "gnuplot wrote no picture from $path"
    }
    file rename -force $drawn $png
    puts [format "%-32s %6.1f kB" $png [expr {[file size $png] / 1024.0}]]
}

# ----------------------------------------------------------------------------
# Step response and supply current
# ----------------------------------------------------------------------------

proc step_run {plot corner range} {
    set level [dict get $::levels $range]
    simulation $plot step_${corner}_$range step $corner --at rng=$level --samples 0
}

set step_lines {
    "set wr_singlescale"
    "wrdata wave.txt v(top) i(vdd) i(vld)"
    "echo plot_half_period = $&half_period"
}

proc slowest_corner {range} {
    set slowest ""
    foreach corner $::corners {
        set settle [simulation_figure step_${corner}_$range settle_ns]
        if {$slowest eq "" || $settle > $worst} {
            set slowest $corner
            set worst $settle
        }
    }
    return $slowest
}

# The rising edge starts at one half period, the falling edge at two, and
# the run ends at three. Each edge's final value is its last sample before
# the next edge. A twentieth of a half period before each edge is kept for
# the quiescent current.
proc edge_files {name} {
    if {[info exists ::edges($name)]} {
        return $::edges($name)
    }
    set log [read_text $::work/$name/wave/run.log]
    if {![regexp -line {^plot_half_period = (\S+)} $log -> half]
            || ![string is double -strict $half]} {
        error "no half period in $::work/$name/wave/run.log"
    }
    set rows [read_rows $::work/$name/wave/wave.txt 4]

    set files [dict create]
    foreach {edge start} [list rise $half fall [expr {2 * $half}]] {
        set stop [expr {$start + $half * (1 - 1e-9)}]
        set before [expr {$start - $half / 20}]
        set inside {}
        foreach row $rows {
            set time [lindex $row 0]
            if {$time >= $before && $time <= $stop} {
                lappend inside $row
            }
        }
        if {[llength $inside] < 20} {
            error "fewer than 20 samples on the $edge edge of $name"
        }
        set final [lindex $inside end 1]
        set lines [lmap row $inside {
            lassign $row time top supply load
            list [format %.4f [expr {($time - $start) * 1e9}]] $top \
                [format %.6g [expr {max(abs($top - $final) * 1e3, 1e-5)}]] \
                [format %.4f [expr {-$supply * 1e6}]] \
                [format %.4f [expr {$load * 1e6}]]
        }]
        set path $::work/data/${name}_$edge.txt
        write_rows $path $lines
        dict set files $edge $path
    }
    set ::edges($name) $files
    return $files
}

proc plot_step {} {
    set script [preamble 640 400]
    append script "set multiplot layout 1,2 title \"Settling of the sampled node, 0.75 to 1.05 V and back\"\n"
    append script "set logscale y\nset format y \"10^{%L}\"\nset yrange \[1e-3:1e3\]\n"
    append script "set xlabel \"Time from edge (ns)\"\nset ylabel \"|v(top) - final value| (mV)\"\n"
    append script "set key top right\n"
    append script "set label 1 \"0.1 %\" at graph 0.95, first [expr {$::band_mv * 2}] right font \",8\"\n"
    foreach {range level label} $::ranges {
        set worst 0
        set parts {}
        set style 1
        foreach corner [list tt $::slowest($range)] {
            set name  step_${corner}_$range
            set worst [expr {max($worst, [simulation_figure $name settle_ns])}]
            set files [edge_files $name]
            lappend parts [format {"%s" using 1:3 with lines ls %d title "%s rising" noenhanced} \
                [dict get $files rise] $style $corner]
            lappend parts [format {"%s" using 1:3 with lines ls %d title "%s falling" noenhanced} \
                [dict get $files fall] [expr {$style + 4}] $corner]
            incr style
        }
        lappend parts "$::band_mv with lines ls 9 notitle"
        append script "set title \"[string totitle $label 0 0]\"\n"
        append script "set xrange \[0:[nice_ceiling [expr {1.5 * $worst}]]\]\n"
        append script "plot [join $parts {, }]\n"
    }
    append script "unset multiplot\n"
    gnuplot step $script
}

proc plot_supply {} {
    set name  step_tt_fast
    set files [edge_files $name]
    set xmax  [nice_ceiling [expr {1.5 * [simulation_figure $name settle_ns]}]]

    set script [preamble 640 400]
    append script "set multiplot layout 1,2 title \"Supply and load current, fast range step at tt\"\n"
    append script "set xlabel \"Time from edge (ns)\"\nset ylabel \"Current (µA)\"\n"
    append script "set xrange \[[expr {-$xmax / 10}]:$xmax\]\nset key top right\n"
    foreach {edge title} {rise "Rising edge, 0.75 to 1.05 V" fall "Falling edge, 1.05 to 0.75 V"} {
        set path [dict get $files $edge]
        append script "set title \"$title\"\n"
        append script [format {plot "%s" using 1:4 with lines ls 1 title "VDD pin", "%s" using 1:5 with lines ls 2 title "load, i(vld)"} $path $path]\n
    }
    append script "unset multiplot\n"
    gnuplot supply $script
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

set loop_lines {
    "let plot_gain_db = db(loop_gain)"
    "let plot_phase_deg = 180/pi*cph(loop_gain)"
    "set wr_singlescale"
    "wrdata wave.txt plot_gain_db plot_phase_deg"
}

proc plot_loop {} {
    set gain  {}
    set phase {}
    set style 1
    foreach {range level label} $::ranges {
        set name loop_tt_$range
        set path $::work/$name/wave/wave.txt
        read_rows $path 3
        set ugf [simulation_figure $name ugf_mhz]
        set pm  [simulation_figure $name pm_deg]
        set title [format "%s, UGF %.3g MHz, PM %.1f°" $label $ugf $pm]
        lappend gain  [format {"%s" using 1:2 with lines ls %d title "%s" noenhanced} $path $style $title]
        lappend phase [format {"%s" using 1:3 with lines ls %d notitle} $path $style]
        incr style
    }

    set script [preamble 640 400]
    append script "set multiplot layout 2,1 title \"Loop gain at 0.9 V into 10 pF, switch closed, tt\"\n"
    append script "set logscale x\nset format x \"10^{%L}\"\nset xrange \[1:2e9\]\n"
    append script "set ylabel \"Gain (dB)\"\nset key bottom left\n"
    append script "plot [join $gain {, }], 0 with lines ls 9 notitle\n"
    append script "set xlabel \"Frequency (Hz)\"\nset ylabel \"Phase (°)\"\n"
    append script "set yrange \[-360:0\]\nset ytics 90\nunset key\n"
    append script "plot [join $phase {, }], -180 with lines ls 9 notitle\n"
    append script "unset multiplot\n"
    gnuplot loop $script
}

# ----------------------------------------------------------------------------
# Output current law
# ----------------------------------------------------------------------------

# The model bench leaves one table for each range in its run folder, with the
# columns vd_mV, iout_transistor_uA and iout_model_uA.
proc plot_transfer {{folder ""}} {
    set run model_tt
    if {$folder eq ""} {
        set folder $::work/$run/spec/model/tt
    }
    set script [preamble 640 400]
    append script "set multiplot layout 1,2 title \"Output current against differential input, tt\"\n"
    append script "set xlabel \"Differential input (mV)\"\nset ylabel \"Output current (µA)\"\n"
    append script "set key top left\n"
    foreach {range level label} $::ranges {
        if {[catch {read_rows $folder/transfer_$range.txt 3} rows]} {
            if {[dict exists $::simulations $run]} {
                append rows "\n    signoff sim of the model bench:\n    " \
                    [first_lines [dict get $::simulations $run output] 6]
            }
            error $rows
        }
        set path $::work/data/transfer_$range.txt
        write_rows $path $rows
        append script "set title \"[string totitle $label 0 0]\"\n"
        append script [format {plot "%s" using 1:2 with lines ls 1 title "transistors", "%s" using 1:3 with lines ls 6 title "model"} $path $path]\n
    }
    append script "unset multiplot\n"
    gnuplot transfer $script
}

# ----------------------------------------------------------------------------
# Switch on-resistance
# ----------------------------------------------------------------------------

set ron_lines {
    "set wr_singlescale"
    "wrdata wave.txt ron"
}

proc plot_ron {} {
    set parts {}
    foreach corner $::corners style {1 2 3 4} point {7 5 9 13} {
        set path $::work/ron_$corner/wave/wave.txt
        read_rows $path 2
        lappend parts [format {"%s" using 1:2 with linespoints ls %d pt %d ps 0.8 title "%s" noenhanced} \
            $path $style $point $corner]
    }
    set script [preamble 640 400]
    append script "set title \"Sampling switch on-resistance\"\n"
    append script "set xlabel \"Input (V)\"\nset ylabel \"On-resistance (Ω)\"\n"
    append script "set xrange \[0.75:1.05\]\nset yrange \[0:*\]\nset key bottom right\n"
    append script "plot [join $parts {, }]\n"
    gnuplot ron $script
}

# ----------------------------------------------------------------------------
# Output noise
# ----------------------------------------------------------------------------

# The noise bench's first noise analysis holds the spectrum, read right
# after the analysis because its measurement destroys both noise plots
set noise_lines {
    "after ^noise "
    "setplot noise1"
    "set wr_singlescale"
    "wrdata wave.txt onoise_spectrum"
    "setplot noise2"
}

proc plot_noise {} {
    set parts {}
    set style 1
    foreach {range level label} $::ranges {
        set path $::work/noise_tt_$range/wave/wave.txt
        read_rows $path 2
        lappend parts [format {"%s" using 1:($2*1e9) with lines ls %d title "%s"} $path $style $label]
        incr style
    }
    set script [preamble 640 400]
    append script "set title \"Output noise density at the sampled node, tt\"\n"
    append script "set logscale xy\nset format xy \"10^{%L}\"\n"
    append script "set xlabel \"Frequency (Hz)\"\nset ylabel \"Noise density (nV/√Hz)\"\n"
    append script "set key top right\n"
    append script "plot [join $parts {, }]\n"
    gnuplot noise $script
}

# ----------------------------------------------------------------------------
# Wake from power-down
# ----------------------------------------------------------------------------

# the second transient of the off testbench, where EN rises at on_time
set wake_lines {
    "set wr_singlescale"
    "wrdata wave.txt v(out) i(vdd)"
    "echo plot_on_time = $&on_time"
}

# time from EN rising (us), distance from the final value (mV) and the VDD
# pin current (uA). The current is averaged over two samples, because the
# trapezoidal rule makes the current of the supply-side capacitors alternate
# from one time step to the next.
proc wake_file {name} {
    set log [read_text $::work/$name/wave/run.log]
    if {![regexp -line {^plot_on_time = (\S+)} $log -> start]
            || ![string is double -strict $start]} {
        error "no EN rising time in $::work/$name/wave/run.log"
    }
    set rows [read_rows $::work/$name/wave/wave.txt 3]
    set final [lindex $rows end 1]
    set lines {}
    set previous ""
    foreach row $rows {
        lassign $row time out supply
        if {$time >= $start - 0.2e-6 && $previous ne ""} {
            lappend lines [list [format %.5f [expr {($time - $start) * 1e6}]] \
                [format %.6g [expr {max(abs($out - $final) * 1e3, 1e-5)}]] \
                [format %.4f [expr {-($supply + $previous) / 2 * 1e6}]]]
        }
        set previous $supply
    }
    if {[llength $lines] < 20} {
        error "fewer than 20 samples after EN rises in $name"
    }
    set path $::work/data/$name.txt
    write_rows $path $lines
    return $path
}

proc plot_wake {} {
    set script [preamble 640 400]
    append script "set multiplot layout 1,2 title \"Wake from power-down at tt, EN rising at 0\"\n"
    append script "set xlabel \"Time from EN rising (µs)\"\nset key top right\n"
    set style 1
    set distance {}
    set current {}
    foreach {range level label} $::ranges {
        set path [wake_file off_tt_$range]
        lappend distance [format {"%s" using 1:2 with lines ls %d title "%s"} $path $style $label]
        lappend current  [format {"%s" using 1:3 with lines ls %d title "%s"} $path $style $label]
        incr style
    }
    lappend distance "$::band_mv with lines ls 9 notitle"
    append script "set title \"Distance of OUT from its final value\"\n"
    append script "set logscale y\nset format y \"10^{%L}\"\nset yrange \[1e-3:1e3\]\n"
    append script "set ylabel \"|v(out) - final value| (mV)\"\nset xrange \[-0.2:12\]\n"
    append script "plot [join $distance {, }]\n"
    append script "set title \"VDD pin current, two-sample average\"\nunset logscale y\nset format y \"%g\"\nset yrange \[*:*\]\n"
    append script "set ylabel \"Current (µA)\"\n"
    append script "plot [join $current {, }]\n"
    append script "unset multiplot\n"
    gnuplot wake $script
}

# ----------------------------------------------------------------------------
# Layout picture
# ----------------------------------------------------------------------------

proc plot_layout {} {
    set gds build/layout/amidra.gds
    if {![file exists $gds]} {
        error "no $gds; run make layout"
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set; it names the Python that has the klayout module"
    }
    set png doc/amidra_layout.png
    if {[catch {exec $::env(PYTHON_EXE) scripts/layout_png.py $gds $png 2>@1} output]} {
        error "scripts/layout_png.py failed:\n    [first_lines $output 6]"
    }
    puts [format "%-32s %6.1f kB" $png [expr {[file size $png] / 1024.0}]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set levels [dict create]
foreach {range level label} $ranges {
    dict set levels $range $level
}

proc main {wanted} {
    set ::failed [dict create]
    set start [clock seconds]

    if {[auto_execok gnuplot] eq ""} {
        puts stderr "plots: gnuplot not found; install gnuplot-nox, which has the pngcairo terminal"
        exit 1
    }
    foreach plot $wanted {
        if {$plot ni $::plots} {
            puts stderr "plots: unknown plot $plot; choose from $::plots"
            exit 1
        }
    }
    file mkdir $::work/data $::pictures

    # signoff runs
    foreach plot $wanted {
        switch $plot {
            step {
                foreach {range level label} $::ranges {
                    foreach corner $::corners {
                        step_run step $corner $range
                    }
                }
            }
            supply {
                step_run supply tt fast
            }
            wake {
                foreach {range level label} $::ranges {
                    simulation wake off_tt_$range off tt --at rng=$level --at iopen=0 --samples 0
                }
            }
            loop {
                foreach {range level label} $::ranges {
                    simulation loop loop_tt_$range loop tt --at rng=$level \
                        --at vcm=0.9 --at cload=10p --at sample=1 --samples 0
                }
            }
            ron {
                foreach corner $::corners {
                    simulation ron ron_$corner ron $corner --samples 0
                }
            }
            noise {
                foreach {range level label} $::ranges {
                    simulation noise noise_tt_$range noise tt --at rng=$level --samples 0
                }
            }
            transfer {
                simulation transfer model_tt model tt
            }
        }
    }
    run_simulations

    # waveform runs
    foreach plot $wanted {
        if {[failed $plot]} {
            continue
        }
        switch $plot {
            step {
                foreach {range level label} $::ranges {
                    if {[catch {slowest_corner $range} slowest]} {
                        fail step $slowest
                        break
                    }
                    set ::slowest($range) $slowest
                    puts "slowest corner, $label: $slowest"
                    foreach corner [list tt $slowest] {
                        waveform step step_${corner}_$range $::step_lines
                    }
                }
            }
            supply {
                waveform supply step_tt_fast $::step_lines
            }
            wake {
                foreach {range level label} $::ranges {
                    waveform wake off_tt_$range $::wake_lines
                }
            }
            loop {
                foreach {range level label} $::ranges {
                    waveform loop loop_tt_$range $::loop_lines
                }
            }
            ron {
                foreach corner $::corners {
                    waveform ron ron_$corner $::ron_lines
                }
            }
            noise {
                foreach {range level label} $::ranges {
                    waveform noise noise_tt_$range $::noise_lines
                }
            }
        }
    }
    run_waveforms

    # pictures
    foreach plot $wanted {
        if {[failed $plot]} {
            continue
        }
        if {[catch {plot_$plot} message]} {
            fail $plot $message
        }
    }

    puts "plots: [expr {[clock seconds] - $start}] s"
    if {[dict size $::failed] > 0} {
        puts stderr "plots: not made: [join [dict keys $::failed] {, }]"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main [expr {$argc > 0 ? $argv : $plots}]
}
