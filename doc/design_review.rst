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
     - The search runs in one ngspice session and changes the bits, the supplies and the temperature on the live circuit with no reset, so every point is the same draw.
     - trim test suite (two runs at one code with other conditions between agree exactly, and a code, supply and temperature set in the session match a fresh run that sets them by alterparam and reset)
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
     - Fixed in the second round (case C3 below): the pair is gone, cascodes keep the node conductance positive, and the reference no longer follows supply.
     - held_accuracy row (trim bench at 1.08 and 1.32 V, -20 and 85 C)
   * - X2
     - At the crossing ff, bcs, -20 C, 1.32 V the integrator gain is -23.5, and the passband gain reads +0.36 dB, +0.39 dB worst of 20 mismatch samples, against the 0.5 dB row.
     - minor
     - Superseded by the second round, whose worst crossing is case H1.
     - passband_gain row; the crossing runs in the crossings record
   * - X3
     - The cross-coupled tail carries 2.8 uA at tt, not the 4.7 uA first written, because it mirrors vbn in weak inversion from a finger of another width.
     - minor
     - The device table stated the measured current. The pair is gone since the second round.
     - linearity row at slow
   * - X4
     - A lone integrator with no differential feedback finds a latched operating point under mismatch at ff, -20 C, 1.32 V (16 of 20 samples). In the filter and in the fixture's next stage the node is damped, and power-up, a 1 Vpp overload and a supply step all recovered.
     - minor
     - Any bench of a lone integrator damps its node with a crossed transconductor. The integrator's own configuration does, and the model's block runs must do the same.
     - damped bench of the integrator configuration; the model is not built yet

Second round
------------

The plan as built, the next two steps of work and the landed circuit were read once more, hunting faults between the parts: what breaks when the integrator is drawn and extracted in place, and where the model can leave the transistors. Cases C1 to C4 repair the first circuit, and S10 to S14 are the findings of that reading (S12 and S13 were built with the model). The redesign of the transconductor and the reference that C3 brought was then reviewed on its own, by reading, hand calculation and scratch simulations of the schematic, and its cases are H1 to H4. Figures marked extracted are from signoff sim of biquad.toml with the integrator extracted in place, the others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The transconductor, cmfb and bias schematics were columns of devices joined by net labels, which no reader can follow as a circuit, and the layout is checked against them.
     - serious
     - All four leaf sheets are drawn by hand with wires (the R_s chain typed out by rs_chain.py), supplies on top and bottom and each device's reason beside it. The netlists before and after the redraw were compared device by device and were equal.
     - LVS of the integrator configuration against these sheets
   * - C2
     - MXT mirrored MN1's single 25 um finger in weak inversion, so its current (2.8 uA where its size said 4.7 uA) was no defined ratio of the reference.
     - serious
     - Every NMOS on vbn uses 5 um by 2 um fingers and every PMOS on vbp 9.6 um by 4 um fingers, and each differs only in its number of fingers.
     - passband_gain, function_corners and held_accuracy at every corner
   * - C3
     - The held corner read 5.08% at tt, 85 C, 1.08 V against 5%. Its drift was almost wholly Q, set by the node conductance that the cross-coupled pair left, plus the reference current's 9% rise over supply.
     - serious
     - Cascoded input pairs biased from the midpoint of R_s, no cross-coupled pair, loads at L = 4 um, R_s in 20 short segments with a negative temperature slope, and a cascode on the reference's MN2 (see the design failures).
     - held_accuracy row, extracted (1.08% worst at tt, trim bench)
   * - C4
     - The crossings of the specification's ranges had never been run, and the passband gain at ff, -20 C, 1.32 V had read +0.36 dB outside CI.
     - minor
     - make crossings runs each block's shortest bench at five crossings, and the crossings record keeps every figure with its command.
     - crossings record
   * - S10
     - The trim bench included signoff's netlist and then spice/integrator.spice, so once the integrator was drawn ngspice would take the schematic definition and the trim rows would report it as extracted. The mismatch tool would stop on a subcircuit defined twice.
     - serious
     - No deck or command bench includes spice/integrator.spice. Each command bench lists the integrator in its cell.
     - integrator_extracted row (854 extracted capacitors in the netlist that the trim search simulated) and the trim test suite (a netlist that defines the integrator twice fails)
   * - S11
     - The headroom print probed devices by their schematic names inside the integrator, which the flat extracted netlist renumbers, and the failed let would void eight decks at every corner.
     - serious
     - The print reads node voltages in the drawn integrator and device quantities only in the bias cell. The offset bench runs its own op.
     - every deck that includes the headroom print, in signoff run of biquad.toml
   * - S12
     - The resistor fault would patch a netlist that the filter no longer uses. Both integrators are extracted from the layout, and LVS does not compare resistor bodies, so a patch to the transconductor sheet alone leaves function_typical near 10.1 MHz and the model's G unmoved.
     - serious
     - The fault halves R_s in the sheet and in the layout script (10 segments instead of 20), and its build remakes the netlists and the layout, which signoff then extracts. On a patched copy the extracted filter reads 16.40 MHz at tt (signoff sim of the ac bench).
     - the faults half_degeneration (fails function_typical at 16.40 MHz) and half_degeneration_model (fails feedback_transconductance, the model's characterised G2 at 149.1 uS against 94.0) in signoff run of biquad.toml on commit 897e28f
   * - S13
     - A model whose only nonlinearity is the tail-limited curve taken with the outputs held would read about 14 dB cleaner than the filter, so its linearity records would flatter the circuit.
     - minor
     - The model carries each transconductor's cubic term from a DC sweep of its input and the node's cubic conductance from a differential sweep of the held outputs. Each linearity record prints the model's HD3 at 200 mVpp, 1 MHz and the slow corner beside the hd3 row of the same signoff run, and states a difference beyond 2 dB.
     - the model records (doc/model_records.md, parameters from signoff run of biquad.toml on commit 897e28f): the model reads -55.9 dBc at slow against the linearity row's -54.0 dBc, 1.9 dB apart, after the fifth-order term of the curves was added (see the design failures)
   * - S14
     - A whole number of MN1's 25 um fingers would have given MXT at least 13.9 uA, five times its tuned current, and a passband gain near +1.5 dB.
     - serious
     - One unit finger for every device on vbn (case C2).
     - passband_gain at every corner
   * - H1
     - The cascoded node still has a positive conductance that doubles from 1.32 to 1.08 V, and at ff, 85 C, 1.08 V the cascode is starved (124 mV of Vds at rest, under its Vdsat). The passband gain there reads -0.57 dB with bcs passives and -0.53 dB with wcs, against the 0.5 dB row, while the CI corners read -0.27 to -0.39 dB.
     - serious
     - The input transconductors G1 and G3 have 3% more G than G2 and GQ (R_s segments 0.52 um wide). The gain reads -0.03 dB at tt and -0.32 dB at ff, 85 C, 1.08 V (extracted).
     - passband_gain at every corner, and the crossings record
   * - H2
     - The R_s segments are at the kit's minimum length, so the planned fault that halves R_s's length would draw an Rppd.e violation, and half length gives 0.68 R_s because the contacts carry 140 of each segment's 397 Ohm.
     - serious
     - The resistor fault halves the number of segments instead (10, midpoint after 5), which gives half R_s and f-3dB near 16 MHz.
     - the planted faults half_degeneration and half_degeneration_model (case S12)
   * - H3
     - The output common mode at 1.08 V reads 18 mV at ff, 85 C without mismatch and 27 mV worst of 30 samples, and 33 mV at ff with wcs passives, over the 30 mV design budget but inside the 50 mV row.
     - minor
     - None in the circuit. The figures are recorded in the design failures and the crossings record.
     - cm_low_supply at every corner
   * - H4
     - MQ, which feeds the cascode bias, leaves saturation at ss, bcs, 85 C, 1.08 V (Vsd 0.198 V against Vdsat 0.217 V), so its current falls 4.7% and the input pair's Vds falls 8 mV.
     - minor
     - None: the input pair keeps about 0.15 V there. The bias drop over RQ is about 0.16 V.
     - pair_vds_mv in the headroom print of every deck at 1.08 V

Checked without a fault in the redesign: the held drift at both extra passive crossings (-1.7% to +0.9%), start-up in every case (5.3 us at most), the start-up device once running (7.5 pA), no second stable state of the reference or the cascode bias, the common-mode loop's margin (62 to 85 degrees), HD3 (-53.9 dBc at slow, -45.4 dBc at the worst crossing), the offset sigma (2.65 to 2.86 mV), the current injected into R_s's midpoint (about 0.1 mV of offset, common-mode noise), and the mismatch tool's agreement (2.6 to 3.5%).

Third round
-----------

The plan's next step, the noise from the unused power budget, was read against its budgets by hand calculation, with the logs of the landed sign-off run. Its cases 15 to 18 and 20 belong to the noise redesign and to V1's drawn bank, and join this table with the runs that cover them. Case N19 is the CI time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N15
     - Scaling C, G and the currents by 1.5 does not reach 140 uVrms at fast within 1.0 mW. About 99% of the noise power scales as 1/k, so k = 1.5 gives 162 uVrms at fast and 153 at tt, and k = 2 would cost 1.33 mW.
     - serious
     - The currents were scaled by about 1.6 (the reference carries 21 uA at tt) and G and C by about 1.8, so that the current sources' noise, which falls as the square of G and C at a given current, pays for the 12% extra. The tails run at gm/Id 11.3 (0.63 of before), the fixed loads at 8.7 (0.78) and the controlled loads unchanged at 10.6. The filter reads 114.5, 125.2 and 134.6 uVrms at slow, tt and fast for 1.056 mW at tt, with HD3 at -53.3 dBc at slow and the offset sigma at 3.24 to 3.28 mV (signoff run of biquad.toml on commit e34c2d6, integrators and V1's bank extracted). The sizings that failed on the way are in the design failures.
     - noise at tt, slow and fast, now met; power at tt
   * - N16
     - Uniform extra overdrive on the vbp unit pulls vbp and cmc below what the devices on them can take: MQ about 0.1 V in triode at ff, 85 C, 1.08 V, the reference cascode MNC out of its 97 mV, and the cmfb pairs 60 mV into triode if the controlled loads took it too.
     - serious
     - The overdrive was budgeted per group as planned, and the controlled loads kept theirs, so cmc and the cmfb pairs moved little. The tails' overdrive lifts vbn by 90 mV, which MNC pays for as well, so the reference runs at K = 2 (30 mV less across RB) with MN2's drain about 50 mV under vbn. The input cascode needed more than the plan gave: the input pair is 40 um x 0.2 um, whose threshold roll-up lifts its Vgs, and the cascode's replica MD is shorter than the cascode, so that the pair's Vds falls when hot, where the cascode needs room, and rises when cold, where HD3 needs it. The least margins over Vdsat are in doc/crossings.md, read from the headroom print on the extracted filter and the cascode bench on the schematic.
     - the headroom print of every deck (mq_vsd_mv, cmfb_pair_vds_mv, bias_cascode_vds_mv, bias_cascode_headroom_mv beside the tails, pairs, cascodes and loads), the cascode bench at each crossing, doc/crossings.md
   * - N17
     - Scaling G fails the project's own feedback_transconductance row: G2 moves from 94 uS to about 150 uS, outside 85 to 105 uS.
     - minor
     - The row moved with the new design value of G2, 162.3 uS at tt, and keeps its width of about 10% either side, 146 to 179 uS. The planted half_degeneration fault reads 260.8 uS there and the corner 16.2 MHz (signoff run of biquad.toml on commit e34c2d6, faults group).
     - feedback_transconductance, and the faults half_degeneration_model and half_degeneration
   * - N18
     - The bank's range is sized on a filter whose V1 bank is schematic. Q drifts from 0.73 at code 0 to 0.69 at code 31 because only V2's bank carries drawn bottom-plate loads, and drawing V1's bank would take 4 to 6% off the range at the extremes, so code 0 at slow would reach only 9.9 to 10.2 MHz against the 10.5 MHz needed.
     - serious
     - V1's bank is drawn by the same script as a cell of its own and extracted in place. The bank's steps were made even first (N20), which cut the off-state capacitance, and the Q capacitor was set on the filter with both banks drawn (756 fF, where Q at codes 0 and 31 agree). The trim procedure's unit and node values were taken from the bank's mean step and the filter's corners at codes 0 and 31 at tt. Code 0 at 27 C and 1.2 V reaches 10.87 to 11.29 MHz at slow and code 31 reaches 8.83 to 9.19 MHz at fast over 30 samples, and Q at codes 0 and 31 differs by 0.61% at most (signoff run of biquad.toml on commit 174a145).
     - q_over_code at every corner and sample (Q at codes 0 and 31 printed by the trim bench), trim_accuracy, and f3db_code0_mhz and f3db_code31_mhz of the trim bench
   * - N19
     - Shortening the common-mode transient alone cannot bring CI under 30 minutes. The spec group took 2,016 s and the faults 414 s, and the cm transient cannot go below about 25 us (9 us to 90% of vdd, the start-up row's 10 us and a window), which saves about 1,900 CPU s of the 13,580 that the six longest benches used.
     - serious
     - Each bench was cut to what its measurement needs, and the cut is said in the deck: the trim session changes bits, supplies and temperature in place with no reset and reuses a stored response, the offset reads the headroom's operating point, the cm and power transients stop at 25 us, the function and HD3 transients at 2 us, and every operating point outside the startup bench starts at gmin stepping. The Monte Carlo runs four samples at once. The budget stands in the README (CI time).
     - signoff run of biquad.toml on commit b783e39 in the work tree: spec group 1,005 s, faults 173 s, ngspice CPU of the spec group about 5,000 s, every row as before
   * - N20
     - The drawn bank's most significant step is twice the others. On the extracted filter at tt the corner moves 1.50% from code 14 to 15, 3.17% from 15 to 16 and 1.38% from 16 to 17, so a die whose ideal code falls in that gap trims to about 1.6%, not half a step.
     - serious
     - The cause was the bottom-plate wiring, not the units: tracks of different bits and sides ran side by side across each row, and an off bit's floating plates carried that coupling across the node (design failures, "Bank steps uneven from bottom-plate coupling"). Each row of the array now holds one bit, and the largest step is 1.22 to 1.26 mean steps (signoff run of trim_bank.toml on commit 174a145, extracted bank).
     - even_steps in the bank's own configuration at every corner, and its planted fault mixed_bank_rows

Fourth round
------------

Power-down and the reference's start-up from every zero-current state were read against the landed filter, hunting faults at limits, errors and mode changes, by hand estimate and short runs of the bias cell with stand-in switches for pd. Cases 21 to 25 join this table with the runs that now cover them. Figures are from `signoff run signoff/biquad.toml` on commit 51d07c5 (integrators and V1's bank extracted, the bias cell and the power-down switches from their schematics) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The start-up's speed is set by its pull-up MS1, and a pd that only clamped st would have to carry MS1's current. From the zero-current state the reference took 3.8 us at slow with MS1 at 0.15 um x 5 um, and a stronger MS1 with st clamped would draw about 2 uA in pd.
     - serious
     - pd drives MS1's gate, so MS1 is off in power-down, and MSC clamps st low. MS1 is 0.15 um x 2 um, which takes the start to 1.84 us at slow from every state and carries 2.0 to 3.5 uA once running, which MS2 sinks with st at 25 to 33 mV (design failures, "Start-up pull-up sized for every zero-current state"). pd draws 0.045 uA at tt. With MS1's gate back on vss the filter draws 2.90 uA in pd at tt.
     - bias_startup from five states at every corner, pd_current_typical, pd_current, and the planted fault ms1_gate_on_vss
   * - 22
     - The start-up figure read RB's first rise. A stronger branch raises RB before the reference runs, while vbp is still near vdd, so the bench would print a few tens of ns. An .ic naming a node that does not exist only draws a warning from ngspice.
     - serious
     - The figure is the last upward crossing of half the final current, counted only once vdd - vbp has reached half its final value. On release from pd at slow, vdd - vbp reaches half 0.14 us after pd falls and RB crosses half for good at 1.82 us. The reference's nodes are held by switches in place of an .ic, because the operating point with that .ic is not solved at slow (design failures, "Zero-current operating point not solved at slow"). The bench reads the held nodes just before release and prints 1000 us if they are more than 10 mV off, and it counts a start only when each held node reaches its running value.
     - the startup bench's five cases, which print their release time, RB's crossing and vbp's crossing at every corner
   * - 23
     - Floating V1, V2 and common-mode outputs in power-down leave no defined output level and let the controlled loads and the common-mode amplifiers' diodes leak, about 5.5 uA at fast with stand-in switches.
     - serious
     - NMOS switches at the top hold V1 and V2 at vss, and PMOS switches pull cmc1 and cmc2 to vdd where cmc_out meets cmc_in, so the drawn integrator is unchanged. Each switch is 0.5 um x 0.13 um and adds about 1 fF to its node. V2 sits 0.02 to 0.06 mV and V1 0.07 to 0.10 mV above vss in pd, and the filter draws 0.006 to 1.10 uA, the most at fast, where the common-mode amplifiers' tails leak.
     - pd_current at every corner, the output levels that the pd bench prints, and pd_lines (0.18 to 0.19 us)
   * - 24
     - A 2 us wake cannot come from the start-up alone, because the corner must also settle after the reference has reached half its current.
     - moderate
     - A wake row of the project's bounds the time until the output common mode is within 10 mV of its final value and the corner, read as the amplitude of a 10 MHz tone each period, within 1% of its value before the pd cycle. It reads 4.4 to 5.9 us, the most at slow, and 3.2 to 5.3 us at the crossings. The response after the cycle is within 0.08% of that before it.
     - wake and pd_cycle_response at every corner, and the wake bench at the crossings (doc/crossings.md)
   * - 25
     - The model's outputs are real and cannot be x, and the landed model drove its outputs on any change of t0 to t4, so a code loaded in power-down would put the live state on the outputs.
     - minor
     - pd and an unknown pd are applied in the procedure that drives the outputs. While pd is high and for the wake time after any fall of pd from 1, x or z the outputs sit at vss, and an x or z on pd makes them NaN. The wake time is taken from the wake bench at the run's corner (5.0, 5.9 and 4.4 us at tt, slow and fast).
     - the model test's power case (a code changed during pd, pd at x and z, the hold after each kind of fall), which fails on seven deliberately broken copies of the model, and the model bench's model_wake_us

Checked without a fault in this round: with pd low, the switches and the new bias devices moved the corner at tt from 9.9686 to 9.9679 MHz, left the noise and HD3 as they were, and the shorter MS1 added 2 uW to the power, now 1.058 mW (the two signoff runs), and a filter instance without pd stops ngspice with "Too few parameters" (the startup bench before its new port). A trim code changed in power-down was run on the model only.
