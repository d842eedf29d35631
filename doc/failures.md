# Design failures

Each entry names what failed, why, and what was changed. Every figure is from a schematic simulation, either signoff sim of the bench named or a scratch ngspice deck of the block where no bench is named, unless the entry says that it was read on the extracted integrator.

## Integrator gain far below 45

The transconductor as first drawn gave an integrator DC gain of 5 to 7 at every corner, against 45 or more. At 100 kHz the filter lost 1.36 dB and its corner fell to 6 MHz at tt. The NMOS devices run in weak inversion, where gm/gds is about 19 at L = 0.5 um and about 30 at L = 2 um, and the degeneration cancels out of the product G R_node. A cross-coupled NMOS pair with its own small tail was added on outp and outn of each transconductor. Its negative conductance cancels most of the node conductance, and the integrator gain is now -52 at tt, -249 at slow, -45 at fast and +52 at fast with 1.08 V. A negative gain is a slightly negative net node conductance, which the damping transconductor covers.

## Cross-coupled pair limiting at 200 mVpp

The first cross-coupled pair ran in weak inversion and limited under 100 mV of differential swing, so HD3 at the slow corner read -39.6 dBc. The pair was moved into strong inversion (0.8/2 um with a 4.7 uA tail at tt), which gives -46 dBc at slow and -51 dBc at tt.

## Output common mode 25 to 40 mV low

The fixed loads carried 0.70 of the tail current rather than 0.75, because the tails' drain-induced barrier lowering and the Vds difference of the PMOS mirror skewed the ratio. The fixed load was widened to 3.4 vbp references, and the cmfb pairs were set to the input pair's current density so that their tails track the main tails.

## Controlled-load pole near crossover

With the controlled loads at L = 2 um the cmc node was estimated at about 2 pF, which puts its pole near the loop's crossover. This was estimated, not simulated. The controlled loads use L = 1 um.

## Off switches eating trim range

Trim-bank switches of 1 um a unit put 21.6 fF of off-state capacitance on code 0, which costs range at the slow corner. They were halved to 0.5 um a unit, and the unit's pole stays near 3.7 GHz.

## Trim range short at the slow and fast corners

With C_f of 1.31 pF, a unit of 33 fF and a placeholder Q capacitor of 0.94 pF, code 0 at the slow corner reached only 8.95 MHz, and code 31 at the fast corner 9.84 MHz. The filter's fixed capacitance was larger than the first count and the Q capacitor was twice its proper size, which also lowered Q (gain at 5 MHz -0.47 dB against -0.26 dB). The Q capacitor was set to 445 fF from the node parasitics read from the AC admittance (V1 0.25 pF, V2 0.35 pF), and the bank to C_f 1.25 pF and a 40.5 fF unit. Code 0 at slow now gives 10.7 MHz and code 31 at fast 9.07 MHz, and the nominal code is 12.

## Temperature lost on reset

In one ngspice session, reset puts the deck's .temp back, so a temperature set before it is silently lost. The trim search sets the temperature after every reset.

## Pseudo-noise resistors at the wrong temperature

In ngspice 45 a resistor with an instance temp of 27 makes its noise at 327.15 K, whatever the run's temperature. The pseudo-noise resistors use dtemp = 27 - T, with T from the deck's .temp.

## Sign-check operating point failing to converge

The sign check's operating point with reltol 1e-7 and abstol 1e-15 failed on the filter after 8 minutes of gmin stepping. It uses reltol 1e-6 and vntol 1e-9, which converge at every corner.

## Simulator notes inside printed numbers

At the slow corner an ngspice message on stderr landed inside a printed number in a shared log, and the sign check could not read a device width. The mismatch tool sends stderr to a file of its own.

## Held corner 0.08% over its limit at tt

With the code chosen at 27 C and 1.2 V held, the corner at tt, 85 C and 1.08 V reads 5.08% low against 5%. From 1.08 to 1.32 V the corner rises 3.5% and from -20 to 85 C it falls 3.4% (ac bench at code 12). Two causes were found. The constant-gm reference's current rises 9% from 1.08 to 1.32 V, because MN2's drain follows vbp and the PMOS mirror's two devices sit at different Vds. And the net node conductance left after the cross-coupled pair changes sign over supply and temperature, which moves Q (about 2.1% of the error). Three attempts were recorded, each on the ac bench at tt at 1.08 and 1.32 V, 27 and 85 C:

1. Fixed loads and the PMOS mirror twice as wide at L = 2 um: the corner still moved 3.4% over supply.
2. Controlled loads and the cmfb diodes at L = 2 um: 3.3%.
3. Fixed loads and the PMOS mirror at L = 4 um: 3.3%. MN2 at L = 4 um alone cut the reference's supply sensitivity only from 9% to 6.7%.

None was kept. The row stays open until the reference is made supply-independent and the leftover conductance is held within about 2% of G over supply and temperature.

## Held corner, second round

The drift of the held corner was split into its parts with a scratch deck that reads w0 from the -90 degree point and Q from the gain there, on the filter at code 12 at tt, slow and fast over 1.08 to 1.32 V and -20 to 85 C (signoff sim of a scratch configuration, schematic). With the cross-coupled pair, w0 moved only 0.5% while Q moved from 0.672 to 0.725. The held error was almost wholly Q, which follows the net node conductance of V2 (Q is about 0.707 times 1 - g/G). That conductance, measured on a lone integrator with its outputs driven, ran from -4.7% to +2.9% of G: the loads' and the input pair's output conductance rise with temperature and fall with supply, and the cross-coupled pair's gm does not follow them. Four attempts were recorded, each as the drift of f-3dB from its value at 27 C and 1.2 V.

1. Input pair at L = 1 um and controlled loads at L = 2 um, cross-coupled pair kept: the node conductance still spanned 6.2% of G and the drift stayed at -4.8% to +3.2% at tt.
2. All loads and the input pair long (L = 4, 2 and 2 um), cross-coupled pair halved: Q then held within 4.4%, but the input pair left weak inversion, so G followed its gm, and the drift was unchanged at -4.7% to +3.1%.
3. Cascodes on the input pair, biased from a stack of two diodes, and no cross-coupled pair: the node conductance stayed positive (1.1% to 4.6% of G) and Q held within 1.5%, but the stack's voltage follows two threshold voltages. At ff the input pair was pushed to 0.1 V of Vds and at tt, 85 C the cascode to the edge of triode, and the drift was -5.2% to +4.7%.
4. The same cascodes with their gate taken from the midpoint of R_s through a replica diode and a resistor, so that the input pair's Vds is set by a current through a resistor and follows the input common mode and process. R_s was split into 20 short rppd segments, whose contacts give the resistor a slope of -2.4% from -20 to 85 C instead of +1.7%, which offsets the rising node conductance. The reference gained a cascode on MN2, biased by a replica stack, so that its current moves 1.1% from 1.08 to 1.32 V instead of 9%. The drift is now -1.3% to +0.4% at tt, -1.3% to +0.6% at slow and -1.9% to +0.3% at fast.

Attempt 4 was kept. With one long R_s in place of the short segments, the drift of the same design was -2.8% to +1.3% at tt, so the segments take about 1.5 points of the temperature slope. The cascode left the node conductance positive at every corner, which costs passband gain: -0.27 dB at tt, -0.30 dB at slow and -0.39 dB at fast, all within the 0.5 dB row but over the 0.25 dB design target.

## Start-up of the cascoded reference

With the cascode on MN2, the reference took 9.5 us to reach half its current at the slow corner from the zero-current state (startup bench, schematic), against the 10 us row. The start-up branch pulled vbp down through MS3 alone, but MN2 carried no current until the cascode's gate stack was up, and that stack is fed from vbp. A start-up device MS4 now lifts the cascode's gate while st is high, and the delay is 4.2 us at slow.

## Cascoded loads' common mode

With the fixed loads at 17 unit fingers the output common mode sat 28 to 43 mV above vcm at 1.08 V without mismatch, because the cascode bias branch takes its current out of the tails and the longer loads carry more of the current. The fixed loads have 15 unit fingers, and the error is 3 to 18 mV without mismatch, 27 mV worst of 30 samples at ff, 85 C (the review's case H3).

## Common-mode loop margin with long controlled loads

Controlled loads and cmfb diodes at L = 4 um, tried to cut the node conductance further, dropped the common-mode loop's phase margin to 31 degrees at tt (stability bench), because the cmc node grew to several picofarads. They stay at L = 2 um, where the margin is 66 to 82 degrees.

## Trim range lost to the extracted bank

With the integrator extracted in place, code 0 at the slow corner reached only 9.71 MHz and the corner at tt, code 12 fell from 10.17 to 9.28 MHz (acq scratch bench on biquad.toml, extracted). The extraction puts 16 to 148 fF on each bit's bottom plate, much of it between the interleaved p and n tracks under the array, so a switched-off group still adds its units in series with that capacitance, about 270 fF a side at code 0 where the schematic counted 12 fF. The outputs also carry about 150 fF more wiring than the 30 fF estimated. C_f was cut from 1.16 to 0.85 pF and the Q capacitor raised from 445 to 665 fF, which puts code 0 at slow at 10.97 MHz, code 31 at fast at 9.13 MHz and Q at 0.708 at tt, code 12. Q still moves from 0.73 at code 0 to 0.69 at code 31, because the second bank on V1 stays schematic and lacks those bottom-plate loads.

## Singular matrix on the extracted resistors

Every deck that ran an explicit op on the extracted filter printed a singular-matrix warning at a node between two R_s segments, and the trim search, which treats that warning as a failure, stopped. Magic extracts each rppd body as a node of its own that carries only coupling capacitance, so the DC matrix has about forty floating nodes. The filter's configuration sets rshunt=1e12, which ties every node to ground through 1 TOhm; the ac bench's gain and corner were unchanged to five digits.

## Passband gain at ff, 85 C, 1.08 V

The review of the redesign found the passband gain at -0.57 dB at ff, bcs, 85 C, 1.08 V against the 0.5 dB row (scratch run of the schematic with the CI corners at -0.27 to -0.39 dB). The cascoded node keeps a positive conductance of 2 to 6% of G, which lowers the DC gain by about 8.7 times that fraction in dB, and at 1.08 V and 85 C the loads and the starved cascode double it. The input transconductors G1 and G3 now have R_s segments 0.52 um wide, 3% more G than G2 and GQ, and the gain reads -0.03 to -0.14 dB at the CI corners and -0.32 dB at that crossing (signoff run of biquad.toml and make crossings, extracted).

## Model HD3 2.5 dB cleaner than the filter

The first model carried each transconductor's curve as a tanh with only the fitted cubic term exact, and read -56.5 dBc at 200 mVpp, 1 MHz, slow, code 12, against the filter's -54.0 dBc (signoff run of biquad.toml, extracted), outside the 2 dB that a linearity record may differ by without a statement. The filter's HD3 is the residue of the input and feedback transconductors' curves cancelling, so the curve's shape beyond the cubic matters. A transient of G1 alone with its outputs held read -51.07 dBc at 200 mVpp, and its static curve with the fitted v^5 term predicts -51.07 dBc, so the curve is static and the missing part was the fifth-order term (the tanh's own is of the other sign). The characterisation now writes quintic1 to quinticq from the same fit, the model's curve holds both terms exactly near zero, and the model reads -55.9 dBc there (model bench at slow, then model/hd3_tb.sv).

## Start-up delay moved by a solver option

To cut the time of each operating point, noopiter was first added to the filter configuration's simulator options, which apply to every deck. The start-up bench's held case at slow then read 10.79 us against its 10 us row, where it had read 4.80 us (signoff sim of the startup bench at slow). That case starts its transient with uic from an .ic that sets only the reference's own nodes. With noopiter ngspice solves the other nodes at time zero by gmin stepping instead of taking them at zero, so the held filter started from another state and took 6 us longer to leave it. noopiter now stands only in the headroom include, which every op and AC deck reads and the startup deck does not, and in the trim and mismatch decks, which start no transient. The delay from a held start depends on the state of the nodes that the .ic leaves free, so the held case's 4.8 us margin at slow is a figure of the bench's start state as much as of the reference.

## Function bench step too coarse

Halving the two-tone transient to 2 us kept the rejection at the fast corner at 21.153 dB, but a 1 ns step in place of 0.5 ns read 21.463 dB, 0.31 dB high, because the 40 MHz tone then has only 25 points a period. The bench keeps its 0.5 ns step (signoff sim of the function bench at fast).

## Device noise totals reading high

The first split of the output noise by device group took each device's onoise_total_<device> vector from a .noise run with a summary count. For every device of an OSDI model (the PSP transistors and the r3_cmc resistors) ngspice 45 adds to that total the first part's input-referred noise, so the totals of the filter at tt add up to 258.7 uV against 186.9 uV of onoise_total. The noise bench now sums each device's parts as power, which equals onoise_total to 14 digits, and uses the device's total only as an upper bound.

## Sign check stalled by gmin stepping

noopiter was first put in the mismatch tool's header, which every deck of the tool reads. The sign check's operating points, at reltol 1e-6 and vntol 1e-9, then ran for more than 15 CPU minutes at tt without finishing, against 154 s before, and the run was stopped. Only the Monte Carlo decks, at the configuration's reltol, now carry noopiter (441 CPU s for 100 samples at tt against 625 s), and the sign check takes its 126 s as before.

## Bank steps uneven from bottom-plate coupling

The drawn bank, extracted alone, stepped 50.5 fF differentially from code 15 to 16 against a mean step of 14.1 fF, 3.57 mean steps (bank bench at tt, Im(Y) at 10 MHz on the extracted bank). The units kept about 190 fF of differential capacitance with every bit off. Each row of the array mixed units of several bits on both sides, and every bottom-plate net ran to its collector on a Metal3 track 0.6 um from the next net's, about 60 um a row, so neighbouring tracks coupled 5 to 72 fF (bp4n to bp4p 72 fF, bp3n to bp4p 40 fF). With a bit off, its floating bottom plates hang that coupling across outp and outn in series with the units, and a coupling between two bits makes the capacitance of a code depend on the combination of bits, so the step where the top bit turns on and the others turn off was twice the rest. Removing the bottom-plate to bottom-plate capacitors from the extracted netlist brought the ratio to 1.28, and removing every capacitor on the bottom plates to 1.02, so the wiring, not the units, was the cause. Each row of the array now holds one bit (rows 2 to 8 take bits 4 4 3 2 3 4 4, the bottom row bits 1 and 0 beside the dummy), so a track runs only beside the other side's track of its own bit, in proportion to the bit's units, and the collectors sit in pairs of one bit 2.2 um apart. A first version with bits 1 and 0 in the top row read 1.84, because their collectors ran 60 um side by side down to their switches at the bottom (11 fF between bp0p and bp0n against a 40 fF unit); moving them to the bottom row, next to their switches, and spacing the tracks gave 1.24 at tt, 1.22 at slow and 1.26 at fast (signoff run of trim_bank.toml, extracted bank). Code 0 fell from 649 to 526 fF, which widens the range. The planted fault mixed_bank_rows puts two bits back in each row and reads 1.55 to 1.63.

## Q below 0.707 once both banks are drawn

With both banks extracted and the Q capacitor set where Q at codes 0 and 31 agree (756 fF, 22.4 um a side, scratch AC runs of the filter at tt with the capacitor at 21.5, 22.4, 22.8 and 24 um), Q is about 0.69 at every code rather than the 0.707 that C1/C2 = 2 alone would give. The nodes' own conductance adds damping to GQ's. Lowering the Q capacitor further would raise Q at code 12 but spread it by about 1% over the code, so the capacitor stays at the flat point, and the gain at 5 MHz after trim reads about -0.40 dB worst at slow against the -0.51 dB limit of butterworth_shape (trim bench at slow, 30 samples).

## Function bench blind to an oscillating filter

With both banks drawn, the planted fault uncrossed_damping (GQ wired non-inverting) read 25.6, 23.6 and 34.5 dB at tt, slow and fast on the function bench, above its 18 dB row, so the fault was no longer caught (signoff run of biquad.toml, faults group). The faulted filter oscillates near 6 MHz at about 0.94 V peak, and the bench read only the ratio of its two input tones, whose bins the oscillation leaves almost alone. With the integrators as drawn before, the same fault had read 14.8 dB at fast by the accident of where the oscillation fell. The bench now divides the 1 MHz output by the strongest other component up to 39 MHz or the 40 MHz tone, whichever is larger, which in a working filter is the 40 MHz tone: the healthy figures are unchanged (20.747 dB at fast) and the faulted filter reads -16.8 dB at fast.

## Model HD3 just over 2 dB from the filter's

With both banks drawn, the model at slow reads -56.10 dBc at 200 mVpp and 1 MHz against the linearity row's -54.05 dBc, 2.05 dB apart, where the run before read -55.90 against -53.99 dBc (Model records, `make records` on commit b44a1c1). Both moved by 0.1 to 0.2 dB with the node capacitances, and the records state the difference as they must beyond 2 dB. The model's curves were not changed.

## Noise redesign, first sizing out of headroom

The first sizing for the noise row scaled the currents by about 1.6 and gave the tails 4 um x 4 um units at gm/Id 11.1 (18.0 before) and the fixed loads 7.3 um x 4 um units at gm/Id 8.3 (11.1 before), with the input pair at its old density (48 um x 0.3 um). The schematic read 141 uVrms at tt and 149 at fast, but the input cascode sat 62 mV under its Vdsat at fast, MQ 93 mV under its Vdsat at ff, 85 C and 1.08 V, and the reference cascode MNC 59 mV under at ss with bcs passives (operating points of the schematic filter, signoff sim --schematic). The tails' overdrive lifted vbn by 90 mV and the loads' lifted Vsg by 70 mV, which MNC pays for between vbp and MN2's drain. Above the tail, the pair and the cascode share Vgs of the pair less the 15 mV by which the output common mode sits under the input's at ff, and at ff that was 60 mV short of both Vdsat and the cascode's 50 mV.

## Noise redesign, short-channel pair and offset

An input pair at L 0.2 um sits on the kit's threshold roll-up and takes 80 to 100 mV more Vgs than at 0.5 um for the same current and gm/Id, which is headroom for the cascode. At 24 um x 0.2 um (4.8 um2), with a wide cascode, K = 2 in the reference (30 mV less across RB) and MN2's drain set about 50 mV under vbn, every device had its Vdsat, and with G and C 12% above the currents' scale the noise was 135 uVrms at tt and 143 at fast. The offset sigma was then 3.81 mV at tt (50 samples, schematic) against the 3.5 mV budget, and the mismatch tool put 87% of it on the input pairs of integrator 1. The output common mode also sat 23 mV high at tt, because the tails run at a lower Vds than MN1 and carry 3 to 6% less than their ratio, so the controlled loads' share was cut from 0.5 to 0.38 of the cmfb diode.

## Noise redesign, wider pair and HD3 at slow

A 40 um pair (8 um2) brings the offset sigma to about 3.1 mV, but its Vgs is 35 mV lower. Taking that from the pair's Vds kept the cascode's margin at the ff crossings, but left the pair 20 mV under its Vdsat at every corner, and HD3 at slow fell to -44.9 dBc against the -50 dBc budget (hd3 bench, schematic). RQ's drop tracks the pair's Vdsat, so the pair's margin is the same at every corner, while the stack is short only at ff and HD3 suffers only at slow. The cascode's replica MD was moved to L 0.5 um against the cascode's 1 um. The threshold step between them adds about 50 mV to the pair's Vds, 8 mV more at ss and -20 C than at ff and 85 C, so RQ was cut to 54 um. The pair then sits 2 mV under its Vdsat at slow and about 20 mV under at ff, HD3 at slow reads -51.2 dBc, and the cascode keeps 63 to 67 mV over its Vdsat at the ff crossings (schematic).

## Cascode pole at 1 um

With the cascode at 288 um x 1 um, so that its replica's threshold step could be taken against a 1 um device, the model read the corner 2.3% under the extracted filter's at tt (model bench: 9.96 against 10.20 MHz), where it had agreed within 0.7%, and Q at code 0 read 0.72. By hand estimate the cascode's gate, about 1.4 pF on the pair's drain, made a pole near 110 MHz and about 3 degrees of excess phase at 10 MHz in each transconductor, which raises Q and which the model's one-pole blocks do not carry; the pole was not simulated on its own, but shortening the cascode took both the model's error and the extra Q away. The cascode is now 144 um x 0.5 um at the same density, its replica MD 3.78 um x 0.25 um, whose threshold step is about 70 mV, and RQ 31 um. The model then agrees within 0.07% at all three corners (model bench, extracted integrators).

## Q at 0.65 without the cascode's excess phase

With the shorter cascode the extra Q went too: Q read 0.65 at code 0, the gain at 5 MHz -0.51 dB at slow against the butterworth_shape limit of -0.51 dB, and Q moved 2.4 to 3.0% between codes 0 and 31 (trim bench, no mismatch). The short input pair has about a fifth of the old pair's output resistance, so the cascoded side now sets about three quarters of the node's conductance (tt: MK 109 uS and M1 202 uS of gds against 3.3 uS in the loads). Giving the pair 13 mV more Vds moved Q by under 0.1%. The Q capacitor was brought down from 33 to 25.5 um, which raises C2/C1, and C_f up from 30 to 34.6 um to keep code 12 at the centre: Q is 0.69 to 0.70, its spread 0.07 to 0.93%, and the gain at 5 MHz -0.33 to -0.36 dB (trim bench at tt, slow and fast, no mismatch).

## Start-up slowed by the larger vbn gate

With the 4 um x 4 um units on vbn (about 3,500 um2 of gate, against 2,270 before) and K = 2, the start-up bench read 7.9 us at slow against the 5 us design budget and the 10 us row (signoff sim of the startup bench on the schematic, start-up pull-up MS1 at 0.15 um x 20 um). MS1's current sets the speed while the reference is still off. At 10 um it read 5.3 us and at 5 um 3.4 us, so MS1 is now 5 um long and draws 0.8 to 1.4 uA once running, which MS2 holds low. The signoff run reads 1.4 to 3.8 us.

## MD's gate strap too close to its source at 0.25 um

Drawn at 0.25 um, the cascode replica MD failed M1.b (Metal1 spacing) by about 15 nm: the Metal1 strap that ties its drain to its gate started at the gate's centre, 0.165 um from the source stripe's Metal1 (DRC of integrator.toml). The strap now runs over the drain stripe and along the gate contact only, and DRC and LVS pass.

## Zero-current operating point not solved at slow

The start-up bench first held the reference's own nodes (vbn at 0, vbp at vdd, RB's top at 0) with an .ic and solved the rest of the filter as an operating point. At tt that worked. At slow the operating point failed dynamic gmin, true gmin and source stepping, and ngspice fell back on a transient op, which drops the .ic: the held filter started at time zero with vbn at 379 mV and the reference already running, and the bench's own check on the held nodes printed 1000 us (signoff sim of the startup bench at slow). Raising itl1 to 1000, gminsteps to 100 and srcsteps to 100 did not help, and the held filter alone failed the same way, so the cause is the zero-current state itself, in which nearly every node of the filter is held only by leakage. The nodes are now held by ideal switches (1 Ohm on, 1e15 Ohm off) through the operating point and released at 1 ns. Whichever solver ngspice ends on then reaches the held state, and the bench reads the held nodes before release and prints 1000 us if they are more than 10 mV off.

## Start-up pull-up sized for every zero-current state

With MS1 at 0.15 um x 5 um the reference took 3.8 us at slow to reach half its current from the zero-current operating point (held nodes released by the switches above). The plan asks for about 2 us at every corner. MS1's current sets how fast st turns MS3 on while vbp's gate capacitance is pulled down, and the delay falls steeply with it: at slow, from the zero-current operating point and from release after pd, 1.82 us at L 2 um, 1.26 us at 1.5 um, 0.37 to 0.47 us at 1 um and 0.12 us at 0.5 um (scratch runs of the startup bench on the schematic bias cell). MS1 is now 2 um long. Once running it carries 2.0 to 3.5 uA, which MS2 sinks with st at 25 to 33 mV, well under the threshold of MS3 and MS4 (operating point of the filter at tt, slow and fast). In power-down its gate is on pd, so it draws nothing.
