# Crossings

The CI corners put slow process with low supply and cold, and fast process with high supply and hot. These runs cover the other combinations that the specification's ranges allow. Each block's shortest bench was run once, without mismatch, at five crossing corners, with both integrators, the next stage and V1's second bank extracted from the drawn layout, and the bias cell from its schematic. Every figure below comes from one command:

```
make crossings        # bash benches/crossings.sh, on commit 8f56457
```

It runs `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` for the benches ac (transconductor), stability (cmfb), startup (bias), cm and trim (trim bank), and then the cascode bench with `--schematic`, which reads the input cascodes' Vdsat from the schematic integrator, since the extracted one keeps no device names. Each log is kept in build/crossings. benches/crossings.toml adds the crossing corners and the cascode bench to the filter's configuration.

| Corner | Process | Passives | Supply | Temperature |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 1.08 V | 85 C |
| ff_cold_high | ff | bcs | 1.32 V | -20 C |
| ss_cold_high | ss | wcs | 1.32 V | -20 C |
| ss_bcs | ss | bcs | 1.08 V | -20 C |
| ff_wcs | ff | wcs | 1.32 V | 85 C |

## Figures

| Corner | Passband gain (dB) | f-3dB, code 12 (MHz) | Loop margin (deg) | Start-up (us) | Common mode at 1.08 V (mV) | Trim error (%) | Held error, worst (%) | Code | Q, codes 0 and 31 | Q difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | -0.37 | 11.54 | 71.8 | 4.11 | 16.6 | 0.78 | 0.75 | 21 | 0.699, 0.692 | 0.93 |
| ff_cold_high | -0.02 | 11.74 | 63.6 | 1.85 | 2.2 | 0.78 | 0.92 | 21 | 0.699, 0.692 | 0.93 |
| ss_cold_high | +0.01 | 8.67 | 68.2 | 2.27 | 16.2 | 0.26 | 0.31 | 5 | 0.689, 0.688 | 0.07 |
| ss_bcs | -0.11 | 11.79 | 67.3 | 4.02 | 15.5 | 0.13 | 1.64 | 23 | 0.697, 0.692 | 0.74 |
| ff_wcs | -0.13 | 8.51 | 71.2 | 2.82 | 15.4 | 0.37 | 0.58 | 4 | 0.688, 0.687 | 0.15 |

Every row that applies at these corners is met. The f-3dB column is the untrimmed corner at code 12, which the function_typical row judges at tt alone, so the sim's line "function_typical missed" at each crossing is no failure of the filter. The trim bench trims at 27 C and 1.2 V of the corner's process and passives and then holds the code at the crossing's own supply and temperature, so ff_hot_low and ff_cold_high, which share process and passives, choose the same code and differ only in the held error. No code saturated. The bank's range at 27 C and 1.2 V reaches 15.09 to 15.43 MHz at code 0 with bcs passives and 6.25 to 6.38 MHz at code 31 with wcs.

## Headroom

Each figure is the least over the four transconductors, the two cmfbs or the reference, read by the headroom print of the ac bench on the extracted filter. The cascode's Vdsat comes from the cascode bench on the schematic at the same crossing, and its margin is the extracted Vds less that Vdsat.

| Corner | Tail Vds | Pair Vds | Cascode Vds | Cascode Vdsat | Cascode margin | Load Vsd | MQ Vsd | cmfb pair Vds | Reference cascode Vds, margin |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 322 | 132 | 212 | 142 | 70 | 397 | 379 | 203 | 264, 112 |
| ff_cold_high | 296 | 111 | 288 | 101 | 187 | 622 | 635 | 476 | 523, 419 |
| ss_cold_high | 216 | 118 | 366 | 97 | 270 | 602 | 622 | 458 | 401, 300 |
| ss_bcs | 207 | 121 | 372 | 98 | 275 | 363 | 381 | 220 | 131, 24 |
| ff_wcs | 337 | 127 | 205 | 140 | 65 | 635 | 623 | 445 | 557, 413 |

All figures are in mV. The input cascode keeps at least its Vdsat plus 65 mV at every crossing. At the fast CI corner the cascode bench reads 74 mV of margin.

## Start-up, power-down and wake

The bias cell gained pd and a shorter start-up pull-up after the runs above, so their start-up column is the earlier cell's, from its one held state. The startup, pd and wake benches were run again at each crossing on commit 51d07c5, with `signoff sim benches/crossings.toml BENCH --corner ff_hot_low,ff_cold_high,ss_cold_high,ss_bcs,ff_wcs --samples 0`, the filter extracted as above. benches/crossings.sh now lists pd and wake beside the other benches; the script was not run whole after that change.

| Corner | Start-up: ramped, stepped, held from uic, held from an op, released from pd (us) | Current in pd (uA) | vbn and vbp at their rails (us) | V2, V1 in pd (mV) | Wake (us) | Tone after the pd cycle (%) |
|---|---|---|---|---|---|---|
| ff_hot_low | 0.93, 2.24, 2.28, 2.28, 2.30 | 1.07 | 0.25 | 0.07, 0.13 | 4.9 | 0.08 |
| ff_cold_high | 0, 0.04, 0.04, 0.04, 0.05 | 0.025 | 0.13 | 0.02, 0.05 | 3.2 | 0.01 |
| ss_cold_high | 0, 0.14, 0.16, 0.15, 0.13 | 0.006 | 0.13 | 0.03, 0.06 | 4.4 | 0.02 |
| ss_bcs | 1.47, 2.09, 2.15, 2.14, 2.14 | 0.006 | 0.20 | 0.03, 0.07 | 4.9 | 0.01 |
| ff_wcs | 0, 0.97, 1.00, 1.00, 1.02 | 1.10 | 0.18 | 0.07, 0.12 | 5.3 | 0.07 |

Every row that applies is met. The slowest start, 2.30 us, is at 1.08 V and 85 C, where MS1 has the least drive, and at 1.32 V and -20 C the reference is up within 50 ns. The current in pd is leakage, highest at 85 C. The wake is 3.2 to 5.3 us.

## Margins that are thin

- The input pair runs near or under its own Vdsat at ff: at ff_hot_low its Vds is 132 mV against a Vdsat of about 157 mV on the schematic. The cascode's replica gives the pair more Vds when cold, where HD3 is judged (-53.3 dBc at slow), and less when hot, where the cascode needs the room. The short pair's low output resistance then sets most of the node's conductance, which holds Q near 0.69 (design failures, "Q at 0.65 without the cascode's excess phase").
- The reference cascode MNC keeps 24 mV over its Vdsat at ss_bcs, and MN2 about 24 mV over its own at ff, 85 C and 1.08 V (operating points of the schematic filter). The tails' extra overdrive raised vbn, and the reference's K = 2 and MN2's lowered drain share what is left between the two.
- The wake takes up to 5.9 us at slow (CI corner) and 5.3 us at ff_wcs against the 10 us row, above the plan's 4 us estimate, because the tone must come within 1% while the reference settles.
- The output common mode sits 15 to 17 mV off vcm at the crossings without mismatch, inside the 30 mV design budget. The tails run at a lower Vds than MN1 and carry 1 to 6% less than their ratio, which is what moves it between corners.
