# Crossings

The CI corners put slow process with low supply and cold, and fast process with high supply and hot. These runs cover the other combinations that the specification's ranges allow. Each block's shortest bench was run once, without mismatch, at five crossing corners, with both integrators, the next stage and V1's second bank extracted from the drawn layout, and the bias cell from its schematic. Every figure below comes from one command:

```
make crossings        # bash benches/crossings.sh, on commit 174a145
```

It runs `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0` for the benches ac (transconductor), stability (cmfb), startup (bias), cm and trim (trim bank), and keeps each log in build/crossings. benches/crossings.toml adds the crossing corners to the filter's configuration.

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
| ff_hot_low | -0.32 | 11.77 | 68.2 | 4.34 | 22.9 | 0.00 | 1.88 | 24 | 0.698, 0.694 | 0.52 |
| ff_cold_high | +0.02 | 12.03 | 63.1 | 2.24 | 7.8 | 0.00 | 1.88 | 24 | 0.698, 0.694 | 0.52 |
| ss_cold_high | +0.04 | 8.77 | 66.9 | 3.13 | 14.2 | 0.47 | 1.00 | 5 | 0.683, 0.687 | 0.51 |
| ss_bcs | -0.09 | 11.74 | 64.2 | 4.78 | 15.2 | 0.80 | 2.33 | 24 | 0.698, 0.695 | 0.47 |
| ff_wcs | -0.14 | 8.82 | 70.6 | 3.09 | 24.3 | 0.57 | 2.47 | 6 | 0.683, 0.686 | 0.50 |

Every row that applies at these corners is met. The f-3dB column is the untrimmed corner at code 12, which the function_typical row judges at tt alone, so the sim's line "function_typical missed" at each crossing is no failure of the filter. The trim bench trims at 27 C and 1.2 V of the corner's process and passives and then holds the code at 1.08 and 1.32 V and -20 and 85 C, so ff_hot_low and ff_cold_high, which share process and passives, give the same trim figures. No code saturated. The bank's range at 27 C and 1.2 V reaches 15.01 to 15.13 MHz at code 0 with bcs passives and 6.58 to 6.64 MHz at code 31 with wcs.

## Margins that are thin

- The cascode's Vds falls to 115 mV at ff_wcs and 126 mV at ff_hot_low (cascode_vds_mv of the headroom print), under the Vdsat of about 166 mV that the design review read at ff and 85 C. The gain and the held corner stay met there, but this is where the node's conductance rises first (the design review's case H1).
- The output common mode is 22.9 to 24.3 mV off vcm at ff and 85 C without mismatch, under the 50 mV row but near the 30 mV design budget (case H3).
- The reference cascode keeps 97 mV over its Vdsat at ss_bcs (bias_cascode_headroom_mv), the least of all corners.
