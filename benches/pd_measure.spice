* Supply current and bias lines in power-down
.control

* Check the named waveforms
* A let on a missing node fails and leaves the count at 0, so nothing is measured.
let pd_inputs = 0
let pd_inputs = length(pd_signal) * length(pd_supply) * length(pd_drawn) * length(pd_vbn) * length(pd_vbp) * length(pd_outp) * length(pd_outn) * length(pd_v1p) * length(pd_v1n)
let pd_fault = 0
if pd_inputs = 0
  echo "pd: the deck named no waveform for pd, the supply, its current, vbn, vbp, V1 or V2"
  let pd_fault = 1
end

* Find pd rising and the window
* The window runs from 1 us after pd rises to the end of the run.
if pd_fault = 0
  let pd_rise = -1
  let pd_swing = 0.5 * vecmax(pd_signal)
  meas tran pd_rise when pd_signal=$&pd_swing rise=1
  let pd_end = time[length(time) - 1]
  let pd_start = pd_rise + 1e-6
  let pd_middle = (pd_start + pd_end) / 2
  if pd_rise <= 0 or pd_end < pd_start + 1e-6
    echo "pd: pd must rise at least 2 us before the end"
    let pd_fault = 1
  end
end

* Check that the bias was running
if pd_fault = 0
  let pd_vbp_drop = pd_supply - pd_vbp
  let pd_vbn_at_rise = -1
  let pd_vbp_drop_at_rise = -1
  meas tran pd_vbn_at_rise find pd_vbn at=$&pd_rise
  meas tran pd_vbp_drop_at_rise find pd_vbp_drop at=$&pd_rise
  if pd_vbn_at_rise <= 0.05 and pd_vbp_drop_at_rise <= 0.05
    echo "pd: vbn and vbp were at their pd levels before pd rose, so the bias was not running"
    let pd_fault = 1
  end
end

* Average the current and the levels
* Every integral is preset to 1, beyond any current or level of the filter, so
* that a failed measure shows. The two halves of the window give the drift.
if pd_fault = 0
  let pd_current_early = 1
  let pd_current_late = 1
  let pd_outp_area = 1
  let pd_outn_area = 1
  let pd_v1p_area = 1
  let pd_v1n_area = 1
  meas tran pd_current_early integ pd_drawn from=$&pd_start to=$&pd_middle
  meas tran pd_current_late integ pd_drawn from=$&pd_middle to=$&pd_end
  meas tran pd_outp_area integ pd_outp from=$&pd_start to=$&pd_end
  meas tran pd_outn_area integ pd_outn from=$&pd_start to=$&pd_end
  meas tran pd_v1p_area integ pd_v1p from=$&pd_start to=$&pd_end
  meas tran pd_v1n_area integ pd_v1n from=$&pd_start to=$&pd_end
  let pd_current_sum = abs(pd_current_early) + abs(pd_current_late)
  let pd_level_sum = abs(pd_outp_area) + abs(pd_outn_area) + abs(pd_v1p_area) + abs(pd_v1n_area)
  if pd_current_sum >= 1 or pd_level_sum >= 1
    echo "pd: a measure over the window failed"
    let pd_fault = 1
  end
end

* Time the bias lines
* Each line is down at its last crossing 50 mV from its pd level, vss for vbn
* and vdd for vbp. A line still off at the end reads 1000 us.
if pd_fault = 0
  let pd_lines_us = 1000
  let pd_final = length(time) - 1
  if pd_vbn[pd_final] <= 0.05 and pd_vbp_drop[pd_final] <= 0.05
    let pd_vbn_in = -1
    let pd_vbp_in = -1
    meas tran pd_vbn_in when pd_vbn=0.05 fall=last
    meas tran pd_vbp_in when pd_vbp_drop=0.05 fall=last
    let pd_lines_in = pd_vbn_in
    if pd_vbp_in > pd_lines_in
      let pd_lines_in = pd_vbp_in
    end
    if pd_vbn_in < pd_rise and pd_vbn_at_rise > 0.05
      let pd_fault = 1
    end
    if pd_vbp_in < pd_rise and pd_vbp_drop_at_rise > 0.05
      let pd_fault = 1
    end
    if pd_fault = 1
      echo "pd: a line that was off its pd level when pd rose never crossed into it"
    else
      let pd_lines_us = 1e6 * (pd_lines_in - pd_rise)
    end
  end
end

* Print the figures
if pd_fault = 0
  let pd_current_ua = 1e6 * (pd_current_early + pd_current_late) / (pd_end - pd_start)
  let pd_current_drift_ua = 1e6 * (pd_current_late - pd_current_early) / (pd_end - pd_middle)
  let pd_outp_mv = 1e3 * pd_outp_area / (pd_end - pd_start)
  let pd_outn_mv = 1e3 * pd_outn_area / (pd_end - pd_start)
  let pd_v1p_mv = 1e3 * pd_v1p_area / (pd_end - pd_start)
  let pd_v1n_mv = 1e3 * pd_v1n_area / (pd_end - pd_start)
  echo "pd_current_ua = $&pd_current_ua"
  echo "pd_current_drift_ua = $&pd_current_drift_ua"
  echo "pd_outp_mv = $&pd_outp_mv"
  echo "pd_outn_mv = $&pd_outn_mv"
  echo "pd_v1p_mv = $&pd_v1p_mv"
  echo "pd_v1n_mv = $&pd_v1n_mv"
  echo "pd_lines_us = $&pd_lines_us"
end
.endc
