* Input cascodes' saturation voltage, read on the schematic
.include spice/biquad.spice
.include benches/fixture.spice

* Inputs held at vcm through 1 kOhm a side
rinp vcm_src inp 1k
rinn vcm_src inn 1k
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 biquad

* Device quantities exist only on the schematic integrator, so make crossings
* runs this deck with --schematic, beside the extracted benches.
.option noopiter
.control
op

* Find the cascode with the least Vds over Vdsat in the four transconductors
let margin_min = 10
let vds_at = 0
let vdsat_at = 0
foreach int xint1 xint2
  foreach gm xgma xgmb
    foreach dev xmk1 xmk2
      let vds = @n.xdut.xcore.{$int}.{$gm}.{$dev}.nsg13_lv_nmos[vds]
      let vdsat = @n.xdut.xcore.{$int}.{$gm}.{$dev}.nsg13_lv_nmos[vdss]
      if vds - vdsat < margin_min
        let margin_min = vds - vdsat
        let vds_at = vds
        let vdsat_at = vdsat
      end
    end
  end
end

let cascode_vdsat_mv = 1000*vdsat_at
let cascode_vds_schematic_mv = 1000*vds_at
let cascode_margin_schematic_mv = 1000*margin_min
echo "cascode_vdsat_mv = $&cascode_vdsat_mv"
echo "cascode_vds_schematic_mv = $&cascode_vds_schematic_mv"
echo "cascode_margin_schematic_mv = $&cascode_margin_schematic_mv"
.endc
.end
