* Wake time after a pd cycle
.control

* Check the named waveforms
* A let on a missing node fails and leaves the count at 0, so nothing is measured.
let wake_inputs = 0
let wake_inputs = length(wake_outp) * length(wake_outn) * length(wake_pd) * length(wake_hz)
let wake_fault = 0
if wake_inputs = 0
  echo "wake: the deck named no waveform for outp, outn or pd, or no tone frequency"
  let wake_fault = 1
end

* Find the pd edges and the periods
if wake_fault = 0
  let wake_rise = -1
  let wake_fall = -1
  let wake_swing = 0.5 * vecmax(wake_pd)
  meas tran wake_rise when wake_pd=$&wake_swing rise=1
  meas tran wake_fall when wake_pd=$&wake_swing fall=1
  let wake_period = 1 / wake_hz
  let wake_first = (floor(wake_rise / wake_period) - 5) * wake_period
  let wake_before = floor(wake_rise / wake_period) * wake_period
  let wake_last = floor(time[length(time) - 1] / wake_period) - 1
  let wake_window = (wake_last - 9) * wake_period
  let wake_end = (wake_last + 1) * wake_period
  if wake_rise <= 0 or wake_fall <= wake_rise or wake_first < 0 or wake_window <= wake_fall
    echo "wake: pd must rise five tone periods after the start, then fall ten periods before the end"
    let wake_fault = 1
  end
end

* Read the tone before pd and at the end
* Sine and cosine integrals over whole periods give the tone's amplitude and
* phase. Every integral is preset to 1, beyond any output, so that a failed
* measure shows.
if wake_fault = 0
  let wake_diff = wake_outp - wake_outn
  let wake_sine = wake_diff * sin(2 * pi * wake_hz * time)
  let wake_cosine = wake_diff * cos(2 * pi * wake_hz * time)
  let wake_ref_sine = 1
  let wake_ref_cosine = 1
  let wake_end_sine = 1
  let wake_end_cosine = 1
  meas tran wake_ref_sine integ wake_sine from=$&wake_first to=$&wake_before
  meas tran wake_ref_cosine integ wake_cosine from=$&wake_first to=$&wake_before
  meas tran wake_end_sine integ wake_sine from=$&wake_window to=$&wake_end
  meas tran wake_end_cosine integ wake_cosine from=$&wake_window to=$&wake_end
  let wake_reference = (wake_ref_sine + j(wake_ref_cosine)) / 5
  let wake_final = (wake_end_sine + j(wake_end_cosine)) / 10
  if abs(wake_ref_sine) >= 1 or abs(wake_ref_cosine) >= 1 or abs(wake_end_sine) >= 1 or abs(wake_end_cosine) >= 1
    echo "wake: a measure of the tone failed"
    let wake_fault = 1
  end
end
if wake_fault = 0
  if mag(wake_reference) < 1e-3 * wake_period
    echo "wake: no tone at the output before pd rises"
    let wake_fault = 1
  end
end

* Time the tone's return
* The tone has returned at the end of the last period whose amplitude is more
* than 1% from that before pd.
if wake_fault = 0
  let wake_amplitude_settled = wake_fall
  let wake_cycle = ceil(wake_fall / wake_period)
  while wake_cycle <= wake_last
    let wake_from = wake_cycle * wake_period
    let wake_to = wake_from + wake_period
    let wake_cycle_sine = 1
    let wake_cycle_cosine = 1
    meas tran wake_cycle_sine integ wake_sine from=$&wake_from to=$&wake_to
    meas tran wake_cycle_cosine integ wake_cosine from=$&wake_from to=$&wake_to
    if abs(wake_cycle_sine) >= 1 or abs(wake_cycle_cosine) >= 1
      echo "wake: a measure of the tone failed"
      let wake_fault = 1
      break
    end
    let wake_ratio = mag(wake_cycle_sine + j(wake_cycle_cosine)) / mag(wake_reference)
    if abs(wake_ratio - 1) > 0.01
      let wake_amplitude_settled = wake_to
    end
    let wake_cycle = wake_cycle + 1
  end
end

* Time the common mode's return
* Its final value is the mean of the last ten periods, and it has returned at
* its last crossing 10 mV from that value.
if wake_fault = 0
  let wake_cm = (wake_outp + wake_outn) / 2
  let wake_cm_area = 1
  let wake_cm_settled = -1
  meas tran wake_cm_area integ wake_cm from=$&wake_window to=$&wake_end
  let wake_cm_offset = abs(wake_cm - wake_cm_area / (wake_end - wake_window))
  meas tran wake_cm_settled when wake_cm_offset=0.01 cross=last
  if abs(wake_cm_area) >= 1 or wake_cm_settled < 0
    echo "wake: the common mode has no final value, or never crosses 10 mV from it"
    let wake_fault = 1
  end
end

* Print the later of the two
* A wake that settles only within the last ten periods reads 1000 us.
if wake_fault = 0
  let wake_settled = wake_fall
  if wake_cm_settled > wake_settled
    let wake_settled = wake_cm_settled
  end
  if wake_amplitude_settled > wake_settled
    let wake_settled = wake_amplitude_settled
  end
  let wake_us = 1000
  if wake_settled < wake_window
    let wake_us = 1e6 * (wake_settled - wake_fall)
  end
  let cycle_change_pct = 100 * abs(mag(wake_final) / mag(wake_reference) - 1)
  let cycle_phase_deg = 180 / pi * ph(wake_final / wake_reference)
  echo "wake_us = $&wake_us"
  echo "cycle_change_pct = $&cycle_change_pct"
  echo "cycle_phase_deg = $&cycle_phase_deg"
end
.endc
