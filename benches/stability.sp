Common-mode loop stability, Tian probe in each integrator's cmc loop

.include spice/biquad.spice
.include benches/fixture.spice

* Input through 1 kOhm a side
vinp sinp 0 dc {vcm}
vinn sinn 0 dc {vcm}
rinp sinp inp 1k
rinn sinn inn 1k

* Filter with both common-mode loops brought out
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 cmc1_out cmc1_in cmc2_out cmc2_in biquad_open

* Probes: series voltage and shunt current on the load side
* A probe with both AC values at 0 is a plain join, so the other loop stays closed.
vpr1 cmc1_in cmc1_out dc 0 ac 0
ipr1 0 cmc1_in dc 0 ac 0
vpr2 cmc2_in cmc2_out dc 0 ac 0
ipr2 0 cmc2_in dc 0 ac 0

.control
set filter = xdut
set cmc1 = cmc1_out
set cmc2 = cmc2_out
.endc
.include benches/headroom.spice

.control
set noaskquit

* Probe each loop at the lowest and highest code
foreach code 0 31
  alterparam code=$code
  reset
  foreach loop 1 2

    * Inject voltage, then current
    alter @vpr{$loop}[acmag] = 1
    alter @ipr{$loop}[acmag] = 0
    ac dec 40 1k 1g
    let va = v(cmc{$loop}_out)
    let vb = v(cmc{$loop}_in)
    set vplot = $curplot
    alter @vpr{$loop}[acmag] = 0
    alter @ipr{$loop}[acmag] = 1
    ac dec 40 1k 1g
    let ia = i(vpr{$loop})
    alter @ipr{$loop}[acmag] = 0

    * Combine the two returns into the loop gain
    let tv = -{$vplot}.va/{$vplot}.vb
    let ti = ia/(1-ia)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac loop_gain_db find tdb at=1k
    meas ac crossover_phase_deg find tph when tdb=0
    let pm = 180 + crossover_phase_deg
    echo "case V$loop code $code"
    echo "pm_deg = $&pm"
  end
end
.endc

.end
