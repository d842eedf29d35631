# Crossings

The CI corners put slow process with low supply and cold, and fast process with high supply and hot. These runs cover the other combinations that the specification's ranges allow. Each block's shortest bench was run once, without mismatch, at five crossing corners, with both integrators and the next stage extracted from the drawn layout, the bias cell and V1's second bank from their schematics. Every figure below comes from one command:

```
make crossings        # bash benches/crossings.sh, on commit 18f780e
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

| Corner | Passband gain (dB) | f-3dB, code 12 (MHz) | Loop margin (deg) | Start-up (us) | Common mode at 1.08 V (mV) | Trim error (%) | Held error, worst (%) | Code |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | -0.32 | 11.79 | 68.0 | 4.34 | 22.9 | 0.01 | 1.87 | 24 |
| ff_cold_high | +0.02 | 12.04 | 62.8 | 2.25 | 7.8 | 0.01 | 1.87 | 24 |
| ss_cold_high | +0.04 | 8.76 | 66.7 | 3.13 | 14.2 | 0.76 | 1.29 | 4 |
| ss_bcs | -0.09 | 11.75 | 63.9 | 4.78 | 15.2 | 0.80 | 2.32 | 24 |
| ff_wcs | -0.14 | 8.81 | 70.4 | 3.09 | 24.3 | 0.04 | 1.93 | 5 |

Every row that applies at these corners is met. The f-3dB column is the untrimmed corner at code 12, which the function_typical row judges at tt alone, so the sim's line "function_typical missed" at each crossing is no failure of the filter. The trim bench trims at 27 C and 1.2 V of the corner's process and passives and then holds the code at 1.08 and 1.32 V and -20 and 85 C, so ff_hot_low and ff_cold_high, which share process and passives, give the same trim figures. No code saturated. The bank's range at 27 C and 1.2 V reaches 14.58 to 14.69 MHz at code 0 with bcs passives and 6.61 to 6.67 MHz at code 31 with wcs.

## Margins that are thin

- The cascode's Vds falls to 115 mV at ff_wcs and 126 mV at ff_hot_low (cascode_vds_mv of the headroom print), under the Vdsat of about 166 mV that the design review read at ff and 85 C. The gain and the held corner stay met there, but this is where the node's conductance rises first (the design review's case H1).
- The output common mode is 22.9 to 24.3 mV off vcm at ff and 85 C without mismatch, under the 50 mV row but near the 30 mV design budget (case H3).
- The reference cascode keeps 97 mV over its Vdsat at ss_bcs (bias_cascode_headroom_mv), the least of all corners.
