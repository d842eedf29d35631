Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand calculation against the specification and the locked limits. Each finding below was folded into the plan before design started. A second reading of the plan later added the cases T1 and T2. The last column names the bench or test that now exercises each case. A case marked open is on the pending list.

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
