.. ============================================================================
.. design_review.rst -- design review findings and coverage
.. ============================================================================

==============================
AMIDRA Design Review Findings
==============================

AMIDRA is a super class AB unity-gain buffer in the SKY130 PDK. Its plan was
checked against the requirements by reviewers who had no part in writing it.
Each fault was found by working a concrete case by hand at the worst corner,
and nothing was simulated during the review, so every figure below is a hand
estimate. The plan was then corrected, and no specification limit was eased.
Each finding is listed with the testbench row or run that covers it. The
results of those rows are kept in the results table of the README.

1. Serious findings
===================

The first review found seven faults that would have made the buffer miss a
limit or fail outright.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C, 1.6 V with INP = OUT = 1.05 V, a long pfet_01v8 load M6
       needs about 1.20 V of V_SG and leaves V_A near 0.40 V, while X sits at
       0.36 to 0.41 V. The input pair M1, M2 (nfet_01v8_lvt) enters triode,
       gain drops to about 32 dB and the rising edge takes about 0.8 us.
     - serious
     - M6, M7 and M8 become short pfet_01v8 devices (L = 0.18 um) in weak
       inversion with V_SG6 near 1.02 V. The lost gain is recovered by the
       cascodes of R3.
     - Own rows headroom_fast and headroom_lp, then gain_fast, gain_lp,
       settle_fast and settle_lp at ss_cold.
   * - R2
     - With an nfet_01v8 level shifter M5, V_Y = V_GS4 + V_GS5 is 1.52 to
       1.65 V at rest at ss, -40 C, 1.6 V (body effect adds 0.14 V). The PMOS
       Ib source drops out of saturation and the FVF loop gain collapses, so
       M4 cannot sink the boosted current during a step.
     - serious
     - M5 is changed to nfet_01v8_lvt, and M4 is made wide and biased in weak
       inversion at rest.
     - The VDD - V_Y term of the headroom rows, fvf_pm, and settle_fast at
       the 1.6 V corners.
   * - R3
     - With plain mirrors the open-loop DC gain misses at ff_hot. The ratio
       k = gm7 R is set for phase margin at ss_cold and falls to about 0.58
       of that value at ff_hot, which gives about 40 dB against 46 dB.
     - serious
     - Cascodes M7c, M8c (pfet_01v8) and M9c, M10c (nfet_01v8) are added,
       biased from amidra_bias, with the mirrors kept at 1:1.
     - gain_fast and gain_lp at ff_hot with vcm = 1.05 V.
   * - R4
     - Sizing M6 and M7 at 40 um² each for offset put 180 to 190 fF on node
       A against a 140 fF budget, which also assumed gm1 = gm7 where the PDK
       gives a ratio of 1.38. GBW / p_A came out at 0.62 (tt) and 1.13
       (ss_cold), or 43 to 55 deg of margin.
     - serious
     - M6 and M7 are short devices of a few um², k is set near 2.5 at
       ss_cold, and C_out (cap_mim_m3_1 at OUT, now 4.2 pF) is kept. Every
       budget uses the PDK's gm/Id, and the offset budget is halved because
       the FVF drive halves the share of each lvt device.
     - pm_fast and pm_lp (5 and 20 pF, vcm at both ends, every corner),
       offset_fast and offset_lp.
   * - R5
     - A PMOS range switch across the low-power resistor segment never turns
       on, because node C sits at 0.40 to 1.01 V, below the pfet_01v8
       threshold. The fast range keeps R near 56 kOhm, k reaches 10 to 11.7
       and the loop oscillates.
     - serious
     - The switch becomes a transmission gate in which the NMOS
       (nfet_01v8_lvt, gate FAST) carries the current, held to 5 % of the
       fast segment or less.
     - Own rows rac_fast, rac_lp and switch_share, and pm_fast at every
       corner.
   * - R6
     - The sampling switch of the testbench, with gates at VSS and VDD, has
       both halves below threshold at 0.9 V at ss, -40 C, 1.6 V. R_on is 21
       to 82 kOhm, and even an ideal buffer would miss 0.1 % in 300 ns.
     - serious
     - The SAR's switch is modelled in one include (the SAR sampler) with a
       bootstrapped NMOS gate (V(IN) + VDD through 2 kOhm). It is sized from
       ``make ron`` for 500 Ohm or less over 0.75 to 1.05 V at every corner,
       and the function testbench also acquires 0.85, 0.90 and 0.95 V.
     - ``make ron`` (worst case 197 Ohm at ss, 1.45 V, 70 C, schematic), then
       step and function at ss_cold.
   * - R7
     - The falling edge of RNG was never tested. When RNG falls after an
       acquisition, R rises at once while I7 is still 12 uA, which puts k near
       11.7 with only C_out on the output.
     - serious
     - The function testbench runs acquisition, RNG fall, a low-power
       interval, RNG rise and acquisition at every corner. If OUT rings in the
       low-power interval, amidra_bias will delay the opening of the segment
       switch.
     - function_tt, function, and own row lp_ripple (peak-to-peak of OUT in
       the low-power interval).

The headroom rows report the smallest V_DS minus an estimated V_DSsat over
M1, M3, M4, the FVF current sources and the output devices. This margin must
be at least 50 mV with vcm at 0.75 and 1.05 V at every corner. The fvf_pm row
requires at least 45 deg of phase margin in each FVF loop. The offset rows
take the sigma of 30 mismatch samples with fixed seeds, and the rac rows
measure the A-to-C resistance of the load in each range at every corner.

For R7, a copy of the function testbench with two extra measures was run with
`signoff sim` at the four corners on the schematic. OUT moved by 7.6 to
13.0 mV peak-to-peak in the first microsecond after RNG fell and by 3.3 to
4.5 mV after it rose. From 1 us after the fall to the next rise its
peak-to-peak was at most 1 uV (row lp_ripple), so no delay was added to the
segment switch.

The cascode output stage of R3 follows the route to higher gain named in
Lopez-Martin et al., "Low-Voltage Super Class AB CMOS OTA Cells With Very High
Slew Rate and Power Efficiency", IEEE JSSC, 2005, Section IV.

2. Minor findings
=================

The first review also found four points that did not break a limit but
needed a correction or a confirmation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The plan stated that Gm is multiplied by 2 and by 2 gm7 R. The correct
       expression is Gm = 2 k gm1, with 2 for the FVF drive and k for the
       LCMFB.
     - minor
     - The text was corrected.
     - None, as the error was in the text only.
   * - M2
     - In the low-power range gm7/Id is about 17.4 at 1.5 uA, so 56 kOhm
       gives k near 1.5 rather than 2.5. Settling is 0.8 to 1.2 us, which is
       inside the 2.5 us limit.
     - minor
     - The design target is set to 1.2 us, and the low-power resistor is
       sized for the wanted k.
     - settle_lp
   * - M3
     - The CPU budget was checked at about 150 runs and 55 core-minutes, or
       about 7 minutes on 8 cores. It holds.
     - minor
     - Fault cases are aimed at the short testbenches and never at the model
       testbench.
     - Duration of the CI run.
   * - M4
     - Power-up was checked for a stuck state with and without IBIAS. None
       exists, because every current is derived from IBIAS and there is no
       self-biased loop.
     - minor
     - No change is needed.
     - The function testbench, which starts from VDD = 0.

3. Second review
================

A second review of the corrected plan found two cases in which a faulty
buffer would still pass, and both are rated serious for that reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Only amidra_bias and amidra_core were to be drawn and checked by DRC
       and LVS. The decks join the extracted leaves through the hand-written
       top netlist, so a crossed FVF join (GD_a to G_a, GD_b to G_b) or a
       missing cascode bias, range or supply line in the drawn top would pass
       every row.
     - serious
     - The top cell amidra is also drawn and checked by DRC and LVS, and rows
       that need extraction run on its extracted netlist.
     - The DRC and LVS of amidra in signoff/amidra_drawn.toml, and the
       planted fault crossed_fvf_joins, which crosses the joins in the top
       cell and is caught by that LVS.
   * - S2
     - err_lsb compares each 300 ns acquisition only with a 3 us acquisition
       of the same level and never with INP. An output stuck near VSS after
       RNG goes high, low and high again (the 0.75 V preset discharges to 0 V
       in both) gives err_lsb = 0 and passes.
     - serious
     - The function testbench also reports the worst distance between each
       3 us acquisition and its INP level, limited to 10 mV at every corner.
     - Own row function_follow.

4. Review of the first cut
==========================

The first cut, with every block in transistors, was read as a design review
with waveforms of the fast step, a .noise run and a small-step run added by
hand. These findings came from that reading and were repaired before
anything was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - In the fast step at tt, M7c's V_SG at 95 uA lifts P7 to within 22 mV
       of VDD, so M7 is in triode and the load sees 64.5 uA. M10c ends the
       falling edge near 88 uA in the same way.
     - serious
     - M7c and M8c are 68/0.3, M9c and M10c 48/0.25 and M9, M10 16/1, sized
       for the peak at unchanged bias lines. C_out was chosen against pm_open
       and grew rather than shrank (see "Output cascodes ended the class AB
       boost"). The FVF source keeps its headroom at the peak through a wider
       M5 (see "FVF source out of headroom during the step").
     - Own rows boost_fast and source_headroom_fast at every corner, the
       stretch row ce_fast, settle_fast, and the three recorded attempts at
       ce_fast in "Current efficiency of the fast step".
   * - R9
     - The step testbench divided the falling edge's peak load current by the
       VSS pin current, which also carries the NMOS mirror's copy, so ce
       could not pass 0.5.
     - serious
     - Both edges divide by the VDD pin current at the instant of the peak,
       and the testbench prints ipk_ua, the worse edge's peak load current.
     - The known-answer cases of tests/measure.toml, in which the VSS pin
       carries another current than VDD on the falling edge, in both orders,
       and the garbled cases of tests/garbled.tcl.
   * - R10
     - The quiescent output current rests on drain-induced barrier lowering
       in M7, so it moves with the cascode sizes, and the fast-range supply
       current was 87 to 119 uA over the corners.
     - minor
     - After R8 the spread was measured. The mismatch spread was inflated by
       the m= groups of amidra_bias, which shared one draw, and they now carry
       mult= (see "Supply current spread of the mismatch run").
     - iq_fast and iq_lp at tt, iq_fast_mismatch (30 samples, CI),
       iq_lp_mismatch (``make mismatch``), and the corner figures in the
       README.
   * - R11
     - ``make sim RNG=fast`` printed the verdicts of every row of the step
       testbench at the range asked, the low-power row included.
     - minor
     - ``make sim`` prints the step testbench's own figures for the point
       asked (settle_ns, ipk_ua, ce) and fails when one is missing.
     - The getting-started example of the README, run as written.
   * - R12
     - The behavioural bootstrap of the sampling switch drew no charge from
       the input, so no acquisition carried the charge of the SAR's bootstrap
       capacitor.
     - minor
     - The function testbench drives the sampling NMOS gate from a
       transistor bootstrap (bench/sar_bootstrap.spice, 2 pF) and prints
       boot_min_v, the smallest gate-to-input voltage while sampling.
     - function_tt, function and function_follow at every corner.

5. Review of the revised plan
=============================

The plan as revised after the first cut was read once more before the
repairs and the layout, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - A transistor bootstrap has no defined gate level at DC and never
       charges in testbenches that close the switch from t = 0 or run AC.
     - serious
     - Only the function testbench, which has hold phases, uses the
       transistor bootstrap. Every other testbench keeps the behavioural
       gate level with a defined DC value and says so in a comment.
     - Every row of the step, loop, idle, offset, headroom, rload and fvf
       testbenches.
   * - R14
     - A one-pole model settles 22 to 34 % slower than the transistors at the
       phase margins seen here.
     - serious
     - The model carries a non-dominant pole set from the loop run's phase
       margin. A pole alone still overshot on the full-scale step, so the
       pole also rises while a large output current collapses, with the rate
       taken from an open-loop pulse run (see "Model overshoot on the
       full-scale step").
     - model_settle at every corner, with the phase margin and small-step
       overshoot of model and transistors printed by the model testbench.
   * - R15
     - With the top cell listed, the function testbench stands in for every
       listed cell, but it holds only amidra, so the leaves would have no
       testbench.
     - serious
     - amidra_bias and amidra_core have [[cell]] entries that name the fvf
       testbench, which joins both leaves as the top cell does.
     - The sign-off run itself (``make test``).
   * - R16
     - A fault planted in spice/ alone no longer reaches the simulated
       extraction, and the load rows run on a schematic copy of amidra_load.
     - serious
     - Each fault patches spice/ and layout/amidra.tcl together and is
       rebuilt by ``make layout``. The load rows stay schematic figures, and
       the README says so.
     - The faults check of both configurations (swapped_range_lines caught
       by pm_fast, master_strip_on_vbp by iq_lp, crossed_fvf_joins by LVS),
       and the README's results.
   * - R17
     - On the extraction the plan's transients and mismatch samples would not
       fit the CI budget.
     - minor
     - One extracted fast step was timed first (about 15 s), the low-power
       step's half period is 4 us with a time step that grows to 4 ns away
       from the edges, the idle transient is 6 us, and the low-power and
       corner mismatch runs are in ``make mismatch``.
     - The time of the clean-clone CI run in the README.

6. Review of the drawn buffer and of the power-down plan
========================================================

The drawn and extracted buffer was read as a design review, with a probe run
with IBIAS open, and the plan for the off state was then read by a reviewer
who had no part in it. Nothing was simulated during that reading. The
findings below were repaired in the power-down work, and no limit was eased.
P2, P4 and P7 belong to a re-bias that was withdrawn from the plan and have
no row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - With IBIAS open the extraction drew 10.3 uA at tt and 33.5 uA at
       ff_hot in the low-power range, and 43.8 and 115.7 uA in the fast
       range, held by M6b, M2 and M4a (reproduced by the off testbench on the
       last drawing without EN, see "No off state with IBIAS open").
     - serious
     - An enable pin EN with clamps on IBIAS, the bias and cascode lines, the
       gates of M4 and node C, and a series pfet_01v8 in the drain of each
       M5.
     - iq_off (every corner, at most 1 uA) and iq_off_tt (at most 0.1 uA),
       each with IBIAS delivering and open in both ranges, and the clamp and
       device currents that the off testbench prints.
   * - R19
     - The top cell took 18,888 um2 for 10,960 um2 of leaves, because the
       bias block sat apart from the core.
     - minor
     - The bias block sits over the core, turned by 180 degrees, with its
       VDD rail on the core's and its lines in a channel on the left.
     - The goal amidra.area_um2 at most 14,000 in the drawn cells' sign-off
       (13,090 um2 on the final drawing).
   * - R20
     - ce_fast cannot reach 0.8 with C_out on OUT, because C_out takes about
       28 % of the VDD pin current at the peak and the input stage 16 %.
     - minor
     - None within the locked phase-margin rows. The row carries its three
       recorded attempts as out_of_reach and stays printed with its best
       figure.
     - ce_fast, printed in every run, and its row in signoff/pending.
   * - P1
     - With the gates of M4 clamped and C at VDD, Y follows X through M3,
       and each M5 drives its clamped source from VDD with tens to hundreds
       of uA.
     - serious
     - A pfet_01v8 switch (6/0.5) in the drain of each M5 opens in
       power-down.
     - iq_off and iq_off_tt, the XS5 and G clamp currents printed by the off
       testbench, and the fault missing_m5_drain_switch, which leaves out the
       switch of FVF a and must fail iq_off.
   * - P3
     - VBPC carries about 2.4 pF and falls by 1.1 to 1.25 V at Ib / 4 on
       wake, so a 2 us fast and a 10 us low-power wake would miss.
     - minor
     - The wake limits are 3 us (fast) and 15 us (low-power) for the present
       bias, and no start-up kick was added.
     - wake_fast and wake_lp at every corner.
   * - P5
     - A lef key under [library] would ask for abstracts of the leaves too.
     - minor
     - The LEF is given to amidra alone in a [[cell]] entry.
     - The lef check of signoff/amidra_drawn.toml.
   * - P6
     - OUT sits up to 0.12 mV from INP on the extraction, so a wake timed
       against INP would measure the offset too.
     - minor
     - The wake is timed against OUT's own final value.
     - wake_fast and wake_lp (bench/off.spice).

7. Review of the chopped mode plan
==================================

The plan for the chopped offset mode (three chopper sets, the sequencer and
the whole circuit with its standard cells) was read by a reviewer who had no
part in it, by hand from the built netlists and the extracted figures.
Nothing was simulated in that reading. The fixes below are built in the
chopped mode, and no limit was eased. CM1 and CM2 are the minor findings of
that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, -40 C, 1.6 V and 0.95 to 1.05 V an input chopper of
       nfet_01v8_lvt and pfet_01v8 has both halves below threshold, 30 kOhm
       to 1 MOhm at 20 um, which puts a pole of 0.8 to 25 MHz on IN_B and
       breaks the loop rows in the plain mode too.
     - serious
     - S_in is four transmission gates of nfet_01v8_lvt and pfet_01v8_lvt,
       12 um each, sized from an on-resistance sweep (bench/ron_chop.spice):
       1969 Ohm worst, at 0.85 V at ss_cold.
     - ron_chop (at most 2.5 kOhm, every corner), pm_fast, pm_open and
       settle_fast at every corner on the extraction, and the crossings.
   * - C2
     - A series PMOS switch at the drains of M7 and M8 cannot meet 25 Ohm
       and its capacitance budget together (0.3 V of overdrive at ss_cold),
       and 300 Ohm would cut boost_fast by 15 to 30 %.
     - serious
     - M7c and M8c became four switched cascodes 68/0.3 (S_p), gate at VBPC
       through an NMOS pass device when closed and at VDD when open, so
       nothing sits in series with the boosted current. S_n is four series
       nfet_01v8 30/0.15. The swap's kick on VBPC was 2.65 mV at
       most when the next acquisition started (ss_hot), inside 5 mV.
     - boost_fast, headroom_fast, pm_lp, pm_chop, settle_chop,
       function_chop and chop_kick (at most 5 mV) at every corner.
   * - C3
     - A free-running 50 MHz clock over the whole function deck, with a few
       hundred standard-cell transistors, would cost some 20 minutes a
       corner.
     - minor
     - The chopped deck clocks the sequencer in bursts of nine cycles
       around the reset release and each fall of SAMPLE, holds power-up and
       three pairs, and was timed at ss_cold (142 s on the extraction in
       the clean-clone CI run).
     - The CI time of the clean-clone run in the README (12 min 28 s).
   * - CM1
     - Reset, and the first close after its release, may change the phase
       while SAMPLE is high.
     - minor
     - The testbench's reference and its swap check exempt them.
     - seq_failures, and the planted fault seq_swap_on_rise, which swaps on
       the rising edge of SAMPLE and must fail it.
   * - CM2
     - The kit's standard-cell netlists carry no junction areas.
     - minor
     - scripts/seq_netlist.tcl types the routed netlist out with renamed
       copies of the cells that carry ad, as, pd and ps, and the flow's
       extracted capacitance on each net. The copies are renamed because
       the sign-off replaces a deck's copies of the kit's cells with the
       kit's own.
     - function_chop, function_chop_phase and chop_kick at every corner.

8. Review of the datasheet
==========================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Figures claimed over every condition and switch, an open-switch
       margin above section 5's, SAMPLE's timing unstated.
     - minor
     - Datasheet sections 1, 4, 7.3 and 7.5 and README 8.4 state them.
     - settle_fast and pm_open; flow_setup and flow_hold under
       flow/constraint.sdc.
