* Headroom of tails, pairs, cascodes, loads, MQ, the cmfb pairs and the reference cascode

* The integrators are drawn and extracted flat, so their devices carry layout
* numbers and only their nets keep the schematic's names (xgma_sp). Device
* quantities are read from the bias cell alone, which stays schematic.
* Reads the filter instance from the variable filter, xdut.xcore unless a
* control block before this include sets it, and the cmc nets of integrators
* 1 and 2 from cmc1 and cmc2, xdut.cmc1 and xdut.cmc2 unless set.

* Start each operating point at gmin stepping, because the direct Newton
* attempt fails on this filter and costs about 1.8 s. A deck that starts with
* uic must not include this file: noopiter then solves the start instead.
.option noopiter

.control
if $?filter = 0
  set filter = xdut.xcore
end
if $?cmc1 = 0
  set cmc1 = xdut.cmc1
  set cmc2 = xdut.cmc2
end
op

* Find the least drain-source voltage of each stage over the four transconductors
let tail_min = 10
let pair_min = 10
let cascode_min = 10
let load_min = 10
let mq_min = 10
let cmfb_min = 10
foreach int xint1 xint2
  strcmp other $int xint2
  if $other = 0
    let out_p = v(outp)
    let out_n = v(outn)
    let cmc = v({$cmc2})
  else
    let out_p = v({$filter}.v1p)
    let out_n = v({$filter}.v1n)
    let cmc = v({$cmc1})
  end

  * Both cmfb pairs, drains on the dummy diode and on cmc
  let drain_low = min(cmc, v({$filter}.{$int}.xcmfb_da))
  let tail_high = max(v({$filter}.{$int}.xcmfb_ta), v({$filter}.{$int}.xcmfb_tb))
  let cmfb_min = min(cmfb_min, drain_low - tail_high)
  foreach gm xgma xgmb
    let source_p = v({$filter}.{$int}.{$gm}_sp)
    let source_n = v({$filter}.{$int}.{$gm}_sn)
    let drain_p = v({$filter}.{$int}.{$gm}_dp)
    let drain_n = v({$filter}.{$int}.{$gm}_dn)
    let tail_min = min(tail_min, min(source_p, source_n))
    let pair_min = min(pair_min, min(drain_n - source_p, drain_p - source_n))
    let cascode_min = min(cascode_min, min(out_n - drain_n, out_p - drain_p))
    let load_min = min(load_min, min(v(vdd) - out_p, v(vdd) - out_n))
    let mq_min = min(mq_min, v(vdd) - v({$filter}.{$int}.{$gm}_vcas))
  end
end

* Reference cascode, from the schematic bias cell
let bias_min = @n.{$filter}.xbias.xmnc.nsg13_lv_nmos[vds] - @n.{$filter}.xbias.xmnc.nsg13_lv_nmos[vdss]

let tail_mv = 1000*tail_min
let pair_mv = 1000*pair_min
let cascode_mv = 1000*cascode_min
let load_mv = 1000*load_min
let bias_mv = 1000*bias_min
let bias_vds_mv = 1000*@n.{$filter}.xbias.xmnc.nsg13_lv_nmos[vds]
let mq_mv = 1000*mq_min
let cmfb_mv = 1000*cmfb_min
echo "tail_vds_mv = $&tail_mv"
echo "pair_vds_mv = $&pair_mv"
echo "cascode_vds_mv = $&cascode_mv"
echo "load_vsd_mv = $&load_mv"
echo "mq_vsd_mv = $&mq_mv"
echo "cmfb_pair_vds_mv = $&cmfb_mv"
echo "bias_cascode_vds_mv = $&bias_vds_mv"
echo "bias_cascode_headroom_mv = $&bias_mv"
.endc
