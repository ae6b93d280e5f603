.. ============================================================================
.. model_settle_attempts.rst -- model settling row at ss_cold with choppers
.. ============================================================================

Model settling at ss_cold with the choppers
===========================================

The row model_settle holds the fast-range settling time of the Verilog-A
model within 15 % of the transistors' at every corner. It was met on the
drawing before the choppers (7.6, 12.0, 7.9 and 3.0 % at tt, ss_cold, ss_hot
and ff_hot). With the choppers drawn, the first clean-clone run of
``make test`` gave 7.0, 25.9, 4.7 and 4.8 %, and the model testbench run at
each corner after the floor on irel (``signoff sim signoff/amidra.toml model
--corner CORNER``, which the last clean-clone run repeats) gave 6.5, 26.3,
4.8 and 8.3 %. At ss_cold the extracted transistors settle in 80.2 ns
(rising edge) and the model in 59.1 ns. The
three attempts below did not bring every corner inside 15 % at once, so the
row stands in signoff/pending with this note, and every other row is met.

1. What changed
---------------

The old drawing rebuilt at ss_cold (``signoff sim signoff/amidra.toml model
--corner ss_cold`` on a scratch checkout of the tree before the choppers)
gave transistors 91.5 ns and model 80.5 ns, with a loop phase margin of
77.8 deg at 10 pF, 0.9 V. The chopped buffer has 74.1 deg there: the input
chopper costs about 1.8 deg (schematic loop run with S_in 12 um against
200 um wide) and the cascode and mirror switches about 1 deg more. The model
puts the whole of that lag into its second pole, which the fit moved from 30.0
to 23.4 MHz. A two-pole loop with 74 deg rings a little, so the model's step
has a small overshoot that stays inside the 0.3 mV band, while the
transistors approach the band without overshoot (decay time constant about
12.9 ns in the last millivolt, with every node of the loop following OUT).
The settling time of both sits close to the point where an overshoot crosses
the band, so it jumps with small changes. On the same fitted card, fp2 of
23.0 MHz gave 82.3 ns and 23.4 MHz gave 59.4 ns.

A hold capacitor of 0.5 to 2 pF on VBNC in a copy of the extracted netlist
took the falling edge at ss_cold from 58.9 to 43 ns and left the rising
edge at 79.7 ns. A wider GPA pass device (10 um against 2 um) changed
neither edge on the schematic.

2. Attempts
-----------

Each attempt changed the model testbench's fit (and in the second and third
the model) and ran ``signoff sim signoff/amidra.toml model`` at the four
corners on the extraction. None changed a transistor figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 1. fp2 fitted to the tail of the 2 mV small step (from 1.5 to 5 time
       constants of the crossover) instead of the phase margin
     - 12.5 %
     - 9.4 %
     - 21.2 %
     - run stopped at 20 minutes
   * - 2. a first-order lag on both model inputs, set from the lag of IN_B
       behind INN at the crossover (1.4 deg at ss_cold), with fp2 refitted to
       the phase margin
     - not run to the end
     - 18.7 %
     - 1.1 %
     - 9.9 %
   * - 3. the same lag set from the lag of X_b (FVF b's output) behind INN at
       the crossover (7.9 to 10.9 deg)
     - 35.2 %
     - 7.0 %
     - 32.6 %
     - not run to the end

The run of attempt 1 at ff_hot and that of attempt 2 at tt stopped in a
model run that held ngspice in picosecond steps, before the floor on irel
(see "Model off runs stalled in tiny time steps"). Each attempt moved the corner that sits at the
jump of the settling measure rather than removing it. A lag on the model's
inputs of 4 ns or more, with fp2 refitted to the phase margin, put ss_cold,
ss_hot and ff_hot within 3 % in a scan on fixed cards, but no block run
gives that lag, and choosing it from the step that the row compares would
fit the model to its own test.

3. State
--------

The model testbench keeps the fit by phase margin. model_settle stands in
signoff/pending with its figure at ss_cold. A model whose non-dominant
dynamics follow the transistors' (a pole-zero pair of the input stage
fitted from a block run) is the next step.
