* Headroom of tails and loads

* Reads the filter instance from the variable filter, xdut.xcore unless a
* control block before this include sets it.
.control
if $?filter = 0
  set filter = xdut.xcore
end
op

* Find the least Vds minus Vdsat of the tails and loads
let tail_min = 10
let load_min = 10
foreach gm xint1.xgma xint1.xgmb xint2.xgma xint2.xgmb
  foreach side 1 2
    let h = @n.{$filter}.{$gm}.xmt{$side}.nsg13_lv_nmos[vds] - @n.{$filter}.{$gm}.xmt{$side}.nsg13_lv_nmos[vdss]
    if h < tail_min
      let tail_min = h
    end
    foreach load xmf xmc
      let h = abs(@n.{$filter}.{$gm}.{$load}{$side}.nsg13_lv_pmos[vds]) - abs(@n.{$filter}.{$gm}.{$load}{$side}.nsg13_lv_pmos[vdss])
      if h < load_min
        let load_min = h
      end
    end
  end
end
let tail_mv = 1000*tail_min
let load_mv = 1000*load_min
echo "tail_headroom_mv = $&tail_mv"
echo "load_headroom_mv = $&load_mv"
.endc
