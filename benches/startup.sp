Bias start-up from every zero-current state

.include spice/biquad.spice
.include benches/fixture.spice

* Input through 1 kOhm a side
vinp sinp 0 dc {vcm}
vinn sinn 0 dc {vcm}
rinp sinp inp 1k
rinn sinn inn 1k

* Supply ramped from 0 in 10 us, with the fixture's next stage
vs_ramp vs_ramp 0 pwl(0 0 10u {vdd})
vpd_ramp pd_ramp 0 0
xramp inp inn outp outn vcm t0 t1 t2 t3 t4 pd_ramp vs_ramp 0 biquad

* Supply stepped in 1 ns
vs_step vs_step 0 pwl(0 0 1n {vdd})
vpd_step pd_step 0 0
xstep inp inn stepp stepn vcm t0 t1 t2 t3 t4 pd_step vs_step 0 biquad

* Supply on, the reference's own nodes held at zero current until 1 ns
* Switches hold them rather than an .ic: at slow the operating point with
* that .ic fails gmin and source stepping, and the transient op that ngspice
* falls back on drops it.
vs_held vs_held 0 {vdd}
vpd_held pd_held 0 0
xheld inp inn heldp heldn vcm t0 t1 t2 t3 t4 pd_held vs_held 0 biquad
vhold hold 0 pwl(0 1 0.5n 1 1n 0)
shold_vbn xheld.xcore.vbn 0 hold 0 clamp
shold_vbp xheld.xcore.vbp vs_held hold 0 clamp
shold_rb xheld.xcore.xbias.rb 0 hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e15

* Running filter powered down for 2.5 us, released at 3 us
vs_down vs_down 0 pwl(0 {vdd} 1 {vdd})
vpd_down pd_down 0 pwl(0 0 0.5u 0 0.51u {vdd} 3u {vdd} 3.01u 0)
xdown inp inn downp downn vcm t0 t1 t2 t3 t4 pd_down vs_down 0 biquad

.control
set noaskquit
save v(vs_ramp) v(vs_step) v(vs_held) v(vs_down) v(pd_ramp) v(pd_step) v(pd_held) v(pd_down) v(hold)
save v(xramp.xcore.xbias.rb) v(xstep.xcore.xbias.rb) v(xheld.xcore.xbias.rb) v(xdown.xcore.xbias.rb)
save v(xramp.xcore.vbp) v(xstep.xcore.vbp) v(xheld.xcore.vbp) v(xdown.xcore.vbp)
save v(xheld.xcore.vbn) v(xdown.xcore.vbn) v(xramp.xcore.vbn) v(xstep.xcore.vbn)

* Run twice: from uic, where every node starts at zero, and from operating
* points, where the held filter starts from its zero-current state and the
* down filter from running. Each pass turns off the supplies of the filters
* that it does not read, so that they stay at rest.
* Steps of up to 200 ns suffice, because the edges of each start set their own.
let supply_level = @vs_held[dc]
foreach pass 1 2
  if $pass = 1
    alter @vs_down[pwl] = [ 0 0 1 0 ]
    tran 10n 30u 0 200n uic
    set start = uic
    set cases = ( ramp step held )
  else
    alter @vs_ramp[pwl] = [ 0 0 1 0 ]
    alter @vs_step[pwl] = [ 0 0 1 0 ]
    alter @vs_down[pwl] = [ 0 $&supply_level 1 $&supply_level ]
    tran 10n 20u 0 200n
    set start = op
    set cases = ( held down )
  end
  let vdd_level = v(vs_held)[0]
  let end_time = time[length(time) - 1]
  let final_time = end_time - 0.2u

  * Check that the switches held the reference until their release
  let held_vbn = 99
  let held_vbp = 99
  let held_rb = 99
  meas tran held_vbn find v(xheld.xcore.vbn) at=0.5n
  meas tran held_vbp find v(xheld.xcore.vbp) at=0.5n
  meas tran held_rb find v(xheld.xcore.xbias.rb) at=0.5n
  let held_error = max(abs(held_vbn), max(abs(held_vbp - vdd_level), abs(held_rb)))
  if held_error > 0.01
    echo "the switches did not hold the held filter's reference: vbn $&held_vbn, vbp $&held_vbp, rb $&held_rb"
  end

  foreach case $cases
    unlet ready rb gap vbn
    let supply = v(vs_$case)
    let ready = (supply ge 0.9*vdd_level) and (v(pd_$case) lt 0.5*vdd_level) and (v(hold) lt 0.5)
    let rb = v(x{$case}.xcore.xbias.rb)
    let gap = supply - v(x{$case}.xcore.vbp)
    let vbn = v(x{$case}.xcore.vbn)

    * Release: the last time the supply reached 90% with pd low, or time zero
    let release = 0
    let ready_start = ready[0]
    if ready_start < 0.5
      let release = -1
      meas tran release when ready=0.5 rise=last
    end
    let rb_final = -1
    let gap_final = -1
    let vbn_final = -1
    meas tran rb_final find rb at=$&final_time
    meas tran gap_final find gap at=$&final_time
    meas tran vbn_final find vbn at=$&final_time

    * Half current, counted only once vdd - vbp has reached half its final value
    let delay = 1000
    * A running reference also shows that each node a switch named is in the circuit
    if (release ge 0) and (rb_final > 0.01) and (gap_final > 0.05) and (vbn_final > 0.1) and (held_error le 0.01)
      let rb_half = 0.5*rb_final
      let gap_half = 0.5*gap_final
      let rb_low = -1
      let gap_low = -1
      meas tran rb_low min rb from=$&release to=$&end_time
      meas tran gap_low min gap from=$&release to=$&end_time
      let rb_time = release
      let gap_time = release
      if (rb_low > -0.5) and (rb_low < rb_half)
        let rb_time = -1
        meas tran rb_time when rb=$&rb_half rise=last from=$&release
      end
      if (gap_low > -0.5) and (gap_low < gap_half)
        let gap_time = -1
        meas tran gap_time when gap=$&gap_half rise=last from=$&release
      end
      if (rb_low > -0.5) and (gap_low > -0.5) and (rb_time ge 0) and (gap_time ge 0)
        let delay = 1e6*(max(rb_time, gap_time) - release)
      end
    end
    echo "case $case $start"
    echo "delay_us = $&delay"
  end
end
.endc

.end
