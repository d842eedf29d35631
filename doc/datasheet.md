# saiga-biquad datasheet

saiga-biquad is the baseband channel-select filter of an IHP SG13G2 receiver: a fully differential second-order Butterworth gm-C lowpass with a 10 MHz -3 dB corner. A 5-bit capacitor code trims the corner to within 2% on the tester, and the code then holds the corner within 5% from 1.08 to 1.32 V and -20 to 85 C. The IP is analog only. It has no clock and no logic of its own: the trim code comes from the chip's register file on five pins, so there is no synthesis or OpenROAD flow for it.

It is delivered as transistor-level schematics (xschem), the drawn integrator and the drawn second trim bank (Magic scripts, GDS built by `make layout`), a tester trim procedure (trim/trim.tcl), a noise-based mismatch analysis tool (mismatch/), and a real-number SystemVerilog model (model/biquad.sv) with per-corner parameters characterised from block runs.

## Block diagram

```
             +---------- G2 (inverting) -----------+
             v                                     |
 in ---> G1 -+--> V1 [C1 = 2C] --> G3 --> V2 [C2 = C] -+---> out
                                           ^     |
                                           +-GQ--+  (inverting, damping)

 Integrator 1 = G1 + G2 + cmfb + trim bank   (plus a second bank and the Q capacitor on V1)
 Integrator 2 = G3 + GQ + cmfb + trim bank
 A constant-gm reference with a start-up branch biases all four transconductors and both cmfb amplifiers.
```

The filter's equations, which the model integrates, are

```
C1(n) dV1/dt = G1 f(vin + vos1) - G2 f(V2) - g1(V1)
C2(n) dV2/dt = G3 f(V1)        - GQ f(V2) - g2(V2)          C(n) = Cfixed + n Cunit + Cpar
```

with f each transconductor's tail-limited large-signal curve and g(V) the node's own conductance with its cubic term. w0 = sqrt(G2 G3 / (C1 C2)), and Q is set by C1/C2 = 2 and GQ.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | analog input | differential input, common mode at vcm, driven through the previous stage's output impedance (the benches use 1 kOhm a side) |
| outp, outn | analog output | differential output (node V2), drives the next integrator's input directly, no buffer |
| vcm | analog input | common-mode reference, 0.70 V from the chip at every supply |
| t0 to t4 | digital input | trim code n, CMOS levels at vdd, t4 the MSB, static in operation; 31 is the largest capacitance (lowest corner), 12 is nominal |
| pd | digital input | power-down, CMOS levels at vdd, high = down; tie low where the filter always runs |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| vcm | 0.70 V, independent of vdd |
| Input level | 200 mVpp differential for the linearity row; larger inputs are limited by the tails (model records below) |
| Load | the receiver's next integrator stage; the benches load outp and outn with a second drawn integrator |
| Trim | once on the tester at 27 C and 1.2 V; the code is then static |

## How to trim

The tester procedure is trim/trim.tcl (`trim::search_code`). It runs at 27 C and 1.2 V:

1. Set the code to 12 and measure the -3 dB corner.
2. Compute the code that brings the corner to 10 MHz from the bank's design values (fixed 1.80 pF, unit 68.4 fF, node 1.03 pF a side; the unit is the drawn bank's mean step, which its bottom-plate wiring keeps under the MIM's 74 fF), and clamp it to 0..31.
3. Measure at that code. While the error is more than half a code step and one step towards the target improves it, take that step and measure again.
4. Keep the best code, and flag it as saturated if the search stopped at code 0 or 31 still outside half a step. Write the code to the chip's register file.
5. Verify: the last measurement at the chosen code is the trimmed corner, and it is reported with the code.

The corner must be read through the receiver's own next stage, with that path's response divided out. There is no pad or probe on outp or outn: a probe loads V2 alone, changes C2/C1 and trims the die to a wrong code. In CI the trim bench runs this procedure on the transistor filter at every corner and mismatch sample.

## Performance

Every figure below is from `signoff run signoff/biquad.toml` on commit 51d07c5 (SIGNOFF PASS, 22 of 22 rows and 4 of 4 planted faults, 24 minutes), except damped_cm and even_steps, which are from `signoff run signoff/integrator.toml` and `signoff run signoff/trim_bank.toml` on commit 5bd417a, whose integrator and bank equal 51d07c5's (SIGNOFF PASS, each with DRC, LVS, its own row and its planted fault). The Netlist column says what was simulated. "Extracted" means the filter with both integrators, the next stage's integrator and V1's second trim bank extracted from the drawn layout (780 wiring capacitors in each integrator, capacitance only), and the bias cell and the power-down switches at the top from their schematics, the bias cell with estimated wire loads; signoff's own table prints "met on the schematic" for these rows because the bias cell stays schematic. "Model" means the real-number model with the parameters characterised at that corner.

Corners: tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -20 C) and fast (ff, bcs passives, 1.32 V, 85 C), vcm 0.70 V. Rows with mismatch use fixed-seed samples: 30 for the trim, shape and common-mode rows, 50 for the offset and 100 for the mismatch tool's Monte Carlo.

| Row | Limit | Result | Worst case | Netlist |
|---|---|---|---|---|
| trim_accuracy: after the trim procedure, \|f-3dB - 10 MHz\| / 10 MHz | at most 2% | 0.02 to 1.10% | slow, sample 15 | extracted |
| held_accuracy: trimmed code held over 1.08 to 1.32 V and -20 to 85 C | at most 5% | 0.11 to 1.54% | tt, 85 C, 1.08 V | extracted |
| cm_low_supply: \|output common mode - vcm\| at 1.08 V | at most 50 mV | 0.1 to 20.2 mV | fast, sample 21 | extracted |
| passband_gain: gain at 100 kHz | -0.5 to 0.5 dB | -0.14 to -0.09 dB | fast | extracted |
| linearity: HD3, 200 mVpp differential at 1 MHz | at most -40 dBc | -53.3 dBc | slow | extracted |
| offset_sigma: untrimmed output offset, Monte Carlo sigma | at most 5 mV | 2.97 to 2.99 mV | fast | extracted |
| nbma_agreement: noise-based offset sigma against Monte Carlo | at most 20% | 9.1 to 11.2% | slow | extracted |
| power: supply power after start-up, tt | at most 1.2 mW | 1.06 mW | tt | extracted |
| noise (stretch): output noise 1 kHz to 10 MHz, from .noise | at most 150 uVrms | 114.5 to 134.6 uVrms | fast | extracted |
| function_typical: -3 dB corner at code 12, tt | 9.5 to 10.5 MHz | 9.97 MHz | tt | extracted |
| function_corners: 1 MHz tone over the strongest other output component (the 40 MHz tone), code 12 | at least 18 dB | 20.9 to 26.3 dB | fast | extracted |
| cmfb_stability: phase margin of each common-mode loop, codes 0 and 31 | at least 45 deg | 66.9 to 83.3 deg | fast | extracted |
| bias_startup: start-up delay of the reference, five starting states | at most 10 us | 0 to 1.84 us | slow, held from uic | extracted (bias schematic) |
| model_agreement: model f-3dB against the transistors', code 12 | at most 3% | 0.03 to 0.06% | fast | model against extracted |
| butterworth_shape: gain at 5 MHz after trim | -0.51 to -0.01 dB | -0.41 to -0.31 dB | slow, sample 9 | extracted |
| q_over_code: Q at code 31 against code 0 at 27 C and 1.2 V | at most 2% | 0.03 to 0.94% | fast, sample 10 | extracted |
| feedback_transconductance: G2 from its block run, tt | 146 to 179 uS | 162.3 uS | tt | extracted |
| integrator_extracted: wiring capacitors in the simulated integrator | at least 1 | 780 | tt | extracted |
| pd_current_typical: supply current in power-down, tt | at most 1 uA | 0.045 uA | tt | extracted (bias and switches schematic) |
| pd_current: supply current in power-down | at most 5 uA | 0.006 to 1.10 uA | fast | extracted (bias and switches schematic) |
| pd_lines: pd rising until vbn and vbp are within 50 mV of their rails | at most 1 us | 0.18 to 0.19 us | fast | extracted (bias and switches schematic) |
| wake: pd falling until the output common mode and the corner have returned | at most 10 us | 4.4 to 5.9 us | slow | extracted (bias and switches schematic) |
| pd_cycle_response: 10 MHz tone after a pd cycle against before it | at most 0.5% | 0.01 to 0.08% | fast | extracted |
| damped_cm: damped integrator's output common mode at 1.08 V | at most 30 mV | 1.4 to 18.0 mV | fast | extracted |
| even_steps: largest code step of the bank alone over its mean step | at most 1.5 | 1.15 to 1.18 | fast | extracted bank |

The noise row is a stretch goal of the specification and gates nothing, and it is met at every corner. The noise bench splits the output noise power by device group from each device's noise parts in the same run. At tt the fixed loads give 40.6%, the tails 22.0%, R_s 14.9%, the controlled loads 13.9%, the input pairs 6.9% and the bench's source resistors 1.8%, and the flicker parts of all devices together 7.0% (slow and fast within 2 points of these). The currents are about 1.6 times and G and C about 1.8 times those of the first design, and the tails and fixed loads run at more overdrive, which took the noise from 171 to 197 uVrms down to 114 to 135 uVrms for 1.06 mW at tt.

Planted faults, each caught in that run: ms1_gate_on_vss (the start-up pull-up MS1's gate back on vss, so that pd fights it) fails pd_current_typical (2.90 uA); uncrossed_damping (GQ wired non-inverting, so the filter oscillates) fails function_corners (-23.2 to -20.8 dB); half_degeneration (R_s drawn with 10 segments instead of 20, in the sheet and in the layout) fails function_typical (16.19 MHz); the same patch moves the model's characterised G2 from 162.3 to 260.8 uS and fails feedback_transconductance, while the model still follows the transistors (16.02 against 16.21 MHz, 1.2%). swapped_centroid_gate (a cross-quad gate swapped in the layout) fails LVS in the integrator's configuration, and mixed_bank_rows (two bits in each row of the bank, on tracks at minimum pitch) fails even_steps in the bank's configuration (2.88 to 3.15).

## Power-down and start-up

pd high powers the filter down. The bias cell then pulls vbn to vss and vbp to vdd, which turns off every current source of the filter, cuts its start-up pull-up MS1 and holds the start-up node low, and switches at the top hold V1 and V2 at vss and pull both common-mode outputs to vdd, so that no node floats. The trim code may be changed while pd is high. When pd falls the reference starts by itself, and the filter returns to its response before pd.

In the run named under Performance, with pd raised on the running filter at code 12:

| Corner | Supply current in pd | V2 in pd | V1 in pd | vbn and vbp at their rails | Wake | Tone after the pd cycle |
|---|---|---|---|---|---|---|
| tt | 0.045 uA | 0.02 mV | 0.07 mV | 0.18 us | 5.0 us | 0.016% |
| slow | 0.006 uA | 0.04 mV | 0.09 mV | 0.19 us | 5.9 us | 0.011% |
| fast | 1.10 uA | 0.06 mV | 0.10 mV | 0.19 us | 4.4 us | 0.080% |

The wake time runs from pd falling until the output common mode stays within 10 mV of its final value and the amplitude of a 10 MHz tone, read each period, within 1% of its amplitude before pd. The common mode is back within 2.5 to 3 us, and the rest is the reference settling after its start. At fast most of the current in pd is leakage of the common-mode amplifiers' tails, which the pull-ups on the common-mode outputs feed. At the five crossings of the ranges the wake reads 3.2 to 5.3 us and the current in pd 1.10 uA at most (doc/crossings.md).

The start-up bench reads the reference from five starting states: the supply ramped from 0 in 10 us, the supply stepped, and the reference's own nodes held at zero current until 1 ns, each from uic with every other node at zero, then the held state solved as an operating point, and release from pd on a running filter. The figure is the time from the supply's 90% point, the release or pd falling until the last upward crossing of half the reference current, counted only once vdd - vbp has reached half its final value. In the run named under Performance, in us:

| Corner | Ramped | Stepped | Held, uic | Held, operating point | Released from pd |
|---|---|---|---|---|---|
| tt | 0.33 | 1.37 | 1.41 | 1.39 | 1.39 |
| slow | 1.20 | 1.78 | 1.84 | 1.83 | 1.82 |
| fast | 0 | 1.40 | 1.44 | 1.44 | 1.45 |

A ramped start that reads 0 had the reference at half its current before the supply reached 90%. At the crossings the worst start is 2.30 us, at ff, 85 C and 1.08 V.

## Trim bank

Each node carries one bank: a fixed 1.80 pF and 31 units of 74 fF a side in binary groups, each group's bottom plates switched to vss by an NMOS sized 0.5 um a unit. V1 carries a second bank and the 0.98 pF Q capacitor, which is set where Q is the same at codes 0 and 31. Drawn, a unit that is switched off keeps about 6 fF of bottom-plate wiring, so a code step is about 68 fF a side (the bank's mean differential step is 34.2 fF at tt, 37.8 fF at slow and 30.6 fF at fast, bank bench of the trim bank's configuration). Each row of the unit array holds one bit, so the steps stay in proportion to the units: the largest step is 1.15 to 1.18 mean steps.

In the run named under Performance, at 27 C and 1.2 V over 30 samples a corner:

| Corner | Code 0 | Code 31 | Chosen codes | Q at codes 0 and 31 | Worst Q difference |
|---|---|---|---|---|---|
| tt | 12.48 to 12.95 MHz | 7.13 to 7.40 MHz | 10 to 12 | 0.679 to 0.700 | 0.48% |
| slow | 10.90 to 11.30 MHz | 6.17 to 6.39 MHz | 4 to 5 | 0.678 to 0.696 | 0.11% |
| fast | 14.55 to 15.16 MHz | 8.41 to 8.76 MHz | 19 to 22 | 0.680 to 0.706 | 0.94% |

Code 0 at slow and code 31 at fast both reach 5% beyond 10 MHz on every sample, and no code saturated.

## Real-number model

model/biquad.sv is the chip-level view. It integrates the two node equations above at a fixed step (parameter STEP, 0.5 ns by default, fourth-order Runge-Kutta), with each transconductor's tail-limited curve (its cubic and fifth-order terms exact near zero), the node's conductance with its cubic term, and C(n) from the code on t0 to t4. Compile it with `iverilog -g2012`.

```
biquad #(.PARAMS("build/model/params_tt.txt"), .STEP(0.5e-9), .OFFSET_SEED(0))
  filter (.inp(inp), .inn(inn), .vcm(vcm), .vdd(vdd), .vss(vss),
          .t0(t0), .t1(t1), .t2(t2), .t3(t3), .t4(t4), .pd(pd),
          .outp(outp), .outn(outn), .out_diff(out_diff), .out_cm(out_cm));
```

- The ports inp, inn, vcm, vdd, vss and the outputs are `real`; the trim pins and pd are logic. outp and outn sit at vcm plus and minus half of V2; out_diff is V2 and out_cm the output common mode.
- The parameters come from a file that model/characterize.tcl writes for each corner (build/model/params_CORNER.txt) from block runs on the netlist that signoff simulates: G and the curves from a DC and AC run of the drawn integrator with its outputs held at vcm, the node conductance from a sweep of those outputs, the capacitances from the imaginary part of the admittances near 10 MHz at codes 0, 1, 16 and 31, the input offset sigma from the noise-based mismatch tool, and the wake time from the wake bench. A plusarg `+params=FILE` overrides PARAMS for every instance of a run.
- OFFSET_SEED = 0 gives no offset; any other value draws one input offset from the characterised sigma.
- While pd is high every output sits at vss (out_diff at 0) and both nodes are held at zero. After pd falls from 1, x or z the outputs stay at vss for the wake time wake_s, which the characterisation reads from the wake bench at the run's corner, and the model then runs from zero. A code loaded during power-down shows only once the filter runs. pd at x or z makes every output NaN and raises an error, once for each change.
- A trim bit at x or z makes every output NaN while the filter runs and raises an error, once for each change. A supply outside 1.08 to 1.32 V gives one warning.
- The model has no noise, no common-mode dynamics and no supply or temperature dependence of its own: each corner is a parameter file.

## Model against the transistors

From the model bench (model/bench.tcl) in the signoff run named under Performance, at code 12; the transistor figure is the AC corner of the extracted filter at the corner's supply and temperature.

| Corner | Model f-3dB | Transistor f-3dB | Agreement | Halved step moves the corner by | G1, G2 | Input offset sigma | Wake time |
|---|---|---|---|---|---|---|---|
| tt | 9.974 MHz | 9.980 MHz | 0.05% | 0.007% | 166.0, 162.3 uS | 2.96 mV | 5.0 us |
| slow | 8.558 MHz | 8.560 MHz | 0.03% | 0.005% | 154.5, 151.2 uS | 2.92 mV | 5.9 us |
| fast | 11.796 MHz | 11.804 MHz | 0.06% | 0.009% | 180.1, 176.1 uS | 3.00 mV | 4.4 us |

The model reads within 0.06% of the transistors at every corner. An earlier sizing, whose 1 um cascode put, by hand estimate, a pole near 110 MHz on the pair's drains, read 2.3% apart, because the model's blocks carry no excess phase (design failures, "Cascode pole at 1 um"). The model's C(n) is a straight line fitted through codes 0, 1, 16 and 31.

## Long records on the model

`make records` characterises the model at tt, slow and fast and writes its long records, the Model records, with model/records.tcl; the records now in the project were made by `make records` on commit 51d07c5, the commit of the run named under Performance. Model figures, code 12, 1 MHz:

| Input (mVpp differential) | 100 | 200 | 300 | 400 |
|---|---|---|---|---|
| HD3 at tt (dBc) | -69.4 | -56.8 | -48.8 | -42.6 |
| HD3 at slow (dBc) | -67.6 | -54.9 | -46.7 | -40.4 |
| HD3 at fast (dBc) | -71.2 | -58.7 | -50.9 | -44.9 |

At 200 mVpp and slow the model reads -54.9 dBc against the extracted filter's -53.3 dBc (the linearity row), 1.6 dB cleaner, within the 2 dB in which the Model records call the two alike. The same records give the model's corner at every code: at tt it runs from 12.83 MHz at code 0 to 7.37 MHz at code 31, where the trim bench on the nominal die read 12.90 and 7.37 MHz on the transistors (`signoff sim signoff/biquad.toml trim --samples 0` on the design before power-down, 0.53% and 0.00% apart).

## Plots

The plots are drawn by `make plots` (doc/plots.py) from the signoff run named under Performance and from the Model records; each names its run in a footnote.

![Response at codes 0, 12 and 31](plot_response.png)

The model's response at codes 0, 12 and 31, with the parameters characterised at tt, slow and fast (model figures, from the Model records).

![Trim error](plot_trim.png)

Error of the trimmed corner at every process corner and mismatch sample, against the 2% row (extracted).

![Held corner](plot_held.png)

The code chosen at 27 C and 1.2 V, held at 1.08 and 1.32 V and -20 and 85 C, against the 5% row (extracted).

![Output offset](plot_offset.png)

Untrimmed output offset of the 50 Monte Carlo samples at each corner, with the top of the noise-based mismatch ranking at tt (extracted). Each row of the ranking is one device of the schematic, named by its instance in the filter and its name on the sheet (xint1.xgma M1 is the input device M1 of integrator 1's input transconductor G1). A row sums the variance of every finger that the layout draws for its device and gives their count. Devices that connect to the same nets, such as the loads of G1 and G2 on V1, cannot be told apart and share one row. In the run named under Performance the input devices M1 and M2 of integrator 1's two transconductors lead with 21.2 to 22.2% of the output variance each, since the pair is 40 um by 0.2 um for the cascode's headroom, then the tails MT1 and MT2 with 2.6 to 2.7% each; the controlled and fixed loads follow with under 0.7% a row.

![Drawn integrator](integrator_layout.png)

The drawn integrator, about 230 um by 324 um (made by `make layout`, picture by layout/render.py).

## Known limits

- Q sits at about 0.69 rather than 0.707, because the nodes' own conductance adds damping to GQ's (the Q capacitor is set where Q is the same at codes 0 and 31). The short input pair's low output resistance sets most of that conductance. The gain at 5 MHz after trim reads -0.41 dB worst against the -0.51 dB limit of butterworth_shape.
- The input cascode keeps its Vdsat plus 65 mV at every crossing, but the input pair runs up to 25 mV under its own Vdsat at ff and 85 C, and the reference cascode keeps 24 mV over its Vdsat at ss with bcs passives and 1.08 V. Every row is still met there (Crossings, Headroom).
- The offset sigma is 2.97 to 2.99 mV against the 5 mV row, up from 2.8 to 2.9 mV before the noise redesign, because the input pair is 8 um2 where it was 15 um2. The run before power-down read 3.24 to 3.28 mV on the same integrators: the power-down devices take mismatch draws of their own, which moves every later draw, so the 50 fixed-seed samples are another set. For the same reason the 100 samples of the mismatch tool's Monte Carlo moved from within 1.3% of its noise-based estimate to 9.1 to 11.2% above it, while the estimate itself did not move (2.89 to 2.95 mV of output offset). The sigma of 100 samples has about 7% of sampling error.
- The wake from power-down takes 4.4 to 5.9 us against the 10 us row, more than the 4 us that the plan estimated at slow. The output common mode is back within 2.5 to 3 us, and the rest is the tone's amplitude coming within 1% while the reference current settles after its start.
- In power-down at fast and 85 C the filter draws 1.10 uA, most of it leakage of the common-mode amplifiers' tails fed by the pull-ups on their outputs. The row allows 5 uA at every corner and 1 uA at tt, where it draws 0.045 uA.
- The start-up from the held zero-current state solved as an operating point relies, at slow, on ngspice's transient op: there the operating point fails gmin and source stepping, since most nodes are held by leakage alone. Switches hold the reference's nodes in that state, and the bench checks them before release (design failures, "Zero-current operating point not solved at slow").
- The model has no noise, no common-mode dynamics and no supply or temperature dependence of its own, and its HD3 at 200 mVpp is 1.6 dB cleaner than the filter's at slow.
