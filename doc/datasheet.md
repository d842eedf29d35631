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
2. Compute the code that brings the corner to 10 MHz from the bank's design values (fixed 0.85 pF, unit 36.2 fF, node 0.796 pF a side; the unit is the drawn bank's mean step, which its bottom-plate wiring keeps under the MIM's 40.5 fF), and clamp it to 0..31.
3. Measure at that code. While the error is more than half a code step and one step towards the target improves it, take that step and measure again.
4. Keep the best code, and flag it as saturated if the search stopped at code 0 or 31 still outside half a step. Write the code to the chip's register file.
5. Verify: the last measurement at the chosen code is the trimmed corner, and it is reported with the code.

The corner must be read through the receiver's own next stage, with that path's response divided out. There is no pad or probe on outp or outn: a probe loads V2 alone, changes C2/C1 and trims the die to a wrong code. In CI the trim bench runs this procedure on the transistor filter at every corner and mismatch sample.

## Performance

Every figure below is from `signoff run signoff/biquad.toml` on commit 174a145 in the work tree (SIGNOFF PASS, 17 of 17 rows and 3 of 3 planted faults, 21 minutes), except damped_cm and even_steps, which are from `signoff run signoff/integrator.toml` and `signoff run signoff/trim_bank.toml` on the same work tree (SIGNOFF PASS, each with DRC, LVS, its own row and its planted fault). The Netlist column says what was simulated. "Extracted" means the filter with both integrators, the next stage's integrator and V1's second trim bank extracted from the drawn layout (837 wiring capacitors in each integrator, capacitance only), and the bias cell from its schematic with estimated wire loads; signoff's own table prints "met on the schematic" for these rows because the bias cell stays schematic. "Model" means the real-number model with the parameters characterised at that corner.

Corners: tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -20 C) and fast (ff, bcs passives, 1.32 V, 85 C), vcm 0.70 V. Rows with mismatch use fixed-seed samples: 30 for the trim, shape and common-mode rows, 50 for the offset and 100 for the mismatch tool's Monte Carlo.

| Row | Limit | Result | Worst case | Netlist |
|---|---|---|---|---|
| trim_accuracy: after the trim procedure, \|f-3dB - 10 MHz\| / 10 MHz | at most 2% | 0.02 to 0.95% | tt, sample 1 | extracted |
| held_accuracy: trimmed code held over 1.08 to 1.32 V and -20 to 85 C | at most 5% | 0.14 to 1.88% | fast, 85 C, 1.08 V | extracted |
| cm_low_supply: \|output common mode - vcm\| at 1.08 V | at most 50 mV | 0.2 to 31.3 mV | fast, sample 24 | extracted |
| passband_gain: gain at 100 kHz | -0.5 to 0.5 dB | -0.14 to -0.03 dB | fast | extracted |
| linearity: HD3, 200 mVpp differential at 1 MHz | at most -40 dBc | -54.1 dBc | slow | extracted |
| offset_sigma: untrimmed output offset, Monte Carlo sigma | at most 5 mV | 2.82 to 2.92 mV | fast | extracted |
| nbma_agreement: noise-based offset sigma against Monte Carlo | at most 20% | 1.2 to 2.0% | slow | extracted |
| power: supply power after start-up, tt | at most 1.2 mW | 0.66 mW | tt | extracted |
| noise (stretch): output noise 1 kHz to 10 MHz, from .noise | at most 150 uVrms | 171 to 197 uVrms, missed | fast | extracted |
| function_typical: -3 dB corner at code 12, tt | 9.5 to 10.5 MHz | 10.20 MHz | tt | extracted |
| function_corners: 1 MHz tone over the strongest other output component (the 40 MHz tone), code 12 | at least 18 dB | 20.7 to 26.0 dB | fast | extracted |
| cmfb_stability: phase margin of each common-mode loop, codes 0 and 31 | at least 45 deg | 65.3 to 83.8 deg | fast | extracted |
| bias_startup: start-up delay of the reference | at most 10 us | 0.9 to 4.8 us | slow | extracted (bias schematic) |
| model_agreement: model f-3dB against the transistors', code 12 | at most 3% | 0.49 to 0.63% | fast | model against extracted |
| butterworth_shape: gain at 5 MHz after trim | -0.51 to -0.01 dB | -0.40 to -0.26 dB | slow, sample 28 | extracted |
| q_over_code: Q at code 31 against code 0 at 27 C and 1.2 V | at most 2% | 0.00 to 0.60% | slow, sample 3 | extracted |
| feedback_transconductance: G2 from its block run, tt | 85 to 105 uS | 94.0 uS | tt | extracted |
| integrator_extracted: wiring capacitors in the simulated integrator | at least 1 | 837 | tt | extracted |
| damped_cm: damped integrator's output common mode at 1.08 V | at most 30 mV | 6.2 to 25.8 mV | fast | extracted |
| even_steps: largest code step of the bank alone over its mean step | at most 1.5 | 1.22 to 1.26 | fast | extracted bank |

The noise row is a stretch goal of the specification and gates nothing. The noise bench splits the output noise power by device group from each device's noise parts in the same run. At tt the fixed loads give 40.6%, the tails 29.7%, the controlled loads 14.9%, R_s 10.6%, the input pairs 3.4% and the bench's source resistors 0.8%, and the flicker parts of all devices together 4.8% (slow and fast within 2 points of these). Reaching 150 uVrms would take more capacitance and more current density in the loads and tails.

Planted faults, each caught in that run: uncrossed_damping (GQ wired non-inverting, so the filter oscillates near 6 MHz) fails function_corners (-20.6 to -13.1 dB); half_degeneration (R_s drawn with 10 segments instead of 20, in the sheet and in the layout) fails function_typical (16.42 MHz); the same patch moves the model's characterised G2 from 94.0 to 149.1 uS and fails feedback_transconductance, while the model still follows the transistors (16.27 against 16.43 MHz, 1.0%). swapped_centroid_gate (a cross-quad gate swapped in the layout) fails LVS in the integrator's configuration, and mixed_bank_rows (two bits in each row of the bank) fails even_steps in the bank's configuration.

## Trim bank

Each node carries one bank: a fixed 0.85 pF and 31 units of 40.5 fF a side in binary groups, each group's bottom plates switched to vss by an NMOS sized 0.5 um a unit. V1 carries a second bank and the 756 fF Q capacitor, so that C1 stays twice C2 at every code. Drawn, a unit that is switched off keeps about 4 fF of bottom-plate wiring, so a code step is about 36 fF a side (the bank's mean differential step is 18.1 fF at tt, 20.1 fF at slow and 16.2 fF at fast, bank bench of the trim bank's configuration). Each row of the unit array holds one bit, so the steps stay in proportion to the units: the largest step is 1.22 to 1.26 mean steps.

In the run named under Performance, at 27 C and 1.2 V over 30 samples a corner:

| Corner | Code 0 | Code 31 | Chosen codes | Q at codes 0 and 31 | Worst Q difference |
|---|---|---|---|---|---|
| tt | 12.55 to 13.04 MHz | 7.46 to 7.75 MHz | 11 to 14 | 0.682 to 0.702 | 0.13% |
| slow | 10.87 to 11.29 MHz | 6.39 to 6.63 MHz | 4 to 6 | 0.675 to 0.699 | 0.60% |
| fast | 14.65 to 15.23 MHz | 8.83 to 9.19 MHz | 22 to 24 | 0.688 to 0.709 | 0.53% |

Code 0 at slow and code 31 at fast both reach 5% beyond 10 MHz on every sample, and no code saturated.

## Real-number model

model/biquad.sv is the chip-level view. It integrates the two node equations above at a fixed step (parameter STEP, 0.5 ns by default, fourth-order Runge-Kutta), with each transconductor's tail-limited curve (its cubic and fifth-order terms exact near zero), the node's conductance with its cubic term, and C(n) from the code on t0 to t4. Compile it with `iverilog -g2012`.

```
biquad #(.PARAMS("build/model/params_tt.txt"), .STEP(0.5e-9), .OFFSET_SEED(0))
  filter (.inp(inp), .inn(inn), .vcm(vcm), .vdd(vdd), .vss(vss),
          .t0(t0), .t1(t1), .t2(t2), .t3(t3), .t4(t4),
          .outp(outp), .outn(outn), .out_diff(out_diff), .out_cm(out_cm));
```

- The ports inp, inn, vcm, vdd, vss and the outputs are `real`; the trim pins are logic. outp and outn sit at vcm plus and minus half of V2; out_diff is V2 and out_cm the output common mode.
- The parameters come from a file that model/characterize.tcl writes for each corner (build/model/params_CORNER.txt) from block runs on the netlist that signoff simulates: G and the curves from a DC and AC run of the drawn integrator with its outputs held at vcm, the node conductance from a sweep of those outputs, the capacitances from the imaginary part of the admittances near 10 MHz at codes 0, 1, 16 and 31, and the input offset sigma from the noise-based mismatch tool. A plusarg `+params=FILE` overrides PARAMS for every instance of a run.
- OFFSET_SEED = 0 gives no offset; any other value draws one input offset from the characterised sigma.
- A trim bit at x or z makes every output NaN and raises an error, once for each change. A supply outside 1.08 to 1.32 V gives one warning.
- The model has no noise, no common-mode dynamics and no supply or temperature dependence of its own: each corner is a parameter file.

## Model against the transistors

From the model bench (model/bench.tcl) in the signoff run named under Performance, at code 12; the transistor figure is the AC corner of the extracted filter at the corner's supply and temperature.

| Corner | Model f-3dB | Transistor f-3dB | Agreement | Halved step moves the corner by | G1, G2 | Input offset sigma |
|---|---|---|---|---|---|---|
| tt | 10.269 MHz | 10.207 MHz | 0.60% | 0.007% | 96.5, 94.0 uS | 2.99 mV |
| slow | 8.709 MHz | 8.667 MHz | 0.49% | 0.005% | 88.7, 86.4 uS | 2.89 mV |
| fast | 12.053 MHz | 11.978 MHz | 0.63% | 0.009% | 105.0, 102.1 uS | 3.04 mV |

The model reads 0.5 to 0.6% high at every corner. Its C(n) is a straight line fitted through codes 0, 1, 16 and 31, and code 12 need not lie on it: the drawn bank's two small bits, in the array's bottom row, step about 5% less a unit than the others (bank bench at tt). At codes 0 and 31 the two differ by only 0.31% and 0.34% at tt (Long records, below).

## Long records on the model

`make records` characterises the model at tt, slow and fast and writes its long records, the Model records, with model/records.tcl; the records now in the project were made by `make records` on commit b44a1c1, whose cells, decks and model equal those of the run named under Performance. Model figures, code 12, 1 MHz:

| Input (mVpp differential) | 100 | 200 | 300 | 400 |
|---|---|---|---|---|
| HD3 at tt (dBc) | -72.0 | -59.2 | -51.0 | -44.7 |
| HD3 at slow (dBc) | -69.1 | -56.1 | -47.6 | -41.0 |
| HD3 at fast (dBc) | -70.1 | -57.8 | -50.2 | -44.4 |

At 200 mVpp and slow the model reads -56.1 dBc against the extracted filter's -54.1 dBc (the linearity row), 2.05 dB cleaner, just beyond the 2 dB within which the Model records call the two alike, and they say so: use the model's distortion as a guide, and the linearity row as the figure. The same records give the model's corner at every code: at tt it runs from 12.98 MHz at code 0 to 7.72 MHz at code 31, where the trim bench of the same run read 12.94 and 7.69 MHz on the transistors (0.31% and 0.34% apart, against 0.60% at code 12).

## Plots

The plots are drawn by `make plots` (doc/plots.py) from the signoff run named under Performance and from the Model records; each names its run in a footnote.

![Response at codes 0, 12 and 31](plot_response.png)

The model's response at codes 0, 12 and 31, with the parameters characterised at tt, slow and fast (model figures, from the Model records).

![Trim error](plot_trim.png)

Error of the trimmed corner at every process corner and mismatch sample, against the 2% row (extracted).

![Held corner](plot_held.png)

The code chosen at 27 C and 1.2 V, held at 1.08 and 1.32 V and -20 and 85 C, against the 5% row (extracted).

![Output offset](plot_offset.png)

Untrimmed output offset of the 50 Monte Carlo samples at each corner, with the top of the noise-based mismatch ranking at tt (extracted). Each row of the ranking is one device of the schematic, named by its instance in the filter and its name on the sheet (xint1.xgma M1 is the input device M1 of integrator 1's input transconductor G1). A row sums the variance of every finger that the layout draws for its device and gives their count. Devices that connect to the same nets, such as the loads of G1 and G2 on V1, cannot be told apart and share one row. In the run named under Performance the tails MT1 and MT2 of integrator 1's two transconductors lead with 12.5 to 12.7% of the output variance each, then its input devices M1 and M2 with 10.9 to 11.5% each; the controlled and fixed loads follow with under 1.4% a row.

![Drawn integrator](integrator_layout.png)

The drawn integrator, about 192 um by 268 um (made by `make layout`, picture by layout/render.py).

## Known limits

- Output noise is 171 to 197 uVrms against the 150 uVrms stretch goal (above).
- Q sits at about 0.69 rather than 0.707, because the nodes' own conductance adds damping to GQ's (the Q capacitor is set where Q is the same at codes 0 and 31). The gain at 5 MHz after trim reads -0.40 dB worst against the -0.51 dB limit of butterworth_shape.
- At ff, 85 C, 1.08 V the input cascode keeps 115 to 126 mV of Vds, under its Vdsat, and the output common mode sits 23 to 24 mV off vcm without mismatch. Every row is still met there (Crossings, Figures).
- The model has no noise, no common-mode dynamics and no supply or temperature dependence of its own, and its HD3 at 200 mVpp is 2.05 dB cleaner than the filter's at slow.
