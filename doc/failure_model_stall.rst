.. ============================================================================
.. failure_model_stall.rst -- model off runs stalled in tiny time steps
.. ============================================================================

Model off runs stalled in tiny time steps
=========================================

1. Symptom
----------

In clean-clone runs of ``make test`` with the choppers, the model testbench
spent minutes on the model's run of the off testbench in the low-power
range: at ss_cold with ngspice's default sparse solver (it finished within
the bench's limit) and, once every model run used KLU, at ss_hot, where it
reached the 20-minute limit and voided model_replay, model_chop and
model_settle there. The same deck took 16 s outside the sign-off and
1 min 40 s with the sign-off's .spiceinit, with ngspice in steps of
picoseconds. Before, the model's low-power loop run at tt had given a
crossover of 40 kHz instead of 1.4 MHz with the sparse solver.

2. Cause
--------

The model's second pole rises while its drive carries more current than its
target, by that current over irel. irel scales with the reference, like
every current of the model, and had a floor of 1 pA. With EN low the
reference scale is zero, so irel fell to 1 pA while the current in the
quotient is rounded to 1 uA, and the pole's time constant shrank a
millionfold. The low-power loop's failure was the solver's: its AC matrix
holds the 1 GH choke against 29 MOhm at OUT.

3. Fix
------

irel has a floor of 1 uA, the rounding of the current that it divides, and
every model run of the testbench uses KLU. The stalled ss_hot deck then ran
in 0.34 s, and the model testbench took about 3 minutes at each corner. In
operation irel is 18 to 110 uA, and the fit absorbs the floor.
