* rail_pass dc sweep: gain and saturation margins at 0 and 100 uA
.param vreg=0.5
Vbat vbat 0 {vdd}
Ibias ibn_pass 0 50n
Vc vctr 0 0.6
Vout vdd 0 {vreg}
X1 vbat 0 vctr vdd ibn_pass rail_pass
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vout) i(vbat)
dc vc 0.3 1.6 2m
let ipass = i(vout)
let gmt = deriv(ipass)
meas dc vctr_0 when ipass=0.3u
meas dc vctr_100 when ipass=100u
meas dc gmt_0 find gmt when ipass=0.3u
meas dc gmt_100 find gmt when ipass=100u
meas dc ipass_max max ipass
let gmt_0_us = gmt_0*1e6
let gmt_100_us = gmt_100*1e6
let ipass_max_ua = ipass_max*1e6
echo "vctr_0 = $&vctr_0"
echo "vctr_100 = $&vctr_100"
echo "gmt_0_us = $&gmt_0_us"
echo "gmt_100_us = $&gmt_100_us"
echo "ipass_max_ua = $&ipass_max_ua"
set vctr_at_0 = "$&vctr_0"
set vctr_at_100 = "$&vctr_100"
foreach point 0 100
  if $point = 0
    alter vc dc = $vctr_at_0
  else
    alter vc dc = $vctr_at_100
  end
  op
  echo "margin_mg_$point = $&@n.x1.xmg.nsg13_hv_nmos[vsat]"
  echo "margin_ms_$point = $&@n.x1.xms.nsg13_hv_pmos[vsat]"
  echo "margin_md_$point = $&@n.x1.xmd.nsg13_hv_pmos[vsat]"
  echo "margin_mp_$point = $&@n.x1.xmp.nsg13_hv_pmos[vsat]"
end
rusage time
.endc
.end
