# saiga-biquad

saiga-biquad is the baseband channel-select filter of an IHP SG13G2 receiver. It is a fully differential second-order Butterworth gm-C lowpass with a 10 MHz corner, trimmed to within 2% by a 5-bit capacitor code, and it works from 1.08 to 1.32 V and -20 to 85 C. It is built from sg13_lv transistors with the kit's rppd resistors and cap_cmim capacitors. A tester trim procedure and a noise-based mismatch analysis tool come with it. The real-number SystemVerilog model, the drawn integrator and the datasheet are not built yet, and the pending list names them.

```
             +---------- G2 (inverting) -----------+
             v                                     |
 in ---> G1 -+--> V1 [C1 = 2C] --> G3 --> V2 [C2 = C] -+---> out
                                           ^     |
                                           +-GQ--+  (inverting, damping)
```

Four identical source-degenerated transconductors form two integrators. Each integrator holds the two transconductors of its node, a common-mode feedback amplifier and a trim bank. A second trim bank and a fixed capacitor on V1 keep C1/C2 at 2, so Q rests on a capacitor ratio and the trim code moves only the corner. A constant-gm reference with a start-up branch biases every block. Each transconductor carries a small cross-coupled pair on its outputs, which cancels most of the node's output conductance (see the project's Design review).

## Results

The table is copied from spec/table.md of `signoff run signoff/biquad.toml` on commit d8c7081, with every block simulated from its schematic netlist and estimated wire loads. No layout is extracted yet. The verdict of that run was SIGNOFF OPEN: held_accuracy and model_agreement are open.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after the trim procedure at 27 C and 1.2 V, \|f-3dB - 10 MHz\| / 10 MHz, at every process corner and mismatch sample (transistors) | at most 2 | 1.0968 | % | slow temp=27 vdd=1.2 sample 12 | 0.0086 | 1.0968 | met on the schematic |
| with the code chosen at 27 C and 1.2 V held, \|f-3dB - 10 MHz\| / 10 MHz across supply and temperature (extracted integrator) | at most 5 | 5.0834 | % | tt temp=85 vdd=1.08 | 0.1287 | 5.0834 | missed on the schematic |
| \|output common mode - vcm\| at 1.08 V, every mismatch sample (extracted integrator) | at most 50 | 21.148 | mV | slow vdd=1.08 sample 26 | 0.049116 | 21.148 | met on the schematic |
| differential gain at 100 kHz (transistors) | at least -0.5, at most 0.5 | 0.17547 | dB | fast | 0.050342 | 0.17547 | met on the schematic |
| HD3 for 200 mVpp differential at 1 MHz (extracted integrator) | at most -40 | -45.949 | dBc | slow | -45.949 | -45.949 | met on the schematic |
| untrimmed differential output offset, sigma from Monte Carlo (transistors) | at most 5 | 3.9796 | mV | fast, sigma of 50 samples | 3.5569 | 3.9796 | met on the schematic |
| \|noise-based offset sigma / fixed-seed Monte Carlo offset sigma - 1\| at each process corner (transistors) | at most 20 | 2.412 | % | fast | 1.214 | 2.412 | met on the schematic |
| supply power from a transient after start-up (transistors) | at most 1.2 | 0.75241 | mW | tt | 0.75241 | 0.75241 | met on the schematic |
| differential output noise integrated from 1 kHz to 10 MHz, from .noise | at most 150 | 227.4 | uVrms | fast | 192.11 | 227.4 | missed on the schematic (stretch) |
| -3 dB corner at the nominal trim code (transistors) | at least 9.5, at most 10.5 | 10.087 | MHz | tt | 10.087 | 10.087 | met on the schematic |
| transient, nominal trim code: output level of a 1 MHz tone over that of a 40 MHz tone, both 100 mVpp differential at the input (transistors) | at least 18 | 20.801 | dB | fast | 20.801 | 27.088 | met on the schematic |
| phase margin of each common-mode feedback loop with its real loads, at the lowest and highest trim code | at least 45 | 88.441 | deg | fast | 88.441 | 101.57 | met on the schematic |
| from vdd reaching 90% of its value, ramped from 0 in 10 us and also held from the zero-current state, until the constant-gm reference carries half its design current | at most 10 | 0.32381 | us | fast | 0 | 0.32381 | met on the schematic |
| \|model f-3dB / transistor f-3dB - 1\| at the same corner and trim code, the model's gm, C and offset taken from block runs at that corner | at most 3 |  | % |  |  |  | not measured |
| after trim at 27 C and 1.2 V, gain at 5 MHz relative to 100 kHz, within 0.25 dB of the Butterworth value of -0.26 dB (transistors) | at least -0.51, at most -0.01 | -0.1806 | dB | fast temp=27 vdd=1.2 sample 20 | -0.306 | -0.1806 | met on the schematic |

## Use

On a machine with the tools below, two commands do everything:

```
make          # netlists, every bench once at tt, and the mismatch ranking of the whole filter
make check    # the Tcl test suites, then signoff run on each configuration, then signoff/pending
```

`bash .ci/run` installs the Debian packages that are missing and runs `make check` with an empty HOME. While you design, run one bench at one corner, for example `signoff sim signoff/biquad.toml ac --corner tt`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output (node V2, 2 pF a side), drives the next integrator directly |
| vcm | input | common-mode reference, 0.70 V from the chip at every supply |
| t0 to t4 | input | trim code, CMOS levels at vdd, t4 is the MSB, 31 is the largest capacitance, 12 is nominal |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

The corner must be trimmed through the receiver's own next stage with that path's response divided out. A pad or probe on outp and outn loads V2 alone, changes C2/C1 and trims the die to a wrong code.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and symbols (transconductor, cmfb, bias, trim_bank). generate.py types out the first three from its device tables. trim_bank.sch was drawn by hand except its inverter rows, which a short loop typed out and which is not kept |
| spice/ | integrator.spice and biquad.spice, written by hand |
| benches/ | one ngspice deck a bench, with the shared fixture and headroom report |
| trim/ | trim.tcl, the tester trim search and its ngspice measurement |
| mismatch/ | mismatch.tcl, the noise-based mismatch analysis |
| signoff/ | biquad.toml, the locked biquad.limits.toml, and pending |
| tests/ | tcltest suites run by tests/all.tcl, own inputs in tests/cases, planted bugs in tests/faults |
| doc/ | design_review.rst and failures.md |

## Tools

You need ngspice (45), xschem, iverilog, tclsh 8.6 with tcllib, and the IHP SG13G2 kit under PDK_ROOT. Sign-off is done by `signoff`, which the project needs installed and does not contain. Only SIGNOFF PASS, the last line of `signoff run`, means signed off.
