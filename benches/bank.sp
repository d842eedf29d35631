* Trim bank differential capacitance at every code
* Each side is driven at 10 MHz from its own source, and the capacitance is
* Im(Y)/w of the differential admittance, half the difference of the two
* currents. benches/bank_steps.tcl reads the table and prints the figures.
vsup vdd 0 dc {vdd}
vp outp 0 dc {vcm} ac 0.5
vn outn 0 dc {vcm} ac -0.5
et0 t0 0 vdd 0 0
et1 t1 0 vdd 0 0
et2 t2 0 vdd 0 0
et3 t3 0 vdd 0 0
et4 t4 0 vdd 0 0
xbank outp outn t0 t1 t2 t3 t4 vdd 0 trim_bank

.control
echo "code cap_ff" > bank_caps.txt
let code = 0
while code < 32
  alter @et0[gain] = code - 2 * floor(code / 2)
  alter @et1[gain] = floor(code / 2) - 2 * floor(code / 4)
  alter @et2[gain] = floor(code / 4) - 2 * floor(code / 8)
  alter @et3[gain] = floor(code / 8) - 2 * floor(code / 16)
  alter @et4[gain] = floor(code / 16)
  ac lin 1 10meg 10meg
  let cap_ff = 1e15 * imag((i(vn) - i(vp)) / 2) / (2 * pi * frequency)
  echo "$&code $&cap_ff" >> bank_caps.txt
  destroy all
  let code = code + 1
end
.endc
.end
