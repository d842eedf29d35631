# saiga-biquad

saiga-biquad is the baseband channel-select filter of an IHP SG13G2 receiver. It is a fully differential second-order Butterworth gm-C lowpass with a 10 MHz corner, trimmed to within 2% by a 5-bit capacitor code, and it holds that corner from 1.08 to 1.32 V and -20 to 85 C. It is built from sg13_lv transistors with the kit's rppd resistors and cap_cmim capacitors. A tester trim procedure, a noise-based mismatch analysis tool and a real-number SystemVerilog model come with it, and its integrator is drawn in Magic and simulated extracted in place. doc/datasheet.md is the datasheet. The IP has no logic of its own (the trim code comes from the chip on five pins), so it has no synthesis or OpenROAD flow.

```
             +---------- G2 (inverting) -----------+
             v                                     |
 in ---> G1 -+--> V1 [C1 = 2C] --> G3 --> V2 [C2 = C] -+---> out
                                           ^     |
                                           +-GQ--+  (inverting, damping)
```

Four source-degenerated transconductors form two integrators. Each integrator holds the two transconductors of its node, a common-mode feedback amplifier and a trim bank. A second trim bank and a fixed capacitor on V1 keep C1/C2 at 2, so Q rests on a capacitor ratio and the trim code moves only the corner. A constant-gm reference with a start-up branch biases every block, and a cascode on its mirror keeps its current within 2.4% over supply. A power-down pin pd turns every current off, holds both nodes at vss and leaves 0.05 uA of leakage at tt; the filter is back at its response within 6 us of pd falling, and the reference starts within 2.3 us from every zero-current state at every corner and crossing.

Each transconductor has a cascoded input pair, whose cascode gate is taken from the midpoint of the degeneration resistor through a replica diode and a resistor, so that the pair's Vds follows the input common mode and process. The pair is 0.2 um long, where the kit's threshold roll-up lifts its Vgs, which leaves the cascode its Vdsat plus 65 mV at every crossing, and the replica is shorter than the cascode, so that the pair gets more Vds when cold and less when hot. The tails and the fixed loads run at more overdrive than a weak-inversion source, which lowers their noise, and the currents, G and C are about 1.6 to 1.8 times those of the first design, for output noise of 115 to 135 uVrms at 1.06 mW. The cascodes keep the node's own conductance positive and small, which holds Q over supply and temperature. The degeneration resistor is 20 short rppd segments, whose contacts give it a negative temperature slope that offsets the node's rising conductance. The input transconductors G1 and G3 have 3% more G than G2 and GQ, which offsets that conductance in the passband gain. The design review and the design failures in doc/ give the reasons and the attempts.

## Results

The table is copied from spec/table.md of `signoff run signoff/biquad.toml` on commit 51d07c5. Its verdict was SIGNOFF PASS (22 of 22 rows, 4 of 4 planted faults). The last five rows are the power-down's, and every bench runs with pd low except the pd and wake benches. Both integrators of the filter, the bench's next stage and the second trim bank on V1 are drawn, and signoff extracts them from their layouts (the row integrator_extracted counts the integrator's 780 wiring capacitors in the netlist of the trim search). The bias cell is simulated from its schematic with estimated wire loads, so signoff labels every row "on the schematic". The model_agreement row compares the real-number model with the transistors at each corner. The datasheet (doc/datasheet.md) gives the same figures with their conditions, and the Model records (doc/model_records.md) hold the model's long records.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after the trim procedure at 27 C and 1.2 V, \|f-3dB - 10 MHz\| / 10 MHz, at every process corner and mismatch sample (transistors) | at most 2 | 1.1007 | % | slow temp=27 vdd=1.2 sample 15 | 0.0222 | 1.1007 | met on the schematic |
| with the code chosen at 27 C and 1.2 V held, \|f-3dB - 10 MHz\| / 10 MHz across supply and temperature (extracted integrator) | at most 5 | 1.5369 | % | tt temp=85 vdd=1.08 | 0.1109 | 1.5369 | met on the schematic |
| \|output common mode - vcm\| at 1.08 V, every mismatch sample (extracted integrator) | at most 50 | 20.205 | mV | fast vdd=1.08 sample 21 | 0.13392 | 20.205 | met on the schematic |
| differential gain at 100 kHz (transistors) | at least -0.5, at most 0.5 | -0.14342 | dB | fast | -0.14342 | -0.085609 | met on the schematic |
| HD3 for 200 mVpp differential at 1 MHz (extracted integrator) | at most -40 | -53.279 | dBc | slow | -53.279 | -53.279 | met on the schematic |
| untrimmed differential output offset, sigma from Monte Carlo (transistors) | at most 5 | 2.9923 | mV | fast, sigma of 50 samples | 2.9739 | 2.9923 | met on the schematic |
| \|noise-based offset sigma / fixed-seed Monte Carlo offset sigma - 1\| at each process corner (transistors) | at most 20 | 11.227 | % | slow | 9.0624 | 11.227 | met on the schematic |
| supply power from a transient after start-up (transistors) | at most 1.2 | 1.058 | mW | tt | 1.058 | 1.058 | met on the schematic |
| differential output noise integrated from 1 kHz to 10 MHz, from .noise | at most 150 | 134.6 | uVrms | fast | 114.49 | 134.6 | met on the schematic (stretch) |
| -3 dB corner at the nominal trim code (transistors) | at least 9.5, at most 10.5 | 9.9679 | MHz | tt | 9.9679 | 9.9679 | met on the schematic |
| transient, nominal trim code: output level of a 1 MHz tone over that of a 40 MHz tone, both 100 mVpp differential at the input (transistors) | at least 18 | 20.949 | dB | fast | 20.949 | 26.339 | met on the schematic |
| phase margin of each common-mode feedback loop with its real loads, at the lowest and highest trim code | at least 45 | 66.886 | deg | fast | 66.886 | 83.346 | met on the schematic |
| from vdd reaching 90% of its value, ramped from 0 in 10 us and also held from the zero-current state, until the constant-gm reference carries half its design current | at most 10 | 1.8375 | us | slow | 0 | 1.8375 | met on the schematic |
| \|model f-3dB / transistor f-3dB - 1\| at the same corner and trim code, the model's gm, C and offset taken from block runs at that corner | at most 3 | 0.0619 | % | fast | 0.0344 | 0.0619 | met on the schematic |
| after trim at 27 C and 1.2 V, gain at 5 MHz relative to 100 kHz, within 0.25 dB of the Butterworth value of -0.26 dB (transistors) | at least -0.51, at most -0.01 | -0.4093 | dB | slow temp=27 vdd=1.2 sample 9 | -0.4093 | -0.3059 | met on the schematic |
| \|Q at code 31 / Q at code 0 - 1\| at 27 C and 1.2 V, Q read as the gain where the phase has fallen 90 degrees over the gain at 100 kHz, every process corner and mismatch sample (extracted integrators and V1's bank) | at most 2 | 0.9364 | % | fast temp=27 vdd=1.2 sample 10 | 0.0267 | 0.9364 | met on the schematic |
| G of the feedback transconductor G2 from its block run in the model's characterisation, within about 10% of its typical design value (162 uS after the noise redesign, 94 uS before it), so that a slip in R_s shows before trim hides it (extracted integrator) | at least 146, at most 179 | 162.33 | uS | tt | 162.33 | 162.33 | met on the schematic |
| wiring capacitors of the extracted integrator in the netlist that the trim search simulated, so that its figures are the drawn integrator's | at least 1 | 780 |  | tt | 780 | 780 | met on the schematic |
| supply current with pd high, averaged from a transient 1 to 3 us after pd rises on the running filter (extracted integrators, bias cell and pd switches from the schematic) | at most 1 | 0.045418 | uA | tt | 0.045418 | 0.045418 | met on the schematic |
| supply current with pd high at every corner, averaged from a transient 1 to 3 us after pd rises on the running filter (extracted integrators, bias cell and pd switches from the schematic) | at most 5 | 1.0983 | uA | fast | 0.0057236 | 1.0983 | met on the schematic |
| from pd rising until vbn is within 50 mV of vss and vbp within 50 mV of vdd, the bias cell's switches emptying the gates of both extracted integrators (bias cell from the schematic) | at most 1 | 0.19232 | us | fast | 0.17863 | 0.19232 | met on the schematic |
| from pd falling after 2 us in power-down until the output common mode stays within 10 mV of its final value and the amplitude of a 10 MHz tone, read each period, within 1% of its value before pd (extracted integrators, bias cell and pd switches from the schematic) | at most 10 | 5.8995 | us | slow | 4.3995 | 5.8995 | met on the schematic |
| \|amplitude of a 10 MHz tone at the output 10.5 to 11.5 us after a pd cycle / its amplitude before pd - 1\|, so that a filter that comes back at another corner or gain shows (extracted integrators) | at most 0.5 | 0.080172 | % | fast | 0.011298 | 0.080172 | met on the schematic |

The noise bench splits the output noise power by device group, from each device's noise parts in the same .noise run (the same signoff run, extracted integrators and bank; the power-down switches count with the bias). The stretch row is met at every corner, with 15 uVrms to spare at fast.

| Group | tt | slow | fast |
|---|---|---|---|
| fixed loads | 40.6% | 41.5% | 40.3% |
| tails | 22.0% | 21.3% | 22.1% |
| R_s | 14.9% | 15.4% | 14.3% |
| controlled loads | 13.9% | 12.6% | 14.8% |
| input pairs | 6.9% | 7.5% | 6.4% |
| source resistors of the bench | 1.8% | 1.7% | 1.9% |
| cascodes, trim banks, cmfb, bias, next stage | under 0.05% | under 0.05% | under 0.05% |
| flicker parts, over all groups | 7.0% | 6.9% | 7.5% |
| total (noise_uv) | 125.2 uVrms | 114.5 uVrms | 134.6 uVrms |

The trim bench also prints the bank's range and Q on every die at 27 C and 1.2 V (same run, 30 samples a corner). Code 0 reaches 10.90 to 11.30 MHz at slow and code 31 reaches 8.41 to 8.76 MHz at fast, so the range covers 10 MHz plus 5% at both ends with the samples' spread. Q reads 0.678 to 0.706 over all dies and both codes, and the two codes of one die differ by 0.94% at most (row q_over_code).

The drawn integrator alone passes `signoff run signoff/integrator.toml` with SIGNOFF PASS (on commit 5bd417a, whose integrator and bank equal those of 51d07c5, damped_cm 18.0 mV worst at fast): zero DRC errors in the kit's deck, an LVS match against the integrator with its leaf netlists, its own damped-integrator row, and the planted fault swapped_centroid_gate, which LVS catches. The drawn bank alone passes `signoff run signoff/trim_bank.toml` with SIGNOFF PASS on the same commit: zero DRC errors, an LVS match, its row even_steps (largest code step 1.15 to 1.18 mean steps over the corners) and the planted fault mixed_bank_rows, which that row catches at 2.88 to 3.15.

## Use

On a machine with the tools below, two commands do everything:

```
make          # netlists, the integrator's layout, then the filter at tt: its response, one trimmed die and the mismatch ranking
make check    # the test suites, the rule check of the layout, signoff run on each configuration, then signoff/pending
```

After the build, `make` shows the filter working in a few minutes: the AC response at code 12 with its corner (about 15 s), the trim search on the nominal die at 27 C and 1.2 V with each code it measured (about 15 s), and the noise-based mismatch ranking by schematic device with its sign check (about 3 minutes, most of it the sign check). `make benches` runs every bench once at tt with all its samples, about 1,800 CPU seconds of ngspice (the tt share of the budget under CI time).

`bash .ci/run` installs the Debian packages that are missing (Icarus among them) and runs `make check` with an empty HOME. `make records` characterises the model at tt, slow and fast and runs its long records (HD3 against level, the response at every code) into doc/model_records.md, and `make plots` draws the datasheet's plots from the last signoff run and those records (it installs matplotlib with pip where it is missing). The plots name the run by its commit, which is HEAD unless you give it as `make plots RUN_COMMIT=...`, and the script stops when the decks that the run read differ from that commit's. Both stay outside CI. While you design, run one bench at one corner, for example `signoff sim signoff/biquad.toml ac --corner tt`. `make layout` draws the integrator into build/gds/integrator.gds and V1's bank into build/gds/trim_bank.gds, and `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and process ranges, outside CI (doc/crossings.md keeps the figures).

## CI time

CI runs `make check`, whose time is almost all the filter configuration's signoff run. In the run named under Results the spec group took 1,241 s and the planted faults 200 s on 8 cores (24.0 minutes of wall time, 127 minutes of CPU for the whole signoff process), while crossing runs outside it took three more cores for its first 16 minutes. `bash .ci/run` on a clean clone of commit b6f9833, whose devices, decks and limits equal those of the run under Results (the documents, the records, comments on the sheets, a test's tasks and the tap procedure of the layout scripts differ; the drawn integrator is the same shape for shape), took 25.2 minutes on 8 cores (spec group 1,207 s, faults 237 s, 132 minutes of CPU), with no other work on the machine, and each of the three configurations ended SIGNOFF PASS; its last signoff line was "SIGNOFF PASS trim_bank: 5 passed; not applicable: lock, lef, rebuilt, goals", the lock being not applicable there because the clone had no ../shared beside it. That leaves about 5 minutes of the 30-minute limit. The tests take about 1 minute, the integrator's configuration 13 s and the bank's 12 s (23 s of CPU, its fault's rebuild of the bank included). The table gives each bench's ngspice CPU time in the earlier run on commit b783e39, read by wrapping ngspice in GNU time (signoff's own Python and the benches' Tcl are left out), before the noise redesign; that run took 1,005 s and 173 s, and the same benches on the redesigned filter took 3% longer in all. The benches that power-down brought, and the startup and model benches that it changed, were timed instead as the user time of `signoff sim` of one bench at each corner, signoff's Python included. Use it as the budget: a new bench or configuration states its CPU time here. The crossings' cascode bench, outside CI, takes about 2 CPU seconds a corner.

| Bench | Runs | ngspice CPU (s) | What bounds its length |
|---|---|---|---|
| mismatch | 3 | 1,610 | 100 fixed-seed Monte Carlo samples a corner (one op each, four at a time), the sign check of the top three devices |
| trim | 105 | 1,354 | one session a die; bits, supplies and temperature change in place, each point is an op and a 151-point AC sweep, a stored response is not simulated again |
| cm | 90 | 880 | 25 us from a 10 us supply ramp: the start-up row allows the reference until 19 us, and 20 to 25 us is averaged |
| offset | 150 | 588 | one op, shared with the headroom print |
| function | 3 | 264 | two periods of 1 MHz at a 0.5 ns step: one to settle and one for the Fourier read |
| wake | 3 | about 630 | 14.3 us at a 2 ns step: five tone periods before pd, 2 us in pd and 11.5 us after release, so that a wake of up to 10.5 us reads as itself |
| startup | 3 | about 470 | two passes with the supplies of the filters that a pass does not read turned off: 30 us from uic for the ramped, stepped and held starts (the ramp reaches 90% at 9 us and the row allows 10 us more), and 20 us from operating points for the held start and the release from pd at 3 us |
| stability | 3 | 64 | AC of the two loops at codes 0 and 31 |
| model | 3 | about 690 | the characterisation's block runs and one AC session (62 s), and the wake bench at each corner (about 630 s), from which the model takes its wake time |
| hd3 | 1 | 23 | two periods of 1 MHz at a 2 ns step |
| noise | 3 | 22 | one .noise from 1 kHz to 10 MHz |
| ac | 3 | 17 | one AC sweep |
| power | 1 | 11 | as cm |
| pd | 3 | about 37 | 3.2 us: pd rises at 0.2 us, the bias lines are down by 0.4 us, and the current is averaged 1 to 3 us after pd |
| faults | 4 entries | about 540 | uncrossed_damping reruns the function bench at three corners (256 s), half_degeneration_model the model bench at tt (about 250 s), ms1_gate_on_vss the pd bench at tt (about 15 s) |
| bank (trim_bank.toml) | 3 | under 5 | one AC point at 10 MHz for each of the 32 codes, on the bank alone |

Every operating point except the startup bench's starts at gmin stepping (noopiter), because the direct Newton attempt fails on this filter and costs about 1.8 s an op. The startup bench's first pass starts from uic, which noopiter would turn into an op (the design failures say how that moved the held start). Its second pass solves operating points without noopiter, and at slow, where the held filter's nodes other than the reference's are held by leakage alone, that operating point fails gmin and source stepping and ngspice falls back on its transient op, which signoff notes. Switches, not an .ic, hold the reference in that state, so the fallback keeps it, and the bench checks the held nodes before their release (design failures, "Zero-current operating point not solved at slow").

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output (node V2, about 3.6 pF a side), drives the next integrator directly |
| vcm | input | common-mode reference, 0.70 V from the chip at every supply |
| t0 to t4 | input | trim code, CMOS levels at vdd, t4 is the MSB, 31 is the largest capacitance, 12 is nominal |
| pd | input | power-down, CMOS levels at vdd, high = down |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

The corner must be trimmed through the receiver's own next stage with that path's response divided out. A pad or probe on outp and outn loads V2 alone, changes C2/C1 and trims the die to a wrong code.

## Layout

![Drawn integrator](doc/integrator_layout.png)

The drawn integrator (made by `make layout`, picture by layout/render.py) is about 230 um by 324 um. The trim bank sits at the bottom with its outputs facing up, and above it the input transconductor, the feedback transconductor (flipped so that their vdd rails meet) and the cmfb. The outp and outn wires run in mirror-image trunks on the two sides of the column. Each input pair is a cross-quad with dummies, the tails are common-centroid, the loads and cascodes interdigitated with dummies (each cascode in two six-finger segments a side), and the bank's binary groups are whole units with p and n columns interleaved inside a ring of dummy units. layout/rules.py measures LU.b and the wide-line spacing on both GDS files in `make check`.

![Drawn trim bank](doc/trim_bank_layout.png)

V1's second bank is the same script's cell drawn alone (picture by layout/render.py), about 155 um by 99 um, and V2's bank inside the integrator is the same cell. Each row of the unit array holds one bit, so the bottom-plate tracks of a row belong to the two sides of that bit alone: rows 2 to 8 hold bits 4 4 3 2 3 4 4 about the centre, and the bottom row, next to the small bits' switches, holds bit 1 in the inner columns and bit 0 in an outer one beside a dummy. The collectors of each bit run as a pair, 2.2 um from the next bit's. The bank's own configuration, signoff/trim_bank.toml, checks DRC and LVS of the bank alone and holds its largest code step within 1.5 mean steps (row even_steps, from the differential capacitance at every code, Im(Y) at 10 MHz on the extracted bank), with the planted fault mixed_bank_rows, which puts two bits back in each row. C_f is 34.6 um a side, above the 30 um at which the kit's Magic generator quietly clips a MIM, so layout/trim_bank.tcl raises the generator's limit to the layout rules' largest MIM, and LVS compares the drawn size with the schematic's.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and symbols (transconductor, cmfb, bias, trim_bank), drawn by hand. rs_chain.py typed out the 20 R_s segments of the transconductor sheet |
| spice/ | integrator.spice and biquad.spice, written by hand |
| layout/ | one Magic Tcl file a block (trim_bank.tcl also writes the bank alone, as V1 carries it), integrator.tcl that places and wires them, the resistor blocking step, the rule check and the picture script |
| benches/ | one ngspice deck a bench, the shared fixture and headroom report, the measures of the pd and wake benches (pd_measure.spice, wake_measure.spice), noise_groups.tcl (the noise bench's split by device group), the integrator's own bench, the bank's own bench with bank_steps.tcl (its steps from the capacitance at every code), and the crossing runs with the cascode bench, which reads the input cascodes' Vdsat on the schematic |
| trim/ | trim.tcl, the tester trim search and its ngspice measurement |
| mismatch/ | the noise-based mismatch analysis, a package of one namespace: mismatch.tcl (command line, loads the parts), netlist.tcl, devices.tcl (matches the extracted integrator's devices to its schematic), wrapper.tcl, spice.tcl, estimate.tcl, signs.tcl, montecarlo.tcl |
| model/ | biquad.sv, the real-number model; characterize.tcl, its parameters from block runs; bench.tcl, the model bench; corner_tb.sv, hd3_tb.sv and response_tb.sv, its Icarus benches; records.tcl, the long records |
| signoff/ | biquad.toml, integrator.toml and trim_bank.toml, the locked limits files, and pending |
| tests/ | tcltest suites and the rule-check tests, run by tests/all.tcl, own inputs in tests/cases, planted bugs in tests/faults |
| doc/ | datasheet.md with its plots (drawn by plots.py), model_records.md (written by model/records.tcl), design_review.rst, failures.md, crossings.md and the layout pictures |

## Tools

You need ngspice (45), xschem, Magic, KLayout's Python module (in $PYTHON_EXE), Icarus Verilog (iverilog and vvp, with -g2012), tclsh 8.6 with tcllib, and the IHP SG13G2 kit under PDK_ROOT. The plots need matplotlib. Sign-off is done by `signoff`, which the project needs installed and does not contain. Only SIGNOFF PASS, the last line of `signoff run`, means signed off.
