# ============================================================================
# amidra.tcl -- AMIDRA layout from the PDK device generators
# ============================================================================

if {[tech name] ne "sky130A"} {
    source $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
}
set root  [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build layout]
file mkdir $build
cd $build
foreach stale [glob -nocomplain *.mag *.gds] { file delete $stale }

# ----------------------------------------------------------------------------
# Drawing helpers, all in microns
# ----------------------------------------------------------------------------

proc grid {v} {
    expr {round($v / 0.005) * 0.005}
}

proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] { format %.3fum [grid $v] }]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Half sizes (x, y) of the lower metal pad, the upper metal pad and the cut.
# Metals are painted before the cut, because paint order decides which type
# survives where a contact and its own metal overlap.
array set via_rule {
    via1 {m1 0.13 0.16 m2 0.13 0.16 0.13}
    via2 {m2 0.14 0.19 m3 0.17 0.17 0.14}
    via3 {m3 0.16 0.19 m4 0.17 0.17 0.16}
}

proc via {cut x y} {
    global via_rule
    lassign $via_rule($cut) lower lower_x lower_y upper upper_x upper_y half
    set x [grid $x]
    set y [grid $y]
    rect $lower [expr {$x - $lower_x}] [expr {$y - $lower_y}] [expr {$x + $lower_x}] [expr {$y + $lower_y}]
    rect $upper [expr {$x - $upper_x}] [expr {$y - $upper_y}] [expr {$x + $upper_x}] [expr {$y + $upper_y}]
    rect $cut   [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { via via1 $x $y }
proc via2 {x y} { via via2 $x $y }
proc via3 {x y} { via via3 $x $y }

# labelled port on a rect of one metal
proc pin_rect {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Device cells from the PDK generators
# ----------------------------------------------------------------------------

# Each device is its own cell, drawn about its origin. ring(CELL) holds the
# centre line of the generator's guard ring (its FIXED_BBOX property), or the
# cell's extent where no ring was drawn. core(CELL) holds the box of the core
# layer (gate, resistor body or MIM plate), measured because the generator
# shifts a device off centre when one row of gate contacts is left out.
proc device {cell kind params layer} {
    global ring core
    load $cell
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $cell
    select top cell
    if {[catch {property FIXED_BBOX} fixed] || $fixed eq ""} {
        set fixed [box values]
    }
    set ring($cell) [lmap v $fixed { magic::i2u $v }]
    select clear
    select area $layer
    set core($cell) [lmap v [select bbox] { magic::i2u $v }]
    select clear
}

# Places a device cell with its origin at x, y in the cell being edited, and
# keeps its core box and origin in that cell's coordinates. The instance
# name is given so that several copies of one device cell can be placed.
proc place {cell instance x y} {
    global at core placed
    set at($instance) [list $x $y]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $instance
    lassign $core($cell) x1 y1 x2 y2
    set placed($instance) [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# ----------------------------------------------------------------------------
# Terminals of a placed device
# ----------------------------------------------------------------------------

# Finger pitch of a generated MOS. A gate under 0.185 um keeps the pitch of
# a 0.185 um one.
proc pitch {l} {
    expr {2 * ceil(max($l, 0.185) / 0.01) * 0.005 + 0.29}
}

# x of diffusion strip k (0 .. nf); even strips are drains, odd ones sources
proc strip {instance l k} {
    global placed
    expr {[lindex $placed($instance) 0] + $l / 2.0 + ($k - 0.5) * [pitch $l]}
}

# x of the gate of finger i
proc finger {instance l i} {
    global placed
    expr {[lindex $placed($instance) 0] + $l / 2.0 + $i * [pitch $l]}
}

# y of the top and bottom gate contact rows (gap 0.275 nfet, 0.32 pfet)
proc gates {instance gap} {
    global placed
    lassign $placed($instance) x1 y1 x2 y2
    list [expr {$y2 + $gap}] [expr {$y1 - $gap}]
}

# x of resistor segment j and y of its top and bottom end contacts
proc segment {instance j} {
    global placed
    expr {[lindex $placed($instance) 0] + 0.345 + $j * 1.17}
}
proc ends {instance} {
    global placed
    lassign $placed($instance) x1 y1 x2 y2
    list [expr {$y2 + 1.0775}] [expr {$y1 - 1.0775}]
}

# ============================================================================
# Bias block
# ============================================================================

# ----------------------------------------------------------------------------
# Local helpers
# ----------------------------------------------------------------------------

# Places a device cell so that its core's lower-left corner lands on x, y.
proc bias_put {cell instance x y} {
    global core
    lassign $core($cell) x1 y1
    place $cell $instance [expr {$x - $x1}] [expr {$y - $y1}]
}

# half width of the met1 pad over one gate contact
proc bias_pad {l} {
    expr {max($l / 2.0 - 0.02, 0.145)}
}

# Ties strip k to the gate pad of finger f: the strip runs from the channel
# edge to the pad row, and one rectangle bridges the 0.05 um gap.
proc bias_tie {instance l k f gate edge} {
    set x   [strip $instance $l $k]
    set pad [finger $instance $l $f]
    set h   [bias_pad $l]
    vwire m1 $x $edge $gate 0.23
    rect m1 [expr {min($x - 0.115, $pad - $h)}] [expr {$gate - 0.115}] \
            [expr {max($x + 0.115, $pad + $h)}] [expr {$gate + 0.115}]
}

# Extends a gate pad sideways to x, where a via clears the strips.
proc bias_reach {instance l f gate x} {
    set pad [finger $instance $l $f]
    set h   [bias_pad $l]
    rect m1 [expr {min($x - 0.13, $pad - $h)}] [expr {$gate - 0.115}] \
            [expr {max($x + 0.13, $pad + $h)}] [expr {$gate + 0.115}]
}

# mid-height of a placed device's channel
proc bias_mid {instance} {
    global placed
    lassign $placed($instance) x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

proc draw_bias {} {
    global placed core bias_size bias_pin

    # ------------------------------------------------------------------------
    # Device cells
    # ------------------------------------------------------------------------

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    device bias_mirror    $nfet {w 2    l 2    nf 22 botc 0 guard 0} nfet
    device bias_mirror_b  $nfet {w 2    l 2    nf 22 topc 0 guard 0} nfet
    device bias_sink      $nfet {w 2    l 2          botc 0 guard 0} nfet
    device bias_casn_lo   $nfet {w 0.42 l 8          botc 0 guard 0} nfet
    device bias_casn_hi   $nfet {w 1.1  l 8          botc 0 guard 0} nfet
    device bias_switch    $nfet {w 1    l 0.5        botc 0 guard 0} nfet
    device bias_switch2   $nfet {w 1    l 0.5  nf 2  botc 0 guard 0} nfet
    device bias_invn      $nfet {w 0.42 l 0.15       botc 0 guard 0} nfet
    device bias_pdn       $nfet {w 0.42 l 0.5        botc 0 guard 0} nfet
    device bias_stack     $pfet {w 8    l 1    nf 6  topc 0 guard 0} pfet
    device bias_casp_lo   $pfet {w 2.2  l 8          topc 0 guard 0} pfet
    device bias_casp_hi   $pfet {w 0.55 l 1.5        topc 0 guard 0} pfet
    device bias_invp      $pfet {w 1    l 0.15       topc 0 guard 0} pfet
    device bias_pdp       $pfet {w 1    l 0.5        topc 0 guard 0} pfet
    device bias_clamp_p   $pfet {w 1    l 0.5  nf 2  topc 0 guard 0} pfet

    # 40 x 25.6 keeps the 1024 um2 of the plate within the block's height
    device bias_casp_c    sky130_fd_pr__cap_mim_m3_1 {w 40 l 25.6} mimcap

    # A copy left on disk by an earlier build is cleared before drawing.
    load amidra_bias
    area -100 -100 200 200
    select area
    delete
    select clear
    box values 0 0 0 0

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------

    set width  57.5
    set height 30.0

    set ring_left  1.5
    set array_x    2.2
    set array_w    [expr {22 * 2 + 21 * ([pitch 2] - 2)}]
    set ring_right [expr {$array_x + $array_w + 0.7}]

    # Substrate taps below, between and above the two row pairs. The bottom
    # one is raised to 0.6, so that its diffusion stays 0.5 um inside the
    # outline.
    set tap0 0.6
    set tap1 6.605
    set tap2 12.415

    # NMOS band over the array, tops aligned; PMOS band in one n-well
    set ntop   14.8
    set ngate  [expr {$ntop + 0.275}]
    set ptop   28.85
    set well   {1.5 19.85 42.3 29.5}

    # Channel between the bands, met1 tracks. EN and PD_B share one, EN left
    # of the enable decode and PD_B right of it.
    array set track {
        FAST 15.7  FAST_B 16.2  VBN 16.7  VBNC 17.2
        VBP  17.7  VBPC   18.2  CDSEG 18.7
        EN   19.2  PD_B   19.2  PD    19.7
    }

    # right-hand column: met1 buses from the array into the range switches,
    # then met2 verticals out to the ports
    array set bus {B 54.09  C 54.88  S 55.78  P 56.57}
    array set column {
        PD_B 51.0  PD   51.6  FAST_B 52.2  FAST 52.8
        VBNC 53.4  VBPC 54.09 VBN    55.2  VBP  56.57
    }
    array set port_y {
        VBP  18.8  VBN  20.0  VBPC   21.2  VBNC 22.4
        FAST 23.6  FAST_B 24.8  PD   26.0  PD_B 27.2
    }

    # FAST drop to the switch gates, between buses B and C
    set fast_drop [expr {($bus(B) + $bus(C)) / 2.0 + 0.02}]

    # left-hand column
    set ibias_x  0.6
    set ibias_y  6.45
    set rng_x    2.2
    set rng_y    22.0
    set fast_b_x 3.7

    # risers of the VBNC diodes, the casn_d_sw gate and casp_d_seg
    set vbnc_x   10.0
    set gate_x   27.9
    set cdseg_x  50.0

    # ------------------------------------------------------------------------
    # Mirror array
    # ------------------------------------------------------------------------

    # Each row holds 20 unit fingers between two dummies. A letter is one
    # drain strip shared by two units: I reference (IBIAS), P VBP, S
    # master_seg, B VBPC, C casp_seg. Row r3 is shifted by one strip, so its
    # end strips are single units of B and C, which makes both counts odd.
    set rows {
        r1 bias_mirror   1.15  top    normal  SCSISPSCSC
        r2 bias_mirror_b 4.25  bottom normal  CSCSPSISCS
        r3 bias_mirror   6.96  top    shifted SCSSBISCS
        r4 bias_mirror_b 10.06 bottom normal  SCSISSPSCS
    }
    set track_offset {S 0.4 C 1.0 P 1.6 B 1.6}

    foreach {row cell base side kind pattern} $rows {
        bias_put $cell $row $array_x $base
        lassign $placed($row) x1 y1 x2 y2
        if {$side eq "top"} {
            set gate [expr {$y2 + 0.275}]
            set edge $y2
            set source_edge $y1
            set tap [expr {$base < $tap1 ? $tap0 : $tap1}]
        } else {
            set gate [expr {$y1 - 0.275}]
            set edge $y1
            set source_edge $y2
            set tap [expr {$base < $tap1 ? $tap1 : $tap2}]
        }

        # net of each diffusion strip, V for VSS
        set nets {}
        for {set k 0} {$k <= 22} {incr k} {
            if {$kind eq "normal"} {
                if {$k % 2 == 1 || $k == 0 || $k == 22} {
                    lappend nets V
                } else {
                    lappend nets [string index $pattern [expr {($k - 2) / 2}]]
                }
            } elseif {$k <= 1} {
                lappend nets B
            } elseif {$k >= 21} {
                lappend nets C
            } elseif {$k % 2 == 0} {
                lappend nets V
            } else {
                lappend nets [string index $pattern [expr {($k - 3) / 2}]]
            }
        }

        # gate strap over the active fingers
        rect m1 [expr {[finger $row 2 1] - 0.98}] [expr {$gate - 0.115}] \
                [expr {[finger $row 2 20] + 0.98}] [expr {$gate + 0.115}]

        # Dummy gates are tied to their outer strip, so that every terminal
        # of a dummy sits on one net and LVS drops it.
        bias_tie $row 2 0 0 $gate $edge
        bias_tie $row 2 22 21 $gate $edge

        array unset first
        for {set k 0} {$k <= 22} {incr k} {
            set net [lindex $nets $k]
            set x [strip $row 2 $k]
            switch $net {
                V { vwire m1 $x $source_edge $tap 0.23 }
                I { vwire m1 $x $edge $gate 0.23 }
                default {
                    set y [expr {$base + [dict get $track_offset $net]}]
                    via1 $x $y
                    if {![info exists first($net)]} { set first($net) $x }
                }
            }
        }

        # drain tracks in met2 out to the right-hand buses
        foreach net [array names first] {
            set y [expr {$base + [dict get $track_offset $net]}]
            hwire m2 $y $first($net) $bus($net) 0.3
            via1 $bus($net) $y
            lappend bus_ends($net) $y
        }

        # reference gate out to the IBIAS bus on the left
        set x [finger $row 2 1]
        via1 $x $gate
        hwire m2 $gate $ibias_x $x 0.3
        lappend ibias_ends $gate
    }
    vwire m2 $ibias_x [tcl::mathfunc::min {*}$ibias_ends] \
                      [tcl::mathfunc::max {*}$ibias_ends] 0.3

    # ------------------------------------------------------------------------
    # Substrate ring around the array
    # ------------------------------------------------------------------------

    area $ring_left $tap0 $ring_right $tap2
    sky130::subconn_guard_draw
    foreach y [list $tap0 $tap1 $tap2] {
        area $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
        if {$y == $tap1} { sky130::subconn_draw }
        area [expr {$ring_left + 0.3}] [expr {$y - 0.085}] \
             [expr {$ring_right - 0.3}] [expr {$y + 0.085}]
        sky130::mcon_draw horz
        hwire m1 $y $ring_left [expr {$ring_left + 0.5}] 0.23
    }
    area [expr {$ring_left - 0.085}] [expr {$tap0 + 0.3}] \
         [expr {$ring_left + 0.085}] [expr {$tap2 - 0.3}]
    sky130::mcon_draw vert
    vwire m1 $ring_left $tap0 $tap2 0.23

    # The top tap runs on under the range switches without met1, which the
    # buses cross there. Its area stops 0.62 um short of the right edge,
    # because subconn_draw grows the diffusion by 0.12 um.
    area [expr {$ring_right + 0.4}] [expr {$tap2 - 0.085}] [expr {$width - 0.62}] [expr {$tap2 + 0.085}]
    sky130::subconn_draw
    rect psd $ring_right [expr {$tap2 - 0.085}] [expr {$ring_right + 0.5}] [expr {$tap2 + 0.085}]
    rect li  $ring_right [expr {$tap2 - 0.085}] [expr {$ring_right + 0.5}] [expr {$tap2 + 0.085}]

    # ------------------------------------------------------------------------
    # NMOS band: decode, sink diode, VBNC diodes, clamps, range switches
    # ------------------------------------------------------------------------

    # The IBIAS clamp sits by the IBIAS bus, left of the range decode. The
    # enable decode and the clamps of the bias lines sit in both bands right
    # of the VBNC and VBPC diodes, with each NMOS under its PMOS.
    bias_put bias_switch  clamp_ib  0.95  [expr {$ntop - 1}]
    bias_put bias_invn    inv_b_n   2.825 [expr {$ntop - 0.42}]
    bias_put bias_invn    inv_n     4.325 [expr {$ntop - 0.42}]
    bias_put bias_sink    sink_d    6.0   [expr {$ntop - 2}]
    bias_put bias_casn_lo casn_d_lo 9.5   [expr {$ntop - 0.42}]
    bias_put bias_casn_hi casn_d_hi 19.0  [expr {$ntop - 1.1}]
    bias_put bias_switch  casn_d_sw 28.5  [expr {$ntop - 1}]
    bias_put bias_pdn     pd_n      36.5  [expr {$ntop - 0.42}]
    bias_put bias_pdn     pdb_n     38.1  [expr {$ntop - 0.42}]
    bias_put bias_switch2 clamp_n   39.6  [expr {$ntop - 1}]
    bias_put bias_switch2 casp_sw   [expr {$bus(B) - 0.645}] [expr {$ntop - 1}]
    bias_put bias_switch  master_sw [expr {$bus(S) + 0.145}] [expr {$ntop - 1}]

    # sources down to the tap row
    foreach {instance l k} {
        clamp_ib 0.5 1  inv_b_n 0.15 1  inv_n 0.15 0  sink_d 2 1  casn_d_lo 8 1
        casn_d_hi 8 0   pd_n 0.5 1      pdb_n 0.5 0   clamp_n 0.5 1
    } {
        vwire m1 [strip $instance $l $k] [lindex $placed($instance) 1] $tap2 0.23
    }

    # diodes
    bias_tie sink_d 2 0 0 $ngate $ntop
    bias_tie casn_d_lo 8 0 0 $ngate $ntop
    hwire m1 $ngate [finger casn_d_lo 8 0] [finger casn_d_hi 8 0] 0.23

    # casn_d_seg between the long diode and its switch
    set y [bias_mid casn_d_sw]
    hwire m1 $y [strip casn_d_hi 8 1] [strip casn_d_sw 0.5 0] 0.23

    # range switch gates
    set h [bias_pad 0.5]
    rect m1 [expr {[finger casp_sw 0.5 0] - $h}] [expr {$ngate - 0.115}] \
            [expr {[finger master_sw 0.5 0] + $h}] [expr {$ngate + 0.115}]
    vwire m1 $fast_drop $ngate $track(FAST) 0.26

    # The array buses run up in met1 into the switch strips from below.
    foreach net {S C B P} {
        vwire m1 $bus($net) [tcl::mathfunc::min {*}$bus_ends($net)] \
                            [expr {$ntop - 0.5}] 0.26
    }

    # casp_d_seg leaves the pair to the left in met1
    set y [bias_mid casp_sw]
    hwire m1 $y $cdseg_x [strip casp_sw 0.5 0] 0.26

    # ------------------------------------------------------------------------
    # PMOS band: decode, source lines, VBPC diodes
    # ------------------------------------------------------------------------

    bias_put bias_invp    inv_b_p   2.825 [expr {$ptop - 1}]
    bias_put bias_invp    inv_p     4.325 [expr {$ptop - 1}]
    bias_put bias_stack   stack_a   6.0   [expr {$ptop - 8}]
    bias_put bias_stack   stack_b   15.0  [expr {$ptop - 8}]
    bias_put bias_casp_lo casp_d_lo 24.0  [expr {$ptop - 2.2}]
    bias_put bias_casp_hi casp_d_hi 33.5  [expr {$ptop - 0.55}]
    bias_put bias_pdp     pd_p      36.5  [expr {$ptop - 1}]
    bias_put bias_pdp     pdb_p     38.1  [expr {$ptop - 1}]
    bias_put bias_clamp_p clamp_p   39.6  [expr {$ptop - 1}]

    # n-well ring, tapped to VDD along its top
    lassign $well wx1 wy1 wx2 wy2
    area $wx1 $wy1 $wx2 $wy2
    sky130::nwell_draw
    area [expr {$wx1 + 0.3}] [expr {$wy2 - 0.085}] [expr {$wx2 - 0.3}] [expr {$wy2 + 0.085}]
    sky130::mcon_draw horz

    # sources up to the ring
    foreach {instance l k} {
        inv_b_p 0.15 1  inv_p 0.15 0  stack_a 1 3  stack_b 1 0  stack_b 1 1
        casp_d_lo 8 1  casp_d_hi 1.5 0  pd_p 0.5 1  pdb_p 0.5 0  clamp_p 0.5 1
    } {
        vwire m1 [strip $instance $l $k] $ptop $wy2 0.23
    }

    # Stack A is sink_p2, sink_p1, master_p1, master_p2 between a VBN dummy
    # and a VBP dummy; stack B is casn_p1 to casn_p4 between a VDD dummy and
    # a VBNC dummy. Each series mid node is a shared strip.
    set pgate  [lindex [gates stack_a 0.32] 1]
    set pedge  [lindex $placed(stack_a) 1]
    set plink  [bias_mid stack_a]
    set h      [bias_pad 1]

    bias_tie stack_a 1 0 0 $pgate $pedge
    foreach k {0 1} { via1 [strip stack_a 1 $k] $plink }
    hwire m2 $plink [strip stack_a 1 0] [strip stack_a 1 1] 0.3
    rect m1 [expr {[finger stack_a 1 1] - $h}] [expr {$pgate - 0.115}] \
            [expr {[strip stack_a 1 6] + 0.115}] [expr {$pgate + 0.115}]
    foreach k {5 6} { vwire m1 [strip stack_a 1 $k] $pedge $pgate 0.23 }

    bias_tie stack_b 1 0 0 $pgate $pedge
    rect m1 [expr {[finger stack_b 1 1] - $h}] [expr {$pgate - 0.115}] \
            [expr {[finger stack_b 1 4] + $h}] [expr {$pgate + 0.115}]
    bias_tie stack_b 1 6 5 $pgate $pedge
    foreach k {5 6} { via1 [strip stack_b 1 $k] $plink }
    hwire m2 $plink [strip stack_b 1 5] [strip stack_b 1 6] 0.3

    # VBPC diode and its switched twin
    set lo_gate [lindex [gates casp_d_lo 0.32] 1]
    set hi_gate [lindex [gates casp_d_hi 0.32] 1]
    bias_tie casp_d_lo 8 0 0 $lo_gate [lindex $placed(casp_d_lo) 1]

    # ------------------------------------------------------------------------
    # Range decode
    # ------------------------------------------------------------------------

    # RNG in on the left, FAST_B from the first pair, FAST from the second
    set nlow [bias_mid inv_b_n]
    set plow [bias_mid inv_b_p]
    set igate_p [lindex [gates inv_b_p 0.32] 1]
    foreach {instance gate x} [list inv_b_n $ngate $rng_x    inv_b_p $igate_p $rng_x \
                                    inv_n   $ngate $fast_b_x inv_p   $igate_p $fast_b_x] {
        bias_reach $instance 0.15 0 $gate $x
        via1 $x $gate
    }
    vwire m2 $rng_x $ngate $igate_p
    vwire m2 $fast_b_x $ngate $igate_p
    rect m2 0 [expr {$rng_y - 0.15}] [expr {$rng_x + 0.13}] [expr {$rng_y + 0.15}]

    set x [strip inv_b_n 0.15 0]
    via1 $x $nlow
    via1 $x $plow
    vwire m2 $x $nlow $plow
    set x [strip inv_n 0.15 1]
    via1 $x $nlow
    via1 $x $plow
    vwire m2 $x $nlow $plow

    # ------------------------------------------------------------------------
    # Enable decode and clamps
    # ------------------------------------------------------------------------

    # EN into pd and PD into pdb, drawn as the range decode. The clamp gates
    # take PD through the gate of pdb_n and PD_B from a riser right of the
    # PMOS clamps.
    set enable_nlow   [bias_mid pd_n]
    set enable_plow   [bias_mid pd_p]
    set enable_gate_p [lindex [gates pd_p 0.32] 1]
    set en_x          [expr {[strip pd_n 0.5 0] - 0.46}]
    set pd_gate_x     [expr {([strip pd_n 0.5 1] + [strip pdb_n 0.5 0]) / 2.0}]
    set pd_b_x        [expr {[strip clamp_p 0.5 2] + 0.46}]
    foreach {instance gate x} [list pd_n  $ngate $en_x       pd_p  $enable_gate_p $en_x \
                                    pdb_n $ngate $pd_gate_x  pdb_p $enable_gate_p $pd_gate_x] {
        bias_reach $instance 0.5 0 $gate $x
    }
    bias_reach clamp_n 0.5 1 $ngate [finger pdb_n 0.5 0]
    bias_reach clamp_p 0.5 0 $enable_gate_p $pd_b_x
    bias_reach clamp_ib 0.5 0 $ngate [finger clamp_ib 0.5 0]

    # IBIAS bus up to its clamp
    set y [bias_mid clamp_ib]
    via1 [strip clamp_ib 0.5 0] $y
    vwire m2 $ibias_x [tcl::mathfunc::max {*}$ibias_ends] $y 0.3

    # ------------------------------------------------------------------------
    # Channel: risers in met2, tracks in met1
    # ------------------------------------------------------------------------

    set risers [list \
        FAST   [strip inv_n 0.15 1]       {} \
        FAST_B [strip inv_b_n 0.15 0]     {} \
        FAST_B $fast_b_x                  {} \
        VBN    [strip sink_d 2 0]         [list $ngate $plink] \
        VBNC   $vbnc_x                    [list $ngate] \
        VBNC   [strip casn_d_sw 0.5 1]    [list [bias_mid casn_d_sw]] \
        VBNC   [strip stack_b 1 6]        [list $plink] \
        VBP    [finger stack_a 1 2]       [list $pgate] \
        VBP    [finger stack_b 1 2]       [list $pgate] \
        VBPC   [expr {[finger casp_d_lo 8 0] - 3}] [list $lo_gate] \
        VBPC   [finger casp_d_hi 1.5 0]   [list $hi_gate] \
        CDSEG  [strip casp_d_hi 1.5 1]    [list [bias_mid casp_d_hi]] \
        FAST   $gate_x                    [list $ngate] \
        CDSEG  $cdseg_x                   [list [bias_mid casp_sw]] \
        PD     [finger clamp_ib 0.5 0]    [list $ngate] \
        EN     $en_x                      [list $ngate $enable_gate_p] \
        PD     [strip pd_n 0.5 0]         [list $enable_nlow $enable_plow] \
        PD     $pd_gate_x                 [list $ngate $enable_gate_p] \
        PD_B   [strip pdb_n 0.5 1]        [list $enable_nlow $enable_plow] \
        PD_B   $pd_b_x                    [list $enable_gate_p] \
        VBNC   [strip clamp_n 0.5 0]      [list [bias_mid clamp_n]] \
        VBN    [strip clamp_n 0.5 2]      [list [bias_mid clamp_n]] \
        VBPC   [strip clamp_p 0.5 0]      [list [bias_mid clamp_p]] \
        VBP    [strip clamp_p 0.5 2]      [list [bias_mid clamp_p]] \
    ]
    bias_reach casn_d_sw 0.5 0 $ngate $gate_x

    foreach {net x ends} $risers {
        foreach y $ends {
            via1 $x $y
            vwire m2 $x $y $track($net)
        }
        via1 $x $track($net)
        lappend reach($net) $x
    }
    foreach net {FAST_B VBN VBNC VBP VBPC FAST PD PD_B} {
        via1 $column($net) $track($net)
        lappend reach($net) $column($net)
    }
    lappend reach(FAST) $fast_drop

    # EN comes in from its port on the left edge
    via1 $ibias_x $track(EN)
    lappend reach(EN) $ibias_x
    foreach net [array names reach] {
        hwire m1 $track($net) [tcl::mathfunc::min {*}$reach($net)] \
                              [tcl::mathfunc::max {*}$reach($net)] 0.3
    }

    # ------------------------------------------------------------------------
    # Right-hand column to the ports
    # ------------------------------------------------------------------------

    foreach net {VBPC VBP} {
        set y [bias_mid casp_sw]
        via1 $column($net) $y
        vwire m2 $column($net) $y $port_y($net)
    }
    foreach net {FAST_B FAST VBNC VBN PD PD_B} {
        vwire m2 $column($net) $track($net) $port_y($net)
    }
    foreach net {VBP VBN VBPC VBNC FAST FAST_B PD PD_B} {
        rect m2 [expr {$column($net) - 0.13}] [expr {$port_y($net) - 0.15}] \
                $width [expr {$port_y($net) + 0.15}]
    }

    # ------------------------------------------------------------------------
    # VBPC capacitor
    # ------------------------------------------------------------------------

    # The plate is centred on the block's height, which keeps its met3 1 um
    # clear of the VDD rail, because the top cell lays that rail on the
    # core's VDD rail. It is flipped so that the contact strip of the bottom
    # plate is on the left and the top plate leaves to the right on met4 for
    # the VBPC port. A met3 tab takes the bottom plate to VDD.
    set vbpc_x 55.5
    lassign $core(bias_casp_c) cx1 cy1 cx2 cy2
    set plate_x [expr {48.0 + $cx1}]
    set plate_y [expr {($height - $cy1 - $cy2) / 2.0}]
    box values 0 0 0 0
    getcell bias_casp_c h child 0 0 parent [format %.3fum $plate_x] [format %.3fum $plate_y]
    identify casp_c
    set plate_left  [expr {$plate_x - $cx2}]
    set plate_right [expr {$plate_x - $cx1}]

    hwire m4 $port_y(VBPC) [expr {$plate_right - 1.0}] [expr {$vbpc_x + 0.17}] 1.0
    via3 $vbpc_x $port_y(VBPC)
    via2 $vbpc_x $port_y(VBPC)
    rect m3 [expr {$vbpc_x - 0.3}] [expr {$port_y(VBPC) - 0.3}] \
            [expr {$vbpc_x + 0.3}] [expr {$port_y(VBPC) + 0.3}]

    set x [expr {$plate_left - 2.5}]
    rect m3 [expr {$x - 0.17}] [expr {$plate_y + $cy2 - 1.0}] [expr {$plate_left - 1.5}] $height
    stack $x [expr {$height - 0.5}]

    # ------------------------------------------------------------------------
    # Rails and ports
    # ------------------------------------------------------------------------

    rect m1 0 0 $width 1.0
    rect m1 0 [expr {$height - 1.0}] $width $height

    # outline and edge port heights for the top cell
    array set bias_size [list width $width height $height]
    array set bias_pin [array get port_y]
    array set bias_pin [list IBIAS $ibias_y RNG $rng_y EN $track(EN)]

    set index 1
    pin_rect VDD m1 0 [expr {$height - 1.0}] 1.0 $height $index
    pin_rect VSS m1 0 0 1.0 1.0 [incr index]
    foreach net {IBIAS RNG EN} {
        pin_rect $net m2 0 [expr {$bias_pin($net) - 0.15}] \
                         0.75 [expr {$bias_pin($net) + 0.15}] [incr index]
    }
    foreach net {VBP VBN VBPC VBNC FAST FAST_B PD PD_B} {
        pin_rect $net m2 [expr {$width - 0.75}] [expr {$port_y($net) - 0.15}] \
                         $width [expr {$port_y($net) + 0.15}] [incr index]
    }
    port VDD use power
    port VSS use ground
    save amidra_bias
}

# ============================================================================
# Input pair and flipped voltage followers
# ============================================================================

# ----------------------------------------------------------------------------
# Mirrored drawing
# ----------------------------------------------------------------------------

# FVF b is FVF a reflected about the centre line of the block. Its routing is
# written once, in the coordinates of side a, and passes through input_x.
proc input_x {side x} {
    global input
    if {$side eq "a"} { return $x }
    expr {$input(width) - $x}
}

proc input_rect {side layer x1 y1 x2 y2} {
    set u [input_x $side $x1]
    set v [input_x $side $x2]
    rect $layer [expr {min($u, $v)}] [expr {min($y1, $y2)}] [expr {max($u, $v)}] [expr {max($y1, $y2)}]
}

proc input_hwire {side layer y x1 x2 {width 0.23}} {
    hwire $layer $y [input_x $side $x1] [input_x $side $x2] $width
}

proc input_vwire {side layer x y1 y2 {width 0.26}} {
    vwire $layer [input_x $side $x] $y1 $y2 $width
}

proc input_via1 {side x y} {
    via1 [input_x $side $x] $y
}

# met2 track ending exactly at x1 and x2, so that it can stop on the edge
proc input_track {side y x1 x2} {
    input_rect $side m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Side b gets the device cell flipped, so that fingers and contact rows
# mirror too (the alternating gate contacts of M4 are not symmetric).
proc input_place {side cell instance x y} {
    global core placed
    if {$side eq "a"} {
        place $cell $instance $x $y
        return
    }
    set x [input_x b $x]
    box values 0 0 0 0
    getcell $cell h child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $instance
    lassign $core($cell) x1 y1 x2 y2
    set placed($instance) [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
}

# ----------------------------------------------------------------------------
# Quad cell: dummy, P pair, Q pair, dummy
# ----------------------------------------------------------------------------

# Strips 0, 1, 3, 5 and 6 carry the shared source, strip 2 the drain of P
# (fingers 1 and 2) and strip 4 the drain of Q (fingers 3 and 4). The dummy
# gates are tied to their outer strips, so each dummy has gate, drain and
# source on the source net and LVS drops it.
proc input_quad_cell {instance row source pdrain pgate qdrain qgate stubs} {
    global input input_level input_contact
    lassign $input_contact($row) contact edge
    set level $input_level($row)

    foreach k {0 1 3 5 6} { via1 [strip $instance 1 $k] [dict get $level $source] }
    via1 [strip $instance 1 2] [dict get $level $pdrain]
    via1 [strip $instance 1 4] [dict get $level $qdrain]

    # dummy gates to the outer strips
    set inner [expr {$edge + ($contact > $edge ? -0.3 : 0.3)}]
    set outer [expr {$contact + ($contact > $edge ? 0.115 : -0.115)}]
    rect m1 [expr {[strip $instance 1 0] - 0.115}] [expr {min($inner, $outer)}] \
            [finger $instance 1 0] [expr {max($inner, $outer)}]
    rect m1 [finger $instance 1 5] [expr {min($inner, $outer)}] \
            [expr {[strip $instance 1 6] + 0.115}] [expr {max($inner, $outer)}]

    # gate straps, one stub each to the INP or INN track
    foreach {first gate} [list 1 $pgate 3 $qgate] stub $stubs {
        hwire m1 $contact [finger $instance 1 $first] [finger $instance 1 [expr {$first + 1}]] 0.23
        set x [finger $instance 1 [expr {$first + $stub}]]
        vwire m1 $x $contact $input($gate)
        via1 $x $input($gate)
    }
}

# ----------------------------------------------------------------------------
# Flipped voltage follower without M3
# ----------------------------------------------------------------------------

proc input_fvf {side} {
    global input input_level ring core placed at
    set x_net  [dict get {a X_A b X_B} $side]
    set y_net  [dict get {a Y_A b Y_B} $side]
    set x_vertical $input(x_column)
    set y_vertical $input(y_column)
    set tap        $input(tap)
    set inner      12.5
    set outer      5.3
    set m5_top     [expr {$input(height) - 1.4}]
    set well_top   [expr {$input(height) - 0.7}]
    set vss_level  2.5

    # XS5 takes the column next to M5, so MB stands inboard of it, clear of
    # the Y riser. XCG fits between the VBN riser and the ring of M4.
    set mb_x       17.5
    set cg_x       9.4
    set cg_y       5.9

    # placement, always worked out on side a
    lassign $ring(input_m4) llx lly urx ury
    input_place $side input_m4 input_m4_$side $inner [expr {$tap - $lly}]
    lassign $ring(input_m5) llx lly urx ury
    input_place $side input_m5 input_m5_$side $outer [expr {$m5_top - $ury}]
    set gd_x [strip input_m5_a 1 1]
    set mls_offset [expr {[lindex $core(input_mls) 0] + 1.0 - 0.5 * [pitch 2]}]
    lassign $ring(input_mls) llx lly urx ury
    input_place $side input_mls input_mls_$side [expr {$gd_x - $mls_offset}] [expr {$tap - $lly}]
    lassign $ring(input_mb) llx lly urx ury
    input_place $side input_mb input_mb_$side $mb_x [expr {$well_top - $ury - 0.5}]
    lassign $ring(input_s5) llx lly urx ury
    input_place $side input_s5 input_s5_$side $inner [expr {$well_top - $ury - 0.5}]
    lassign $core(input_cg) x1 y1 x2 y2
    input_place $side input_cg input_cg_$side [expr {$cg_x - ($x1 + $x2) / 2.0}] [expr {$cg_y - ($y1 + $y2) / 2.0}]

    # M4: drains X on odd strips, sources VSS on even strips
    lassign [gates input_m4_a 0.275] upper lower
    set g_x [expr {[lindex $at(input_m4_a) 0] + [lindex $ring(input_m4) 0]}]
    input_hwire $side m1 $lower $g_x [finger input_m4_a 0.15 4]
    input_hwire $side m1 $upper $g_x [finger input_m4_a 0.15 5]
    input_vwire $side m1 $g_x $lower $upper
    input_via1 $side $g_x $input(G)
    input_track $side $input(G) 0 $g_x

    set x_level [dict get $input_level(2) $x_net]
    foreach k {1 3 5} { input_via1 $side [strip input_m4_a 0.15 $k] $x_level }
    input_track $side $x_level [strip input_m4_a 0.15 1] $x_vertical
    foreach k {0 2 4 6} { input_via1 $side [strip input_m4_a 0.15 $k] $vss_level }
    input_track $side $vss_level [strip input_m4_a 0.15 0] [strip input_m4_a 0.15 6]
    foreach k {0 6} {
        set x [strip input_m4_a 0.15 $k]
        input_vwire $side m2 $x $input(rail) $vss_level
        input_via1 $side $x $input(rail)
    }

    # XCG: drain to the M4 gate column, source down to the rail, gate PD
    input_hwire $side m1 $cg_y [strip input_cg_a 0.15 1] $g_x
    input_vwire $side m1 [strip input_cg_a 0.15 0] $input(rail) $cg_y 0.23
    set gate [lindex [gates input_cg_a 0.275] 0]
    input_vwire $side m1 [finger input_cg_a 0.15 0] $gate $input(PD)
    input_via1 $side [finger input_cg_a 0.15 0] $input(PD)

    # MLS: source down to the rail, gate out to the VBN riser
    lassign $placed(input_mls_a) x1 y1 x2 y2
    input_vwire $side m1 [strip input_mls_a 2 1] $input(rail) $y1 0.23
    set gate [lindex [gates input_mls_a 0.275] 0]
    input_hwire $side m1 $gate [finger input_mls_a 2 0] $input(vbn_x)
    input_vwire $side m1 $input(vbn_x) $gate $input(VBN)
    input_via1 $side $input(vbn_x) $input(VBN)

    # GD runs from the MLS drain up to the M5 sources: met2 across the MLS
    # gate row, met1 past the horizontal tracks, met2 again across the ring
    # and gate row of M5.
    lassign $placed(input_m5_a) x1 y1 x2 y2
    set gd_y [expr {($y1 + $y2) / 2.0}]
    set low  [expr {([lindex $placed(input_mls_a) 1] + [lindex $placed(input_mls_a) 3]) / 2.0}]
    set step [expr {[lindex $at(input_mls_a) 1] + [lindex $ring(input_mls) 3] + 0.34}]
    set high [expr {[lindex $at(input_m5_a) 1] + [lindex $ring(input_m5) 1] - 0.44}]
    input_via1  $side $gd_x $low
    input_vwire $side m2 $gd_x $low $step
    input_via1  $side $gd_x $step
    input_vwire $side m1 $gd_x $step $high
    input_via1  $side $gd_x $high
    input_vwire $side m2 $gd_x $high $gd_y

    # M5: drains D5 over to XS5, sources GD, gate Y
    set d5_y [expr {$gd_y + 1.5}]
    foreach k {0 2 4 6} { input_via1 $side [strip input_m5_a 1 $k] $d5_y }
    input_track $side $d5_y [strip input_m5_a 1 0] [strip input_s5_a 0.5 0]
    foreach k {1 3 5} { input_via1 $side [strip input_m5_a 1 $k] $gd_y }
    input_track $side $gd_y 0 [strip input_m5_a 1 5]
    set gate [lindex [gates input_m5_a 0.275] 1]
    input_hwire $side m1 $gate [finger input_m5_a 1 0] [finger input_m5_a 1 5]
    input_via1 $side [finger input_m5_a 1 5] $gate
    input_track $side $gate [finger input_m5_a 1 5] $y_vertical
    input_via1 $side $y_vertical $gate

    # M5 ring to VSS, past the MLS ring
    set ring_bottom [expr {[lindex $at(input_m5_a) 1] + [lindex $ring(input_m5) 1]}]
    set strap_x [expr {[lindex $at(input_m5_a) 0] + [lindex $ring(input_m5) 0] + 0.35}]
    input_vwire $side m1 $strap_x $input(rail) $ring_bottom 0.3

    # MB and XS5 each in an n-well ring, tapped to VDD on the top side
    foreach cell {input_mb input_s5} {
        lassign $at(${cell}_a) cx cy
        lassign $ring($cell) llx lly urx ury
        set well [list [expr {$cx + $llx - 0.5}] [expr {$cy + $lly - 0.5}] \
                       [expr {$cx + $urx + 0.5}] [expr {$cy + $ury + 0.5}]]
        lassign $well wx1 wy1 wx2 wy2
        set u [input_x $side $wx1]
        set v [input_x $side $wx2]
        area [expr {min($u, $v)}] $wy1 [expr {max($u, $v)}] $wy2
        sky130::nwell_draw
        area [expr {min($u, $v) + 0.4}] [expr {$wy2 - 0.085}] [expr {max($u, $v) - 0.4}] [expr {$wy2 + 0.085}]
        sky130::mcon_draw horz
    }

    # XS5: drain D5 on the strip facing M5, source up to the tap, gate PD
    lassign $placed(input_s5_a) x1 y1 x2 y2
    input_via1 $side [strip input_s5_a 0.5 0] $d5_y
    input_vwire $side m1 [strip input_s5_a 0.5 1] $y2 $wy2 0.23
    set gate [lindex [gates input_s5_a 0.32] 1]
    input_vwire $side m1 [finger input_s5_a 0.5 0] $gate $input(PD)
    input_via1 $side [finger input_s5_a 0.5 0] $input(PD)

    # MB: drain Y on the strip facing the Y riser, source up to the tap
    lassign $placed(input_mb_a) x1 y1 x2 y2
    input_vwire $side m1 [strip input_mb_a 1 1] $y2 $wy2 0.23
    set y_level [expr {($y1 + $y2) / 2.0}]
    input_via1 $side [strip input_mb_a 1 0] $y_level
    input_track $side $y_level [strip input_mb_a 1 0] $y_vertical
    input_via1 $side $y_vertical $y_level
    set gate [lindex [gates input_mb_a 0.32] 1]
    input_hwire $side m1 $gate [finger input_mb_a 1 0] [strip input_mb_a 1 1]
    set vbp_x [strip input_mb_a 1 1]
    input_vwire $side m1 $vbp_x $gate $input(VBP)
    input_via1 $side $vbp_x $input(VBP)

    # Y riser from the quad to MB
    input_vwire $side m1 $y_vertical [dict get $input_level(2) $y_net] $y_level
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc draw_input {} {
    global input input_level input_contact ring core placed at

    set width  52.0
    set height 30.0
    set centre [expr {$width / 2.0}]
    array set input [list width $width height $height rail 0.5 tap 0.8 vbn_x 8.0]

    # device cells
    device input_quad_up   sky130_fd_pr__nfet_01v8_lvt {w 6 l 1 nf 6 topc 0 guard 0}     nfetlvt
    device input_quad_down sky130_fd_pr__nfet_01v8_lvt {w 6 l 1 nf 6 botc 0 guard 0}     nfetlvt
    device input_m4        sky130_fd_pr__nfet_01v8     {w 5 l 0.15 nf 6 viagb 100}       nfet
    device input_m5        sky130_fd_pr__nfet_01v8_lvt {w 6 l 1 nf 6 topc 0 viagb 100}   nfetlvt
    device input_mls       sky130_fd_pr__nfet_01v8     {w 2 l 2 nf 1 botc 0 viagb 100}   nfet
    device input_mb        sky130_fd_pr__pfet_01v8     {w 8 l 1 nf 1 topc 0 guard 0}     pfet
    device input_s5        sky130_fd_pr__pfet_01v8     {w 6 l 0.5 nf 1 topc 0 guard 0}   pfet
    device input_cg        sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 botc 0 guard 0}    nfet
    device input_cc        sky130_fd_pr__cap_mim_m3_1  {w 22 l 22}                       mimcap
    load core_input

    # ------------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------------

    # Two rows of the quad, gate contacts facing the channel between them.
    # Rows start 0.475 um above the tap line, as the generator's own rings do.
    set tap       $input(tap)
    set row2      [expr {$tap + 0.475}]
    set row1      [expr {$row2 + 6.0 + 2.2}]
    set gap       1.5
    set offset    [expr {$gap / 2.0 + 4.015}]
    set input_contact(1) [list [expr {$row1 - 0.275}] $row1]
    set input_contact(2) [list [expr {$row2 + 6.275}] [expr {$row2 + 6.0}]]

    # met2 track levels over each row
    set input_level(2) [dict create \
        B   [expr {$row2 + 0.5}] \
        A   [expr {$row2 + 1.5}] \
        X_A [expr {$row2 + 2.5}]   X_B [expr {$row2 + 2.5}] \
        Y_A [expr {$row2 + 3.5}]   Y_B [expr {$row2 + 3.5}]]
    set input_level(1) [dict create \
        Y_A [expr {$row1 + 0.5}] \
        Y_B [expr {$row1 + 1.5}] \
        X_A [expr {$row1 + 2.5}] \
        X_B [expr {$row1 + 3.5}] \
        A   [expr {$row1 + 4.5}]   B   [expr {$row1 + 4.5}]]
    set input(INP) [expr {[lindex $input_contact(2) 0] + 0.5}]
    set input(INN) [expr {[lindex $input_contact(1) 0] - 0.5}]

    # quad ring, side verticals, middle verticals
    set ring_x [expr {$offset + 4.015 + 0.425}]
    set ring_top [expr {$row1 + 6.0 + 0.475}]
    set input(x_column) [expr {$centre - $ring_x - 0.7}]
    set input(y_column) [expr {$centre - $ring_x - 1.3}]
    set a_x [expr {$centre - 0.35}]
    set b_x [expr {$centre + 0.35}]

    set input(VBN)     16.3
    set input(VBP)     18.4
    set input(PD)      17.35
    set input(G)       5.0
    set exit_y          19.4
    set pin_offset      1.5

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------

    rect m1 0 0 $width 1.0
    rect m1 0 [expr {$height - 1.0}] $width $height

    # ------------------------------------------------------------------------
    # Quad: M1 M3b | M3a M2 over M2 M3a | M3b M1
    # ------------------------------------------------------------------------

    set up   [expr {$row1 - [lindex $core(input_quad_up) 1]}]
    set down [expr {$row2 - [lindex $core(input_quad_down) 1]}]
    place input_quad_up   input_l1 [expr {$centre - $offset}] $up
    place input_quad_up   input_r1 [expr {$centre + $offset}] $up
    place input_quad_down input_l2 [expr {$centre - $offset}] $down
    place input_quad_down input_r2 [expr {$centre + $offset}] $down

    input_quad_cell input_l1 1 X_B A   INP Y_B INN {0 0}
    input_quad_cell input_r1 1 X_A Y_A INP B   INN {1 1}
    input_quad_cell input_l2 2 X_A B   INN Y_A INP {1 1}
    input_quad_cell input_r2 2 X_B Y_B INN A   INP {0 0}

    # tracks over the rows, each from its cell to its vertical
    set target [dict create \
        X_A $input(x_column)  X_B [input_x b $input(x_column)] \
        Y_A $input(y_column)  Y_B [input_x b $input(y_column)] \
        A   $a_x         B   $b_x]
    foreach {row instance net strips} {
        1 input_l1 X_B {0 6}  1 input_l1 A {2 2}  1 input_l1 Y_B {4 4}
        1 input_r1 X_A {0 6}  1 input_r1 Y_A {2 2} 1 input_r1 B {4 4}
        2 input_l2 X_A {0 6}  2 input_l2 B {2 2}  2 input_l2 Y_A {4 4}
        2 input_r2 X_B {0 6}  2 input_r2 Y_B {2 2} 2 input_r2 A {4 4}
    } {
        set xs [list [dict get $target $net]]
        foreach k $strips { lappend xs [strip $instance 1 $k] }
        set y [dict get $input_level($row) $net]
        input_track a $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # side verticals join the rows; the Y risers are finished by input_fvf
    foreach side {a b} net_x {X_A X_B} net_y {Y_A Y_B} {
        foreach net [list $net_x $net_y] x [list $input(x_column) $input(y_column)] {
            set low  [dict get $input_level(2) $net]
            set high [dict get $input_level(1) $net]
            input_vwire $side m1 $x $low $high
            input_via1 $side $x $low
            input_via1 $side $x $high
        }
    }

    # A and B down the middle gap, out of the top edge 3 um apart
    foreach net {A B} x [list $a_x $b_x] sign {-1 1} {
        set pin [expr {$centre + $sign * $pin_offset}]
        vwire m1 $x [dict get $input_level(2) $net] $exit_y 0.3
        via1 $x [dict get $input_level(2) $net]
        via1 $x [dict get $input_level(1) $net]
        via1 $x $exit_y
        input_track a $exit_y $x $pin
        rect m2 [expr {$pin - 0.15}] [expr {$exit_y - 0.15}] [expr {$pin + 0.15}] $height
    }

    # gate tracks in the channel
    set inp_stubs [list [finger input_l1 1 1] [finger input_r1 1 2] \
                        [finger input_l2 1 4] [finger input_r2 1 3]]
    set inn_stubs [list [finger input_l1 1 3] [finger input_r1 1 4] \
                        [finger input_l2 1 2] [finger input_r2 1 1]]
    input_track a $input(INP) 0 [tcl::mathfunc::max {*}$inp_stubs]
    input_track a $input(INN) [tcl::mathfunc::min {*}$inn_stubs] $width

    # one tap ring round the array
    area [expr {$centre - $ring_x}] $tap [expr {$centre + $ring_x}] $ring_top
    sky130::subconn_guard_draw
    area [expr {$centre - $ring_x + 0.5}] [expr {$tap - 0.085}] \
         [expr {$centre + $ring_x - 0.5}] [expr {$tap + 0.085}]
    sky130::mcon_draw horz

    # ------------------------------------------------------------------------
    # Followers and bias lines
    # ------------------------------------------------------------------------

    input_fvf a
    input_fvf b
    input_track a $input(VBN) 0 [input_x b $input(vbn_x)]
    input_track a $input(VBP) 0 [input_x b [strip input_mb_a 1 1]]
    input_track a $input(PD) 0 [input_x b [finger input_cg_a 0.15 0]]

    # ------------------------------------------------------------------------
    # Loop capacitors
    # ------------------------------------------------------------------------

    # Cc a is flipped so that both bottom-plate contact strips face outwards.
    # The top plates come down on the centre line, where an m3 landing is
    # 1.34 um clear of both capacitors (capm.11): Y_A below its via, Y_B
    # above.
    set cap_x 12.7
    set cap_y [expr {$height / 2.0}]
    box values 0 0 0 0
    getcell input_cc h child 0 0 parent [format %.3fum $cap_x] [format %.3fum $cap_y]
    identify input_cc_a
    box values 0 0 0 0
    getcell input_cc child 0 0 parent [format %.3fum [input_x b $cap_x]] [format %.3fum $cap_y]
    identify input_cc_b

    set plate_edge [expr {$cap_x - [lindex $core(input_cc) 0] - 0.2}]
    foreach side {a b} net {Y_A Y_B} sign {-1 1} {
        set y [dict get $input_level(1) $net]
        set x [input_x $side $centre]
        via2 $centre $y
        input_rect $side m3 [expr {$x - 0.17}] [expr {$y - $sign * 0.17}] \
                            [expr {$x + 0.17}] [expr {$y + $sign * 0.8}]
        input_rect $side m4 [expr {$plate_edge - 0.6}] [expr {$y + $sign * 0.3}] \
                            [expr {$x + 0.17}] [expr {$y + $sign * 0.9}]
        via3 $centre [expr {$y + $sign * 0.6}]

        input_rect $side m3 1.6 0.2 2.4 [expr {$cap_y + [lindex $ring(input_cc) 1] + 0.4}]
        via2 [input_x $side 2.0] $input(rail)
        input_hwire $side m2 $input(rail) 2.0 2.7 0.38
        input_via1 $side 2.7 $input(rail)
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    set gd_y [expr {([lindex $placed(input_m5_a) 1] + [lindex $placed(input_m5_a) 3]) / 2.0}]
    set input(GD) $gd_y
    set a_pin [expr {$centre - $pin_offset}]
    set b_pin [expr {$centre + $pin_offset}]
    set index 0
    foreach {name edge position} [list \
        VDD  rail   [expr {$height - 0.5}] \
        VSS  rail   0.5 \
        IN_A left   $input(INP) \
        IN_B right  $input(INN) \
        A    top    $a_pin \
        B    top    $b_pin \
        GD_A left   $gd_y \
        G_A  left   $input(G) \
        GD_B right  $gd_y \
        G_B  right  $input(G) \
        VBP  left   $input(VBP) \
        VBN  left   $input(VBN) \
        PD   left   $input(PD)] {
        set low  [expr {$position - 0.15}]
        set high [expr {$position + 0.15}]
        switch $edge {
            rail  { pin_rect $name m1 0 [expr {$position - 0.5}] 1.0 [expr {$position + 0.5}] [incr index] }
            left  { pin_rect $name m2 0 $low 0.5 $high [incr index] }
            right { pin_rect $name m2 [expr {$width - 0.5}] $low $width $high [incr index] }
            top   { pin_rect $name m2 $low [expr {$height - 0.5}] $high $height [incr index] }
        }
    }
    port VDD use power
    port VSS use ground
    save core_input
}

# ============================================================================
# Input chopper S_in and its phase complements
# ============================================================================

# ----------------------------------------------------------------------------
# Mirrored drawing
# ----------------------------------------------------------------------------

# Side b of core_chop is side a reflected about the centre line. Its routing
# is written once, in the coordinates of side a, and passes through chop_x.
proc chop_x {side x} {
    global chop
    if {$side eq "a"} { return $x }
    expr {$chop(width) - $x}
}

proc chop_rect {side layer x1 y1 x2 y2} {
    set u [chop_x $side $x1]
    set v [chop_x $side $x2]
    rect $layer [expr {min($u, $v)}] $y1 [expr {max($u, $v)}] $y2
}

proc chop_hwire {side layer y x1 x2 {width 0.23}} {
    hwire $layer $y [chop_x $side $x1] [chop_x $side $x2] $width
}

proc chop_vwire {side layer x y1 y2 {width 0.26}} {
    vwire $layer [chop_x $side $x] $y1 $y2 $width
}

proc chop_via1 {side x y} {
    via1 [chop_x $side $x] $y
}

# Via from a met1 strip or column onto the track of net. The track is drawn
# last, from the first to the last x that landed on it.
proc chop_land {side x net} {
    upvar track track reach reach
    set x [chop_x $side $x]
    via1 $x $track($net)
    lappend reach($net) $x
}

# Places a device cell with its core centred on x and its core bottom at y.
# Side b gets the cell flipped, so that the alternating gate contacts of the
# NMOS mirror too.
proc chop_place {side cell instance x y} {
    global core
    lassign $core($cell) x1 y1 x2 y2
    set origin_y [expr {$y - $y1}]
    if {$side eq "a"} {
        place $cell $instance [expr {$x - ($x1 + $x2) / 2.0}] $origin_y
        return
    }
    set origin_x [expr {[chop_x b $x] + ($x1 + $x2) / 2.0}]
    box values 0 0 0 0
    getcell $cell h child 0 0 parent [format %.3fum $origin_x] [format %.3fum $origin_y]
    identify $instance
}

# n-tap on the centre line y from x1 to x2, contacted up to met1, drawn as
# sky130::subconn_draw draws a p-tap
proc chop_ntap {x1 x2 y} {
    set y1 [expr {$y - 0.085}]
    set y2 [expr {$y + 0.085}]
    rect nsc $x1 $y1 $x2 $y2
    rect li  [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect nsd [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    area [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] $y2
    sky130::mcon_draw horz
}

# ----------------------------------------------------------------------------
# core_chop: S_in transmission gates and the CHA and CHB inverters
# ----------------------------------------------------------------------------

proc draw_chop {} {
    global chop

    set width  52.0
    set height 5.65
    set centre [expr {$width / 2.0}]

    # chop keeps the outline and the port heights for the core
    array set chop [list width $width height $height]

    # device cells
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    device chop_sn ${nfet}_lvt {w 1.5 l 0.15 nf 8 guard 0}      nfetlvt
    device chop_sp ${pfet}_lvt {w 2 l 0.35 nf 6 botc 0 guard 0} pfetlvt
    device chop_in $nfet       {w 1 l 0.5 topc 0 guard 0}       nfet
    device chop_ip $pfet       {w 2 l 0.5 botc 0 guard 0}       pfet
    load core_chop

    # ------------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------------

    # One row of devices between the VDD rail at the bottom and the VSS rail
    # on top. CHA and CHB run under the row, CHA_B and CHB_B over it, and
    # INP, IN_A or IN_B, and INN over the diffusion, IN_A and IN_B in the
    # middle so that each couples to INP and INN alike.
    array set track {
        CHA   1.3    CHB   1.8
        INP   2.3    IN_A  2.8    IN_B  2.8    INN  3.3
        CHA_B 3.85   CHB_B 4.35
    }
    set low_gate  $track(CHB)
    set high_gate $track(CHA_B)
    set n_bottom  [expr {$low_gate + 0.275}]
    set p_bottom  [expr {$high_gate - 0.32 - 2.0}]
    set vdd_tap   0.8
    set vss_tap   [expr {$height - 0.75}]
    set well_low  0.5
    set well_high 4.1

    # port heights on either edge
    array set port {
        CHA 1.3  CHB 2.3  INP 3.3  IN_A 4.3
                          INN 3.3  IN_B 4.3
    }

    # core centres on side a, from the edge inwards
    set outer_n   5.05
    set outer_p   9.9
    set inner_p   14.7
    set inner_n   19.55
    set invert_n  23.0
    set invert_p  24.7

    # inverter PMOS gate drop
    set gate_drop 25.55

    # gate length, fingers and core bottom of the switches
    array set shape [list \
        chop_sn [list 0.15 8 $n_bottom] \
        chop_sp [list 0.35 6 $p_bottom]]

    # ------------------------------------------------------------------------
    # Rails and wells
    # ------------------------------------------------------------------------

    rect m1 0 0 $width 1.0
    rect m1 0 [expr {$height - 1.0}] $width $height

    # The substrate tap sits 0.75 um below the top edge, clear of the tap
    # ring that the input section draws over the shared VSS rail.
    area 1.0 [expr {$vss_tap - 0.085}] [expr {$width - 1.0}] [expr {$vss_tap + 0.085}]
    sky130::subconn_draw
    area 1.3 [expr {$vss_tap - 0.085}] [expr {$width - 1.3}] [expr {$vss_tap + 0.085}]
    sky130::mcon_draw horz

    # one well for the PMOS pair of each side, one for the inverter PMOS
    set spread [expr {3 * [pitch 0.35] + 0.445}]
    set wells [list \
        [expr {$outer_p - $spread}]            [expr {$inner_p + $spread}] \
        [expr {$centre - 2.05}]                [expr {$centre + 2.05}] \
        [chop_x b [expr {$inner_p + $spread}]] [chop_x b [expr {$outer_p - $spread}]]]
    foreach {x1 x2} $wells {
        rect nwell $x1 $well_low $x2 $well_high
        chop_ntap [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $vdd_tap
    }

    # ------------------------------------------------------------------------
    # Transmission gates
    # ------------------------------------------------------------------------

    # Side a holds the phase A gate (INP to IN_A) outside and the phase B
    # gate (INN to IN_A) inside, NMOS outermost; side b holds the gates to
    # IN_B in the same places. Even strips take the input, odd strips the
    # output. The NMOS gate contacts alternate between the rows, so both
    # straps meet on a column on the side away from the PMOS.
    #   side  instance  cell     centre     input  gate   column
    set switches [list \
        a     xsapn     chop_sn  $outer_n   INP    CHA    -1 \
        a     xsapp     chop_sp  $outer_p   INP    CHA_B   0 \
        a     xsbnp     chop_sp  $inner_p   INN    CHB_B   0 \
        a     xsbnn     chop_sn  $inner_n   INN    CHB     1 \
        b     xsann     chop_sn  $outer_n   INN    CHA    -1 \
        b     xsanp     chop_sp  $outer_p   INN    CHA_B   0 \
        b     xsbpp     chop_sp  $inner_p   INP    CHB_B   0 \
        b     xsbpn     chop_sn  $inner_n   INP    CHB     1]

    foreach {side instance cell x input gate column} $switches {
        lassign $shape($cell) l nf bottom
        set p      [pitch $l]
        set output [dict get {a IN_A b IN_B} $side]
        chop_place $side $cell $instance $x $bottom

        for {set k 0} {$k <= $nf} {incr k} {
            chop_land $side [expr {$x + ($k - $nf / 2.0) * $p}] [expr {$k % 2 ? $output : $input}]
        }

        set span [expr {($nf - 1) / 2.0 * $p}]
        if {$column == 0} {
            chop_hwire $side m1 $high_gate [expr {$x - $span}] [expr {$x + $span}]
            set strap $x
        } else {
            set strap [expr {$x + $column * ($nf / 2.0 * $p + 0.42)}]
            foreach y [list $low_gate $high_gate] {
                chop_hwire $side m1 $y $strap [expr {$x - $column * $span}]
            }
        }
        chop_vwire $side m1 $strap $track($gate) $high_gate
        chop_land $side $strap $gate
    }

    # ------------------------------------------------------------------------
    # Phase complements
    # ------------------------------------------------------------------------

    # The CHA inverter on side a and the CHB inverter as its mirror image.
    # The NMOS has its gate contact below and the PMOS above, so that each
    # source strip runs straight to its rail. A single 0.5 um finger has
    # its strips 0.395 um either side.
    set offset 0.395
    foreach {side n_instance p_instance gate output} {
        a xian xiap CHA CHA_B
        b xibn xibp CHB CHB_B
    } {
        chop_place $side chop_in $n_instance $invert_n $n_bottom
        chop_place $side chop_ip $p_instance $invert_p $p_bottom

        # sources
        chop_vwire $side m1 [expr {$invert_n - $offset}] [expr {$n_bottom + 0.5}] [expr {$height - 0.5}] 0.23
        chop_vwire $side m1 [expr {$invert_p + $offset}] 0.5 [expr {$p_bottom + 1.0}] 0.23

        # drains, joined and taken up to the complement track
        set join [expr {$n_bottom + 0.5}]
        chop_hwire $side m1 $join [expr {$invert_n + $offset}] [expr {$invert_p - $offset}]
        chop_vwire $side m1 [expr {$invert_n + $offset}] $join $track($output) 0.23
        chop_land $side [expr {$invert_n + $offset}] $output

        # Gates. The NMOS contact drops straight to the track, because a via
        # beside the device would sit under its source strip.
        chop_vwire $side m1 $invert_n $track($gate) $low_gate
        chop_land  $side $invert_n $gate
        chop_hwire $side m1 $high_gate $invert_p $gate_drop
        chop_vwire $side m1 $gate_drop $track($gate) $high_gate
        chop_land  $side $gate_drop $gate
    }

    # ------------------------------------------------------------------------
    # Edge ports
    # ------------------------------------------------------------------------

    # CHA and INN run straight out. CHB, INP, IN_A and IN_B jog on met1
    # columns near the edge, the IN_A column inboard of the INP one, so that
    # no stub crosses a track.
    #   name  side  column
    set jogs {
        CHB   a     0.9
        INP   a     1.5
        IN_A  a     2.1
        IN_B  b     2.1
    }
    foreach {name side column} $jogs {
        chop_land $side $column $name
        chop_vwire $side m1 $column $track($name) $port($name)
        chop_via1 $side $column $port($name)
        chop_rect $side m2 0 [expr {$port($name) - 0.15}] $column [expr {$port($name) + 0.15}]
    }
    lappend reach(CHA) 0
    lappend reach(INN) $width

    # tracks
    foreach net [array names reach] {
        set y $track($net)
        rect m2 [tcl::mathfunc::min {*}$reach($net)] [expr {$y - 0.15}] \
                [tcl::mathfunc::max {*}$reach($net)] [expr {$y + 0.15}]
    }

    # complements, named but not ported
    foreach net {CHA_B CHB_B} {
        area $centre [expr {$track($net) - 0.15}] [expr {$centre + 0.3}] [expr {$track($net) + 0.15}]
        label $net c m2
    }

    # pins
    set index 0
    foreach {name position} [list \
        VDD  0.5 \
        VSS  [expr {$height - 0.5}] \
        INP  $port(INP) \
        INN  $port(INN) \
        IN_A $port(IN_A) \
        IN_B $port(IN_B) \
        CHA  $port(CHA) \
        CHB  $port(CHB)] {
        set low  [expr {$position - 0.15}]
        set high [expr {$position + 0.15}]
        switch $name {
            VDD - VSS  { pin_rect $name m1 0 [expr {$position - 0.5}] 1.0 [expr {$position + 0.5}] [incr index] }
            INN - IN_B { pin_rect $name m2 [expr {$width - 0.5}] $low $width $high [incr index] }
            default    { pin_rect $name m2 0 $low 0.5 $high [incr index] }
        }
        set chop($name) $position
    }
    port VDD use power
    port VSS use ground
    save core_chop
}

# ============================================================================
# Load and output stage
# ============================================================================

# ----------------------------------------------------------------------------
# Local helpers
# ----------------------------------------------------------------------------

# via1 at both ends of a met2 riser
proc load_drop {x y1 y2} {
    via1 $x $y1
    vwire m2 $x $y1 $y2
    via1 $x $y2
}

# n-well with its tap ring on the centre line x1 y1 x2 y2
proc load_nwell {x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::nwell_draw
}

# substrate tap ring on the centre line x1 y1 x2 y2
proc load_ptap {x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
}

# contacts from a ring's local interconnect up to met1
proc load_mcon {x1 y x2} {
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::mcon_draw horz
}

# ----------------------------------------------------------------------------
# core_load: M6a/M6b, RFA/RLA/RFB/RLB and the range switches
# ----------------------------------------------------------------------------

proc draw_load {} {
    global placed core

    # Resistor row of 26 columns at 1.17 um: dummies at -1 and 24, RL in
    # 0..9 and 14..23 (17 um segments), RF in 10..13 (13.5 um segments).
    # A sits on even columns left of the centre and odd ones right of it,
    # so each resistor has its centroid on the middle of the row.
    set width  62.0
    set height 39.5
    set xc     [expr {$width / 2.0}]
    set ya     14.7
    set aline  [expr {$xc - 4 * 1.17}]
    set bline  [expr {$xc + 4 * 1.17}]

    device load_rl sky130_fd_pr__res_high_po_0p69 {l 17 nx 11 guard 0}           xhrpoly
    device load_rf sky130_fd_pr__res_high_po_0p69 {l 13.5 nx 4 guard 0}          xhrpoly
    device load_m6 sky130_fd_pr__pfet_01v8        {w 3 l 0.18 nf 10 guard 0}     pfet
    device load_sn sky130_fd_pr__nfet_01v8_lvt    {w 5 l 0.15 nf 8 viagb 100}    nfetlvt
    device load_sp sky130_fd_pr__pfet_01v8        {w 5 l 0.15 nf 6 guard 0}      pfet
    device load_cl sky130_fd_pr__pfet_01v8        {w 0.42 l 0.15 botc 0 guard 0} pfet

    load core_load

    # ------------------------------------------------------------------------
    # Resistor array
    # ------------------------------------------------------------------------

    for {set p -1} {$p <= 24} {incr p} {
        set column($p) [expr {$xc + ($p - 11.5) * 1.17}]
    }
    place load_rl xrla $column(4)  $ya
    place load_rf xrf  $xc         $ya
    place load_rl xrlb $column(19) $ya

    # pad via heights, top (t) and bottom (b)
    for {set p -1} {$p <= 24} {incr p} {
        set instance [expr {$p <= 9 ? "xrla" : ($p <= 13 ? "xrf" : "xrlb")}]
        lassign [ends $instance] upper lower
        set pad($p,t) [expr {$upper + 0.75}]
        set pad($p,b) [expr {$lower - 0.75}]
    }

    # tracks above (t1..t6) and below (b1..b4) the row
    set top [expr {[lindex [ends xrla] 0] + 1.0525}]
    foreach k {1 2 3 4 5 6} {
        set track(t$k) [expr {$top + 0.6 * $k}]
    }
    foreach k {1 2 3 4} {
        set track(b$k) [expr {4.25 - 0.6 * $k}]
    }

    # series bridges
    set bridges {
        t1 {3 5}   t1 {7 9}   t1 {14 16} t1 {18 20}
        t2 {2 4}   t2 {6 8}   t2 {15 17} t2 {19 21}
        b1 {0 2}   b1 {4 6}   b1 {8 15}  b1 {17 19} b1 {21 23}
        b2 {1 3}   b2 {5 7}   b2 {9 14}  b2 {16 18} b2 {20 22}
        b3 {11 12}
        b4 {10 13}
    }
    foreach {name pair} $bridges {
        set y   $track($name)
        set end [string index $name 0]
        foreach p $pair {
            load_drop $column($p) $pad($p,$end) $y
        }
        hwire m1 $y $column([lindex $pair 0]) $column([lindex $pair 1]) 0.26
    }

    # row terminals: A, B, MA, MB and C
    set left  [expr {$xc - 16.45}]
    set right [expr {$xc + 16.45}]
    foreach {name p} {t6 10 t6 12 t3 0 t3 13 t4 11 t4 22 t5 1 t5 23} {
        load_drop $column($p) $pad($p,t) $track($name)
    }
    via1 $aline $track(t6)
    via1 $bline $track(t6)
    hwire m1 $track(t6) $aline $column(10) 0.26
    hwire m1 $track(t6) $column(12) $bline 0.26
    hwire m1 $track(t3) $left $column(13) 0.26
    hwire m1 $track(t4) $column(11) $right 0.26
    hwire m1 $track(t5) [expr {$left - 0.7}] [expr {$right + 0.7}] 0.26

    # dummy columns
    foreach p {-1 24} {
        via1 $column($p) $pad($p,t)
        via1 $column($p) $pad($p,b)
        vwire m2 $column($p) $pad($p,t) 1.1
        via1 $column($p) 1.1
    }

    # tap ring round the row and its tracks
    set ringx [expr {$column(24) - $xc + 1.1}]
    load_ptap [expr {$xc - $ringx}] 1.1 [expr {$xc + $ringx}] [expr {$track(t6) + 0.7}]
    load_mcon [expr {$xc - $ringx + 0.5}] 1.1 [expr {$xc + $ringx - 0.5}]

    # ------------------------------------------------------------------------
    # Load pair
    # ------------------------------------------------------------------------

    # Ten fingers of 3 um: dummies at 0 and 9, drains A B B A on strips
    # 2 4 6 8. Below 0.26 um the gate contacts alternate, odd fingers on top.
    set ym 35.7
    place load_m6 xm6 $xc $ym
    set l 0.18
    lassign [gates xm6 0.32] gtop gbot
    lassign $placed(xm6) x1 y1 x2 y2
    set ringtop [expr {$ym + 2.9}]
    set ringbot [expr {$ym - 2.5}]
    load_nwell [expr {$xc - 3.3}] $ringbot [expr {$xc + 3.3}] $ringtop
    load_mcon [expr {$xc - 2.9}] $ringtop [expr {$xc + 2.9}]

    # sources and the dummy drains up to the ring
    set upper [expr {$y2 - 0.4}]
    foreach k {0 1 3 5 7} {
        load_drop [strip xm6 $l $k] $upper $ringtop
    }

    # right dummy: strips 9, 10 and its gate share one met2 plate
    set s9  [strip xm6 $l 9]
    set s10 [strip xm6 $l 10]
    foreach x [list $s9 $s10] {
        via1 $x $upper
        via1 $x $ringtop
    }
    via1 [finger xm6 $l 9] $gtop
    rect m2 [expr {$s9 - 0.13}] [expr {$gtop - 0.16}] [expr {$s10 + 0.13}] [expr {$ringtop + 0.16}]
    rect m2 [expr {$s9 - 0.13}] [expr {$upper - 0.16}] [expr {$s10 + 0.13}] $gtop

    # left dummy gate down to the ring
    vwire m1 [finger xm6 $l 0] $gbot $ringbot 0.23
    load_mcon [expr {[finger xm6 $l 0] - 0.3}] $ringbot [expr {[finger xm6 $l 0] + 0.3}]

    # gate straps, joined round the right side
    set side [expr {$xc + 2.85}]
    set over [expr {$gtop + 0.6}]
    hwire m1 $gtop [finger xm6 $l 1] [finger xm6 $l 7] 0.23
    hwire m1 $gbot [finger xm6 $l 2] $side 0.23
    vwire m1 [finger xm6 $l 7] $gtop $over 0.23
    hwire m1 $over [finger xm6 $l 7] $side 0.23
    load_drop $side $gbot $over

    # C from the row up the centre line
    load_drop $xc $track(t5) $gbot

    # drains down to the A and B buses, drawn as mirror images
    set abus 31.8
    set bbus 32.4
    set lower [expr {$y1 + 0.4}]
    foreach k {2 8} {
        load_drop [strip xm6 $l $k] $lower $abus
    }
    foreach k {4 6} {
        load_drop [strip xm6 $l $k] $lower $bbus
    }
    hwire m1 $abus $aline [strip xm6 $l 8] 0.3
    hwire m1 $bbus [strip xm6 $l 2] $bline 0.3
    via1 $aline $abus
    via1 $bline $bbus

    # ------------------------------------------------------------------------
    # Power-down clamp on C
    # ------------------------------------------------------------------------

    # XCLC stands left of the A line in its own n-well, its ring top level
    # with that of M6 and its gate row on the PD_B height. The gate pad
    # fills the gap above the short strips, so both strips leave downwards:
    # the drain drops in met2 onto the C track t5 and the source meets the
    # bottom of the well ring.
    set xcl    23.5
    set pdbpin 37.4
    lassign $core(load_cl) x1 y1 x2 y2
    place load_cl xclc [expr {$xcl - ($x1 + $x2) / 2.0}] [expr {$pdbpin - 0.32 - $y2}]
    lassign $placed(xclc) x1 y1 x2 y2
    set mid     [expr {($y1 + $y2) / 2.0}]
    set wellbot [expr {$y1 - 1.2}]
    load_nwell [expr {$xcl - 1.2}] $wellbot [expr {$xcl + 1.2}] $ringtop
    load_mcon [expr {$xcl - 0.8}] $ringtop [expr {$xcl + 0.8}]

    set drain  [strip xclc 0.15 0]
    set source [strip xclc 0.15 1]
    set low    [expr {$y1 - 0.5}]
    vwire m1 $drain $low $mid 0.23
    load_drop $drain $low $track(t5)
    vwire m1 $source $wellbot $mid 0.23
    load_mcon [expr {$source - 0.2}] $wellbot [expr {$source + 0.2}]
    set gate_x [expr {$drain - 0.4}]
    hwire m1 $pdbpin $gate_x [finger xclc 0.15 0] 0.23
    via1 $gate_x $pdbpin
    hwire m2 $pdbpin 0.15 $gate_x 0.3

    # ------------------------------------------------------------------------
    # Range switches
    # ------------------------------------------------------------------------

    # SNA and SPA stand left of the row, SNB and SPB mirrored on the right.
    # Each switch has MA or MB on its even strips and C on its odd ones.
    set ysn      4.1
    set ysp      24.85
    set fastbus  30.4
    set fastbbus 31.0
    set fastpin  34.0
    set fastbpin 31.6
    foreach sign {-1 1} side {a b} {
        set xs   [expr {$xc + $sign * 24.0}]
        set exit [expr {$xc + $sign * 20.8}]
        set xm   [expr {$xc + $sign * 16.45}]
        set xcv  [expr {$xc + $sign * 17.15}]
        set xf   [expr {$xc + $sign * 17.85}]
        set xfb  [expr {$xc + $sign * 18.55}]

        foreach {cell instance ys nf gap gate top} [list \
                load_sn xsn$side $ysn 8 0.275 $xf  [expr {$sign < 0 ? $fastpin : $fastbus}] \
                load_sp xsp$side $ysp 6 0.32  $xfb [expr {$sign < 0 ? $fastbpin : $fastbbus}]] {
            set l 0.15
            place $cell $instance $xs $ys
            # strip buses in met2 across the device, met1 beyond it
            set outer [expr {$sign < 0 ? 0 : $nf}]
            foreach {k y net} [list 0 [expr {$ys + 1.5}] $xm 1 [expr {$ys - 1.5}] $xcv] {
                for {} {$k <= $nf} {incr k 2} {
                    via1 [strip $instance $l $k] $y
                }
                hwire m2 $y [strip $instance $l $outer] $exit 0.3
                via1 $exit $y
                hwire m1 $y $exit $net 0.26
                via1 $net $y
            }

            # gate straps out to the control riser
            lassign [gates $instance $gap] gtop gbot
            hwire m1 $gtop [finger $instance $l [expr {$sign < 0 ? 1 : $nf - 1}]] $gate 0.23
            hwire m1 $gbot [finger $instance $l [expr {$sign < 0 ? 0 : $nf - 2}]] $gate 0.23
            via1 $gate $gtop
            load_drop $gate $gbot $top
        }

        # n-well of the PMOS switch, tapped up to the VDD rail
        set ringtop [expr {$ysp + 3.5}]
        load_nwell [expr {$xs - 2.3}] [expr {$ysp - 3.5}] [expr {$xs + 2.3}] $ringtop
        load_mcon [expr {$xs - 1.9}] $ringtop [expr {$xs + 1.9}]
        vwire m1 $xs $ringtop [expr {$height - 0.5}] 0.3

        # MA or MB, and C, up to the row tracks
        set mtrack [expr {$sign < 0 ? $track(t3) : $track(t4)}]
        vwire m2 $xm  [expr {$ysn + 1.5}] $mtrack
        vwire m2 $xcv [expr {$ysn - 1.5}] $track(t5)
        via1 $xm $mtrack
        via1 $xcv $track(t5)
    }

    # FAST and FAST_B across the top of the row
    foreach y [list $fastbus $fastbbus] pin [list $fastpin $fastbpin] offset {17.85 18.55} {
        hwire m1 $y [expr {$xc - $offset}] [expr {$xc + $offset}] 0.3
        via1 [expr {$xc - $offset}] $y
        via1 [expr {$xc + $offset}] $y
        hwire m2 $pin 0.15 [expr {$xc - $offset}] 0.3
    }

    # ------------------------------------------------------------------------
    # Rails and ports
    # ------------------------------------------------------------------------

    rect m1 0 0 $width 1.0
    rect m1 0 [expr {$height - 1.0}] $width $height
    vwire m2 $aline 0.15 [expr {$height - 0.15}] 0.3
    vwire m2 $bline 0.15 [expr {$height - 0.15}] 0.3

    pin_rect VDD    m1 0 [expr {$height - 1.0}] 1.0 $height 1
    pin_rect VSS    m1 0 0 1.0 1.0 2
    pin_rect A      m2 [expr {$aline - 0.15}] 0 [expr {$aline + 0.15}] 1.0 3
    pin_rect B      m2 [expr {$bline - 0.15}] 0 [expr {$bline + 0.15}] 1.0 4
    pin_rect FAST   m2 0 [expr {$fastpin - 0.15}] 1.0 [expr {$fastpin + 0.15}] 5
    pin_rect FAST_B m2 0 [expr {$fastbpin - 0.15}] 1.0 [expr {$fastbpin + 0.15}] 6
    pin_rect PD_B   m2 0 [expr {$pdbpin - 0.15}] 1.0 [expr {$pdbpin + 0.15}] 7
    port VDD use power
    port VSS use ground

    save core_load
}

# ----------------------------------------------------------------------------
# core_output: M7/M8, S_p, M9/M10, S_n, M9c/M10c, cascode gate drivers, XCO
# ----------------------------------------------------------------------------

# Places a device cell so that its core's lower-left corner lands on x, y.
proc output_put {cell instance x y} {
    global core
    lassign $core($cell) x1 y1
    place $cell $instance [expr {$x - $x1}] [expr {$y - $y1}]
}

# net label on a point of a drawn wire
proc output_label {name layer x y} {
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

proc draw_output {} {
    global placed core

    set width  62.0
    set height 58.7
    set xc     [expr {$width / 2.0}]
    set aline  [expr {$xc - 4 * 1.17}]
    set bline  [expr {$xc + 4 * 1.17}]

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    device output_mn  $nfet {w 4    l 1    nf 10 guard 0 botc 0} nfet
    device output_sn  $nfet {w 10   l 0.15 nf 12 guard 0}        nfet
    device output_c9  $nfet {w 6    l 0.25 nf 8  guard 0}        nfet
    device output_c10 $nfet {w 6    l 0.25 nf 5  guard 0}        nfet
    device output_dn  $nfet {w 2    l 0.15       guard 0 topc 0} nfet
    device output_m78 $pfet {w 5.5  l 0.18 nf 11 guard 0}        pfet
    device output_sp  $pfet {w 8.5  l 0.3  nf 18 guard 0 botc 0} pfet
    device output_dp  $pfet {w 2    l 0.15       guard 0 topc 0} pfet
    device output_co  sky130_fd_pr__cap_mim_m3_1 {w 54 l 54}     mimcap

    load core_output

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------

    # Port heights, OUT on the right edge and the rest on the left. VBPC,
    # VBNC and OUT keep the heights that draw_core expects; CHA and CHB sit
    # on the S_n gate straps.
    set vbpc   27.07
    set vbnc   14.875
    set cha    7.9
    set chb    18.45
    set outpin 16.8

    # m1 buses between the bands, and the S10 line under the cascodes
    set dbus   27.67
    set outbus 28.27
    set pbus   30.07
    set s10bus 19.0
    set dfeed  7.45

    # m2 tracks over S_n
    array set track {N9 9.0 N10 9.8 S10 16.55 S9 17.35}

    # tap rings and the gate lines of S_p
    set nring  {13.0 1.1 49.0 26.75}
    set pring  43.8
    set gpa    42.19
    set gpb    42.99

    # risers of the cascode gate drivers, left and right
    set ch_x   12.8
    set gp_x   14.0
    set vn_x   16.0

    # ------------------------------------------------------------------------
    # Mirror pair M9/M10
    # ------------------------------------------------------------------------

    # Ten fingers of 4/1: dummies at 0 and 9, drains N10 N9 N9 N10 on
    # strips 2 4 6 8, gate contacts on top only.
    set l 1
    place output_mn xmn $xc 4.755
    lassign $placed(xmn) x1 y1 x2 y2
    set gate  [lindex [gates xmn 0.275] 0]
    set lower [expr {$y1 + 0.4}]
    set upper [expr {$y2 - 0.4}]

    foreach k {3 5 7} {
        load_drop [strip xmn $l $k] $lower 1.1
    }
    foreach {first dummy} {0 0 9 9} {
        set left  [strip xmn $l $first]
        set right [strip xmn $l [expr {$first + 1}]]
        foreach x [list $left $right] {
            via1 $x $lower
            via1 $x 1.1
        }
        via1 [finger xmn $l $dummy] $gate
        rect m2 [expr {$left - 0.13}] 0.94 [expr {$right + 0.13}] [expr {$gate + 0.16}]
    }
    hwire m1 $gate [finger xmn $l 1] [finger xmn $l 8] 0.23

    # drains up to their tracks over S_n
    foreach k {2 4 6 8} net {N10 N9 N9 N10} {
        via1 [strip xmn $l $k] $upper
        vwire m2 [strip xmn $l $k] $upper $track($net)
    }

    # S_n fills the centre above the pair, so D reaches the mirror gates from
    # both ends of the gate strap, on m1 under the A and B lines.
    foreach end {1 8} riser [list [expr {$xc - 8.895}] [expr {$xc + 8.895}]] {
        set x [finger xmn $l $end]
        vwire m1 $x $gate $dfeed 0.23
        hwire m1 $dfeed $x $riser 0.23
        load_drop $riser $dfeed $dbus
    }

    # ------------------------------------------------------------------------
    # Mirror chopper S_n
    # ------------------------------------------------------------------------

    # Twelve fingers of 10/0.15, no dummies. The strips run S10 N10 S9 N9
    # from S10 at both ends, so the row is its own mirror image with N9 and
    # N10 exchanged, and the fingers alternate XSNA10 XSNB9 XSNA9 XSNB10.
    # The generator contacts even fingers below (CHA) and odd ones above (CHB).
    set l 0.15
    output_put output_sn xsn [expr {$xc - 2.715}] 8.175
    lassign [gates xsn 0.275] top bottom
    set order {S10 N10 S9 N9}
    for {set k 0} {$k <= 12} {incr k} {
        set net [lindex $order [expr {$k % 4}]]
        via1 [strip xsn $l $k] $track($net)
        lappend strips($net) [strip xsn $l $k]
    }
    foreach net {N9 S10 S9} {
        hwire m2 $track($net) [lindex $strips($net) 0] [lindex $strips($net) end] 0.3
    }
    hwire m2 $track(N10) [strip xmn 1 2] [strip xmn 1 8] 0.3

    # Gate straps, both out to the left and CHB on to the right-hand driver.
    # CHA also reaches past B and the right D riser, so that A and B see the
    # same crossings of each phase line.
    hwire m1 $bottom 1.0 [expr {$xc + 9.6}] 0.23
    hwire m1 $top 1.0 [expr {$width - $ch_x}] 0.23

    # S10 from the row's ends to the M10c halves
    foreach x [list [lindex $strips(S10) 0] [lindex $strips(S10) end]] {
        load_drop $x $track(S10) $s10bus
    }

    # ------------------------------------------------------------------------
    # Cascodes M9c/M10c
    # ------------------------------------------------------------------------

    # M10c in two halves either side of M9c. The outer finger of each half
    # is a dummy tied to S10, so the gaps that carry A and B stay clear.
    set l 0.25
    set cascode 22.75
    set sources [expr {$cascode - 3.0 + 0.8}]
    set drains  [expr {$cascode + 3.0 - 0.6}]
    place output_c9  xc9  $xc $cascode
    place output_c10 xc10a [expr {$xc - 6.8}] $cascode
    place output_c10 xc10b [expr {$xc + 6.8}] $cascode
    lassign [gates xc9 0.275] gtop gbot

    foreach k {0 2 4 6 8} {
        via1 [strip xc9 $l $k] $sources
    }
    hwire m2 $sources [strip xc9 $l 0] [strip xc9 $l 8] 0.3
    foreach k {1 3 5 7} {
        load_drop [strip xc9 $l $k] $drains $dbus
    }

    # S9 up from its track into the M9c sources
    foreach k {2 4 6} {
        vwire m2 [strip xc9 $l $k] $track(S9) $sources
    }

    foreach instance {xc10a xc10b} s10 {{0 1 3 5} {0 2 4 5}} out {{2 4} {1 3}} dummy {0 4} tap {3 2} {
        foreach k $s10 {
            via1 [strip $instance $l $k] $sources
        }
        hwire m2 $sources [strip $instance $l 0] [strip $instance $l 5] 0.3
        vwire m2 [strip $instance $l $tap] $sources $s10bus
        via1 [strip $instance $l $tap] $s10bus
        foreach k $out {
            load_drop [strip $instance $l $k] $drains $outbus
        }
        vwire m1 [finger $instance $l $dummy] $gbot $s10bus 0.23
    }
    hwire m1 $s10bus [finger xc10a $l 0] [lindex $strips(S10) 0] 0.26
    hwire m1 $s10bus [lindex $strips(S10) end] [finger xc10b $l 4] 0.26

    # VBNC straps, joined in both gaps and taken down to the port
    hwire m1 $gtop $vn_x [finger xc10b $l 3] 0.23
    hwire m1 $gbot [finger xc10a $l 2] [finger xc10b $l 2] 0.23
    foreach x [list [expr {$xc - 3.3}] [expr {$xc + 3.3}]] {
        load_drop $x $gtop $gbot
    }
    load_drop $vn_x $vbnc $gtop
    hwire m1 $vbnc 1.0 $vn_x 0.23

    # ------------------------------------------------------------------------
    # Cascode gate drivers, NMOS half
    # ------------------------------------------------------------------------

    # XGAN on the left and XGBN on the right, mirror images in the top
    # corners of the tap ring. Each source climbs to VBPC, each drain to
    # its gate line. The gate is reached 0.4 um below its contact, where a
    # via clears the strips.
    set l 0.15
    foreach instance {xgan xgbn} sign {-1 1} {
        set gate_x [expr {$xc + $sign * ($xc - $gp_x - 0.24)}]
        output_put output_dn $instance [expr {$gate_x - 0.075}] 23.5
        lassign [gates $instance 0.275] - pad
        set drain  [expr {$gate_x + $sign * 0.24}]
        set source [expr {$gate_x - $sign * 0.24}]
        set riser  [expr {$xc + $sign * ($xc - $ch_x)}]
        vwire m1 $gate_x [expr {$pad - 0.03}] [expr {$pad - 0.4}] 0.29
        via1 $gate_x [expr {$pad - 0.4}]
        hwire m2 [expr {$pad - 0.4}] $riser $gate_x 0.3
        via1 $drain 24.5
        vwire m1 $source 24.5 $vbpc 0.23
    }

    # drains up to the gate lines of S_p
    vwire m2 $gp_x 24.5 $gpa 0.26
    vwire m2 [expr {$width - $gp_x}] 24.5 $gpb 0.26
    via1 [expr {$width - $gp_x}] $gpb

    # CHA and CHB risers from the S_n straps
    via1 $ch_x $bottom
    via1 [expr {$width - $ch_x}] $top

    # tap ring round the band
    lassign $nring x1 y1 x2 y2
    load_ptap $x1 $y1 $x2 $y2
    load_mcon [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}]

    # ------------------------------------------------------------------------
    # Source pair M7/M8
    # ------------------------------------------------------------------------

    # Eleven fingers of 5.5 um: M7 on 1..4, M8 on 6..9, dummies at 0, 5
    # and 10. Odd fingers have their gate contacts on top.
    set l 0.18
    place output_m78 xm78 $xc [expr {$pbus + 1.45 + 2.75}]
    lassign $placed(xm78) x1 y1 x2 y2
    lassign [gates xm78 0.32] gtop gbot
    set lower [expr {$y1 + 0.4}]
    set upper [expr {$y2 - 0.4}]
    set below [expr {$gbot - 0.6}]

    foreach k {1 3 8 10} {
        load_drop [strip xm78 $l $k] $upper $pring
    }
    foreach {first dummy y} [list 0 0 $gbot 5 5 $gtop 10 10 $gbot] {
        set left  [strip xm78 $l $first]
        set right [strip xm78 $l [expr {$first + 1}]]
        foreach x [list $left $right] {
            via1 $x $upper
            via1 $x $pring
        }
        via1 [finger xm78 $l $dummy] $y
        rect m2 [expr {$left - 0.13}] [expr {min($y, $upper) - 0.16}] [expr {$right + 0.13}] [expr {$pring + 0.16}]
    }

    # gates, each half strapped out to its own line
    set gates78 $gtop
    foreach line [list $aline $bline] inner {3 7} bottom {{2 4} {6 8}} drains {{2 4} {7 9}} outer {2 8} {
        hwire m1 $gtop $line [finger xm78 $l $inner] 0.23
        hwire m1 $gbot [finger xm78 $l [lindex $bottom 0]] [finger xm78 $l [lindex $bottom 1]] 0.23
        vwire m1 [finger xm78 $l $outer] $below $gbot 0.23
        hwire m1 $below $line [finger xm78 $l $outer] 0.23
        via1 $line $below
        via1 $line $gtop
        foreach k $drains {
            load_drop [strip xm78 $l $k] $lower $pbus
        }
    }

    # ------------------------------------------------------------------------
    # Switched cascodes S_p
    # ------------------------------------------------------------------------

    # Two rows of eighteen 8.5 um fingers, P7 on the left and P8 on the
    # right, each with a dummy at both ends tied to its sources. A unit is
    # the finger pair on one drain strip, in the order OUT D D OUT OUT D D
    # OUT, so XM7CA and XM7CB share a centroid, and so do XM8CB and XM8CA.
    # The right row is the mirror image of the left with GPA and GPB
    # exchanged: XM7CA faces XM8CB and XM7CB faces XM8CA.
    set l 0.3
    set units {OUT D D OUT OUT D D OUT}
    foreach instance {xm7c xm8c} sign {-1 1} gate_of {{OUT GPA D GPB} {OUT GPB D GPA}} {
        output_put output_sp $instance [expr {$xc + $sign * 10.665 - 5.165}] [expr {$pbus + 3.3}]
        lassign $placed($instance) x1 y1 x2 y2
        set gtop  [lindex [gates $instance 0.32] 0]
        set lower [expr {$y1 + 0.4}]
        foreach k {0 1 3 5 7 9 11 13 15 17 18} {
            load_drop [strip $instance $l $k] $lower $pbus
        }
        foreach unit $units k {2 4 6 8 10 12 14 16} {
            set x [strip $instance $l $k]
            load_drop $x $lower [expr {$unit eq "OUT" ? $outbus : $dbus}]
            hwire m1 $gtop [finger $instance $l [expr {$k - 1}]] [finger $instance $l $k] 0.23

            # GPA lands on its m2 line over the bars, GPB climbs on m1
            if {[dict get $gate_of $unit] eq "GPA"} {
                via1 $x $gtop
                lappend gpa_bars $x
            } else {
                vwire m1 $x $gtop $gpb 0.23
            }
        }
        foreach {k i} {0 0 18 17} {
            set xs [strip $instance $l $k]
            set xf [finger $instance $l $i]
            rect m1 [expr {$xs - 0.145}] [expr {$y2 - 0.3}] [expr {$xs + 0.145}] [expr {$gtop + 0.115}]
            rect m1 [expr {min($xs, $xf) - 0.145}] [expr {$gtop - 0.115}] [expr {max($xs, $xf) + 0.145}] [expr {$gtop + 0.115}]
        }
    }

    # The GPA line drops to m1 over M7/M8, whose source risers climb through
    # it on m2 to the VDD ring.
    set left_end  [expr {$xc - 4.9}]
    set right_end [expr {$xc + 4.9}]
    hwire m2 $gpa [expr {$gp_x - 0.96}] $left_end 0.3
    hwire m1 $gpa $left_end $right_end 0.23
    hwire m2 $gpa $right_end [lindex $gpa_bars end] 0.3
    via1 $left_end $gpa
    via1 $right_end $gpa
    hwire m1 $gpb [strip xm7c $l 4] [expr {$width - $gp_x + 0.96}] 0.23

    # P7 and P8, D and OUT buses
    hwire m1 $pbus [strip xm7c $l 0] [strip xm78 0.18 4] 0.3
    hwire m1 $pbus [strip xm78 0.18 7] [strip xm8c $l 18] 0.3
    hwire m1 $dbus [strip xm7c $l 4] [strip xm8c $l 14] 0.3
    hwire m1 $outbus [strip xm7c $l 2] [expr {$xc + 20.8}] 0.3
    hwire m1 $vbpc 1.0 [expr {$width - $gp_x - 0.48}] 0.3

    # ------------------------------------------------------------------------
    # Cascode gate drivers, PMOS half
    # ------------------------------------------------------------------------

    # XGAP on the left and XGBP on the right, in the well beside the S_p rows.
    # The source climbs to the VDD ring, the drain to its gate line, and the
    # gate takes its phase from the riser below.
    set l 0.15
    foreach instance {xgap xgbp} sign {-1 1} line [list $gpa $gpb] {
        set gate_x [expr {$xc + $sign * ($xc - $ch_x)}]
        output_put output_dp $instance [expr {$gate_x - 0.075}] 38.5
        lassign [gates $instance 0.32] - pad
        set drain  [expr {$gate_x - $sign * 0.24}]
        set source [expr {$gate_x + $sign * 0.24}]
        via1 $gate_x $pad
        vwire m2 $gate_x $pad [expr {$sign < 0 ? $cha : $chb}] 0.26
        vwire m1 $drain 39.5 $line 0.23
        vwire m1 $source 39.5 $pring 0.23
    }

    # left drain onto the m2 GPA line
    via1 [expr {$ch_x + 0.24}] $gpa

    # n-well ring, strapped up to the VDD rail
    load_nwell [expr {$xc - 19.5}] [expr {$pbus - 0.8}] [expr {$xc + 19.5}] $pring
    load_mcon [expr {$xc - 19.1}] $pring [expr {$xc + 19.1}]
    foreach x [list [expr {$xc - 14.0}] [expr {$xc + 14.0}]] {
        vwire m1 $x [expr {$pring + 0.6}] [expr {$height - 1.1}] 1.2
    }

    # ------------------------------------------------------------------------
    # Output capacitor
    # ------------------------------------------------------------------------

    # The bottom plate drops to the VSS rail on a met3 tab. The top plate
    # climbs past the bottom plate on met4 before it turns down to OUT.
    set cy 28.4
    place output_co xco $xc $cy
    set tab [expr {$xc + 20.0}]
    rect m3 [expr {$tab - 0.5}] 0.2 [expr {$tab + 0.5}] 2.0
    via2 $tab 0.55
    hwire m2 0.55 $tab [expr {$tab + 0.8}] 0.38
    via1 [expr {$tab + 0.8}] 0.55

    set tap 57.0
    rect m4 [expr {$tab - 0.5}] [expr {$cy + 25.8}] [expr {$tab + 0.5}] [expr {$tap + 0.2}]
    via3 $tab $tap
    hwire m3 $tap $tab [expr {$tab + 0.8}] 0.34
    via2 [expr {$tab + 0.8}] $tap
    vwire m2 [expr {$tab + 0.8}] $tap $outpin
    via1 [expr {$tab + 0.8}] $outbus

    # ------------------------------------------------------------------------
    # Rails, ports and net labels
    # ------------------------------------------------------------------------

    rect m1 0 0 $width 1.0
    rect m1 0 [expr {$height - 1.0}] $width $height
    vwire m2 $aline 0.15 $gates78
    vwire m2 $bline 0.15 $gates78
    foreach y [list $vbpc $vbnc $cha $chb] {
        via1 1.0 $y
        hwire m2 $y 0.15 1.0 0.3
    }
    hwire m2 $outpin [expr {$tab + 0.8}] [expr {$width - 0.15}] 0.3

    pin_rect VDD  m1 0 [expr {$height - 1.0}] 1.0 $height 1
    pin_rect VSS  m1 0 0 1.0 1.0 2
    pin_rect A    m2 [expr {$aline - 0.15}] 0 [expr {$aline + 0.15}] 1.0 3
    pin_rect B    m2 [expr {$bline - 0.15}] 0 [expr {$bline + 0.15}] 1.0 4
    pin_rect OUT  m2 [expr {$width - 0.5}] [expr {$outpin - 0.15}] $width [expr {$outpin + 0.15}] 5
    pin_rect VBPC m2 0 [expr {$vbpc - 0.15}] 0.5 [expr {$vbpc + 0.15}] 6
    pin_rect VBNC m2 0 [expr {$vbnc - 0.15}] 0.5 [expr {$vbnc + 0.15}] 7
    pin_rect CHA  m2 0 [expr {$cha - 0.15}] 0.5 [expr {$cha + 0.15}] 8
    pin_rect CHB  m2 0 [expr {$chb - 0.15}] 0.5 [expr {$chb + 0.15}] 9
    port VDD use power
    port VSS use ground

    foreach {name layer x y} [list \
        P7  m1 [expr {$xc - 8.0}]  $pbus \
        P8  m1 [expr {$xc + 8.0}]  $pbus \
        D   m1 $xc                 $dbus \
        GPA m2 [expr {$xc - 8.0}]  $gpa \
        GPB m1 [expr {$xc - 8.0}]  $gpb \
        N9  m2 $xc                 $track(N9) \
        N10 m2 $xc                 $track(N10) \
        S9  m2 $xc                 $track(S9) \
        S10 m2 $xc                 $track(S10)] {
        output_label $name $layer $x $y
    }

    save core_output
}

# ============================================================================
# Core: input, load and output sections stacked
# ============================================================================

# Places a drawn block with its lower-left corner at x, y.
proc block {cell instance x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $instance
}

# met2 stub along y from x1 to x2 with a port label at the x2 end
proc edge_port {name y x1 x2 index} {
    hwire m2 $y $x1 $x2 0.3
    set end [expr {$x2 > $x1 ? $x2 - 0.5 : $x2}]
    pin_rect $name m2 $end [expr {$y - 0.15}] [expr {$end + 0.5}] [expr {$y + 0.15}] $index
}

# via1 and via2 stacked, met1 to met3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc draw_core {} {
    global core_size core_pin placed input chop

    draw_chop
    draw_input
    draw_load
    draw_output
    device core_cout sky130_fd_pr__cap_mim_m3_1 {w 26 l 26} mimcap

    # Supply straps run in met3 down both sides, VSS on the left and VDD on
    # the right, clear of the capacitor plates by more than capm's 1.34 um.
    set side   3.0
    set width  [expr {62.0 + 2 * $side}]
    set input_x0 [expr {$side + 5.0}]
    set input_y [expr {$chop(height) - 1.0}]
    set input_top [expr {$input_y + $input(height)}]
    set load_y [expr {$input_top + 3.0}]
    set out_y  [expr {$load_y + 39.5 + 2.0}]
    set height [expr {$out_y + 58.7}]
    array set core_size [list width $width height $height out_vss [expr {$out_y + 0.5}]]

    # The chopper row shares its VSS rail with the input section above it
    load amidra_core
    block core_chop   chop_0   $input_x0 0
    block core_input  input_0  $input_x0 $input_y
    block core_load   load_0   $side  $load_y
    block core_output output_0 $side  $out_y

    # ------------------------------------------------------------------------
    # Rails and straps
    # ------------------------------------------------------------------------

    set vss_rails [list [expr {$input_y + 0.5}] [expr {$load_y + 0.5}] [expr {$out_y + 0.5}]]
    set vdd_rails [list 0.5 [expr {$input_top - 0.5}] [expr {$load_y + 39.0}] [expr {$height - 0.5}]]
    foreach y [concat $vss_rails $vdd_rails] {
        rect m1 0 [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }
    rect m3 0.5 0 2.5 $height
    rect m3 [expr {$width - 2.5}] 0 [expr {$width - 0.5}] $height
    foreach y $vss_rails {
        foreach x {1.0 2.0} { stack $x $y }
    }
    foreach y $vdd_rails {
        foreach x [list [expr {$width - 2.0}] [expr {$width - 1.0}]] { stack $x $y }
    }

    # ------------------------------------------------------------------------
    # Second plate of C_out
    # ------------------------------------------------------------------------

    # The load section has no met3 or met4, so a second plate sits over it.
    # Its top plate climbs on met4 into the top plate of the first, and its
    # bottom plate reaches the VSS strap on a met3 tab.
    set plate_x [expr {$side + 31.0}]
    set plate_y [expr {$load_y + 19.75}]
    place core_cout cout_0 $plate_x $plate_y
    lassign $placed(cout_0) x1 y1 x2 y2
    rect m4 [expr {$plate_x - 1.0}] [expr {$y2 - 2.0}] [expr {$plate_x + 1.0}] [expr {$out_y + 4.0}]
    rect m3 1.5 [expr {$plate_y - 0.5}] [expr {$x1 - 0.05}] [expr {$plate_y + 0.5}]

    # ------------------------------------------------------------------------
    # A and B between the sections
    # ------------------------------------------------------------------------

    # The input section is narrower, so its A and B jog outwards in met2 to
    # the load's columns, symmetrically about the centre.
    set jog [expr {$load_y - 1.5}]
    foreach {from to} [list [expr {$input_x0 + 24.5}] [expr {$side + 26.32}] \
                            [expr {$input_x0 + 27.5}] [expr {$side + 35.68}]] {
        vwire m2 $from $input_top $jog 0.3
        hwire m2 $jog $from $to 0.3
        vwire m2 $to $jog $load_y 0.3
        vwire m2 $to [expr {$load_y + 39.5}] $out_y 0.3
    }

    # ------------------------------------------------------------------------
    # Chopper joins
    # ------------------------------------------------------------------------

    # IN_A and IN_B rise from the chopper row to the input section on met3
    # in the side gaps, mirror images of each other. CHA and CHB rise on
    # met3 beside the VSS strap to the output section, and bridge on met4
    # over the tab of the second C_out plate.
    set right_in [expr {$input_x0 + $input(width)}]
    foreach net {IN_A IN_B} x [list 5.5 [expr {$width - 5.5}]] from [list $input_x0 $right_in] {
        set low  $chop($net)
        set high [expr {$input_y + $input([dict get {IN_A INP IN_B INN} $net])}]
        foreach y [list $low $high] {
            hwire m2 $y $x $from 0.3
            via2 $x $y
        }
        vwire m3 $x $low $high 0.4
    }

    set tab_y [expr {$load_y + 19.75}]
    foreach net {CHA CHB} x {3.05 3.85} high [list [expr {$out_y + 7.9}] [expr {$out_y + 18.45}]] {
        set low $chop($net)
        hwire m2 $low $x $input_x0 0.3
        hwire m2 $high $side $x 0.3
        foreach y [list $low $high] { via2 $x $y }
        set under [expr {$tab_y - 1.2}]
        set over  [expr {$tab_y + 1.2}]
        vwire m3 $x $low $under 0.3
        vwire m3 $x $over $high 0.3
        foreach y [list $under $over] { via3 $x $y }
        vwire m4 $x $under $over 0.3
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    # core_pin(NET) keeps the height of each side port for the top cell
    set right_out [expr {$side + 62.0}]
    set index 1
    foreach {name edge y from} [list \
        INP    left  $chop(INP)               $input_x0 \
        CHA    left  $chop(CHA)               $input_x0 \
        CHB    left  $chop(CHB)               $input_x0 \
        G_A    left  [expr {$input_y + $input(G)}]   $input_x0 \
        GD_A   left  [expr {$input_y + $input(GD)}]  $input_x0 \
        VBP    left  [expr {$input_y + $input(VBP)}] $input_x0 \
        VBN    left  [expr {$input_y + $input(VBN)}] $input_x0 \
        PD     left  [expr {$input_y + $input(PD)}]  $input_x0 \
        FAST   left  [expr {$load_y + 34.0}]  $side \
        FAST_B left  [expr {$load_y + 31.6}]  $side \
        PD_B   left  [expr {$load_y + 37.4}]  $side \
        VBPC   left  [expr {$out_y + 27.07}]  $side \
        VBNC   left  [expr {$out_y + 14.875}] $side \
        INN    right $chop(INN)               $right_in \
        G_B    right [expr {$input_y + $input(G)}]   $right_in \
        GD_B   right [expr {$input_y + $input(GD)}]  $right_in \
        OUT    right [expr {$out_y + 16.8}]   $right_out] {
        set core_pin($name) $y
        if {$edge eq "left"} {
            edge_port $name $y $from 0 [incr index]
        } else {
            edge_port $name $y $from $width [incr index]
        }
    }
    foreach {name y} [list VSS [expr {$input_y + 0.5}] VDD [expr {$height - 0.5}]] {
        pin_rect $name m1 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}] [incr index]
    }
    port VDD use power
    port VSS use ground
    save amidra_core
}

# ============================================================================
# Top cell
# ============================================================================

# Channel track: a met2 stub from (x1, y1) to the track at x, a met3 run up
# or down to y2, and a met2 stub on to x2.
proc track {x x1 y1 y2 x2} {
    hwire m2 $y1 $x1 $x 0.3
    via2 $x $y1
    vwire m3 $x $y1 $y2 0.4
    via2 $x $y2
    hwire m2 $y2 $x $x2 0.3
}

proc draw_top {} {
    global core_size core_pin bias_size bias_pin

    draw_bias
    draw_core

    # The bias block sits over the core, turned by 180 degrees, so that its
    # VDD rail lies on the core's top rail and its line ports face a channel
    # of met3 tracks on the left of the core. Its inputs then face right.
    set pitch   0.8
    set lines   {VBP VBN VBPC VBNC FAST FAST_B PD PD_B}
    set vss_x   0.7
    set first_x [expr {$vss_x + $pitch}]
    set core_x  9.4
    set width   [expr {$core_x + $core_size(width) + 3.0}]
    set bias_x  [expr {$core_x + $bias_size(width)}]
    set bias_y  [expr {$core_size(height) - 1.0 + $bias_size(height)}]

    load amidra
    block amidra_core core_0 $core_x 0
    box values 0 0 0 0
    getcell amidra_bias 180 child 0 0 parent [format %.3fum $bias_x] [format %.3fum $bias_y]
    identify bias_0

    # ------------------------------------------------------------------------
    # Bias, range and power-down lines
    # ------------------------------------------------------------------------

    set x $first_x
    foreach net $lines {
        track $x $core_x [expr {$bias_y - $bias_pin($net)}] $core_pin($net) $core_x
        set x [expr {$x + $pitch}]
    }

    # the bias block's VSS rail, now on top, drops to the output section's
    set top_vss [expr {$bias_y - 0.5}]
    hwire m1 $top_vss [expr {$vss_x - 0.3}] $core_x 1.0
    stack $vss_x $top_vss
    vwire m3 $vss_x $top_vss $core_size(out_vss) 0.6
    stack $vss_x $core_size(out_vss)
    hwire m1 $core_size(out_vss) [expr {$vss_x - 0.3}] $core_x 1.0

    # ------------------------------------------------------------------------
    # FVF joins
    # ------------------------------------------------------------------------

    set left  [expr {$core_x - 1.5}]
    set right [expr {$core_x + $core_size(width) + 1.5}]
    track $left  $core_x $core_pin(GD_A) $core_pin(G_A) $core_x
    track $right [expr {$right - 1.5}] $core_pin(GD_B) $core_pin(G_B) [expr {$right - 1.5}]

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    set index 0
    foreach {name x1 y x2} [list \
        IBIAS $bias_x [expr {$bias_y - $bias_pin(IBIAS)}] $width \
        RNG   $bias_x [expr {$bias_y - $bias_pin(RNG)}]   $width \
        EN    $bias_x [expr {$bias_y - $bias_pin(EN)}]    $width \
        INP   $core_x $core_pin(INP) 0.0 \
        INN   [expr {$right - 1.5}] $core_pin(INN) $width \
        OUT   [expr {$right - 1.5}] $core_pin(OUT) $width \
        CHA   $core_x $core_pin(CHA) 0.0 \
        CHB   $core_x $core_pin(CHB) 0.0] {
        edge_port $name $y $x1 $x2 [incr index]
    }
    foreach {name y} [list VSS $top_vss VDD [expr {$core_size(height) - 0.5}]] {
        pin_rect $name m1 $core_x [expr {$y - 0.5}] [expr {$core_x + 1.0}] [expr {$y + 0.5}] [incr index]
    }
    port VDD use power
    port VSS use ground
    save amidra
}

# ============================================================================
# Build
# ============================================================================

draw_top
foreach cell {amidra_bias amidra_core amidra} {
    load $cell
    gds write $cell
}

# abstract for the integrator: pins on their metal, the rest obstruction
load amidra
lef write amidra -hide
quit -noprompt
