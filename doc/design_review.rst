Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand calculation against the specification and the locked limits. Each finding below was folded into the plan before design started. A second reading of the plan later added the cases T1 and T2. The last column names the bench or test that now exercises each case. A case marked open is on the pending list.

The transconductor later gained a cross-coupled NMOS pair on its outputs, because the plan's cell gave an integrator gain of only 5 to 7 (see the design failures). That change was reviewed on its own, and its cases are X1 to X4. Their figures are from schematic simulations: signoff sim of the trim, ac, cm, offset, hd3 and stability benches, and scratch ngspice decks of a lone integrator and of the filter with 20 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim bank reached no further than the passive extremes, and only half of the node parasitics were counted. At the slow corner code 0 would trim no better than 9.35 MHz, and at the fast corner code 31 would stop at 9.79 MHz.
     - serious
     - C_f and C_u are sized from the parasitics read from the operating point, so that code 0 at the slow corner and code 31 at the fast corner each land 5% or more beyond 10 MHz. The trim search clamps to 0..31 and flags saturation.
     - trim bench (f-3dB at codes 0 and 31 at every corner), clamp and saturation cases in the trim test suite
   * - R2
     - One 1 Ohm resistor drove both pseudo-noise sources of a device, so its threshold and current-factor terms added as fully correlated and the estimate of one transconductor was 21% high or 26% low.
     - serious
     - Every pseudo-noise source has a resistor of its own.
     - mismatch test suite (a lone device whose variance is the sum of its two sources, and a pair against its analytic sigma)
   * - R3
     - A Tian probe between one integrator's cmc_out and cmc_in left the loop closed through the other transconductor of the node, whose loads sat outside the cell, so the return ratio read near 0 dB or the margin read high.
     - serious
     - Each integrator holds both transconductors of its node, every controlled load gate in it is on cmc_in, and the loop closes only through the join one level up.
     - stability bench (V1 and V2 cases, codes 0 and 31, with the low-frequency loop gain beside each margin)
   * - R4
     - Load headroom was budgeted at the slow corner, but at the fast corner, 85 C and 1.08 V the constant-gm current rises and the PMOS loads would enter triode.
     - serious
     - vcm is 0.70 V, and the loads are sized at ff, bcs, 85 C and 1.08 V.
     - every bench that runs at 1.08 V prints the headroom of tails and loads; cm_low_supply at the fast corner
   * - R5
     - A trim search that resets the circuit could draw a new mismatch sample at each reset and measure two dies.
     - serious
     - The search runs in one ngspice session, which keeps its draw across alterparam and reset, and changes code, supply and temperature on the live circuit.
     - trim test suite (two runs at one code with a reset between agree exactly, and a temperature set in the session matches a fresh run)
   * - R6
     - The model had no source for the node parasitics, which move its corner by more than the 3% agreement row.
     - minor
     - The model's characterisation reads each block's input and output capacitance from its AC admittance near 10 MHz at the same corner.
     - open: the model and its bench are not built yet
   * - R7
     - The start-up delay could read negative or void where the core came up during a slow ramp.
     - minor
     - The delay counts from vdd at 90% and reads 0 where the current is already up. A second case starts from the zero-current state.
     - startup bench, both cases
   * - R8
     - The noise stretch row was nearer than estimated, at about 192 uVrms for 1.5 pF.
     - minor
     - The integrating capacitance is 2 pF a side.
     - noise bench (stretch row)
   * - R9
     - A design sitting near the 5 mV offset row fails a corner on its fixed 50 seeds now and then.
     - minor
     - The design target is 3.5 mV at the output.
     - offset_sigma at every corner
   * - T1
     - A probe or pad on outp and outn adds load to V2 only, so C2/C1 changes, the tester trims to a wrong code and the unloaded die is about 3.5% off.
     - serious
     - The trim procedure measures the corner through the receiver's normal next stage, with that path's own response divided out and no pad or probe on outp or outn. Every bench loads the output with that next stage.
     - trim bench (its measurement carries the next-stage load); the datasheet statement is open
   * - T2
     - A filter whose C1/C2 ratio slips to 1 peaks by 1.25 dB near 5.6 MHz, yet passes every row that reads only the corner and the gain at 100 kHz.
     - serious
     - After trim the trim bench also reads the gain at 5 MHz relative to 100 kHz, held by the project's own row butterworth_shape to within 0.25 dB of the Butterworth value (-0.26 dB) over corners and mismatch samples.
     - butterworth_shape row of the filter configuration
   * - X1
     - The cross-coupled pair leaves a small net node conductance whose sign follows supply and temperature. At tt the integrator gain moves from -49 at 27 C and 1.2 V to +54 at 85 C and 1.08 V, which moves Q and takes about 2.1% of the 5% held-corner budget. Together with the reference current's supply dependence (+9% from 1.08 to 1.32 V) the held corner reads 5.08% at tt, 85 C, 1.08 V.
     - serious
     - open. Wider loads, controlled loads at L = 2 um, and fixed loads and the PMOS mirror at L = 4 um each left the supply sensitivity of f-3dB near 3.3% (see the design failures). The fix must hold 1/A within about 0.02 over supply and temperature.
     - held_accuracy row (trim bench at 1.08 and 1.32 V, -20 and 85 C)
   * - X2
     - At the crossing ff, bcs, -20 C, 1.32 V the integrator gain is -23.5, and the passband gain reads +0.36 dB, +0.39 dB worst of 20 mismatch samples, against the 0.5 dB row.
     - minor
     - open, with X1. The crossing is listed for the outside-CI runs, which are not built yet.
     - passband_gain row; the crossing runs are pending
   * - X3
     - The cross-coupled tail carries 2.8 uA at tt, not the 4.7 uA first written, because it mirrors vbn in weak inversion from a finger of another width.
     - minor
     - The device table states the measured current. HD3 at slow is -45.9 dBc with it, against the -40 dBc row.
     - linearity row at slow
   * - X4
     - A lone integrator with no differential feedback finds a latched operating point under mismatch at ff, -20 C, 1.32 V (16 of 20 samples). In the filter and in the fixture's next stage the node is damped, and power-up, a 1 Vpp overload and a supply step all recovered.
     - minor
     - Any bench of a lone integrator damps its node with a crossed transconductor. The model's block runs and the integrator's own configuration must do the same.
     - open: the model and the integrator configuration are not built yet
