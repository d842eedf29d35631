* Headroom of tails, pairs, cascodes, loads and the reference cascode

* The integrators are drawn and extracted flat, so their devices carry layout
* numbers and only their nets keep the schematic's names (xgma_sp). Device
* quantities are read from the bias cell alone, which stays schematic.
* Reads the filter instance from the variable filter, xdut.xcore unless a
* control block before this include sets it.

* Start each operating point at gmin stepping, because the direct Newton
* attempt fails on this filter and costs about 1.8 s. A deck that starts with
* uic must not include this file: noopiter then solves the start instead.
.option noopiter

.control
if $?filter = 0
  set filter = xdut.xcore
end
op

* Find the least drain-source voltage of each stage over the four transconductors
let tail_min = 10
let pair_min = 10
let cascode_min = 10
let load_min = 10
foreach int xint1 xint2
  strcmp other $int xint2
  if $other = 0
    let out_p = v(outp)
    let out_n = v(outn)
  else
    let out_p = v({$filter}.v1p)
    let out_n = v({$filter}.v1n)
  end
  foreach gm xgma xgmb
    let source_p = v({$filter}.{$int}.{$gm}_sp)
    let source_n = v({$filter}.{$int}.{$gm}_sn)
    let drain_p = v({$filter}.{$int}.{$gm}_dp)
    let drain_n = v({$filter}.{$int}.{$gm}_dn)
    let tail_min = min(tail_min, min(source_p, source_n))
    let pair_min = min(pair_min, min(drain_n - source_p, drain_p - source_n))
    let cascode_min = min(cascode_min, min(out_n - drain_n, out_p - drain_p))
    let load_min = min(load_min, min(v(vdd) - out_p, v(vdd) - out_n))
  end
end

* Reference cascode, from the schematic bias cell
let bias_min = @n.{$filter}.xbias.xmnc.nsg13_lv_nmos[vds] - @n.{$filter}.xbias.xmnc.nsg13_lv_nmos[vdss]

let tail_mv = 1000*tail_min
let pair_mv = 1000*pair_min
let cascode_mv = 1000*cascode_min
let load_mv = 1000*load_min
let bias_mv = 1000*bias_min
echo "tail_vds_mv = $&tail_mv"
echo "pair_vds_mv = $&pair_mv"
echo "cascode_vds_mv = $&cascode_mv"
echo "load_vsd_mv = $&load_mv"
echo "bias_cascode_headroom_mv = $&bias_mv"
.endc
