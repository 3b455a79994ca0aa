lufsd_cmp alone: thresholds, delay at the loop's slope and DAC-to-OUT skew
* The row bench of signoff/lufsd_cmp.toml: the drawn comparator, extracted, on its own
* (--schematic: the schematic), one copy, at the corner's V_CMI.
* Bias fixture as benches/blocks/cmp.sp: an ideal 1.00 uA into two NMOS units (the master
* diode of lufsd_bias) is NBE and V(IBIAS), the loop's V_CMI at this corner; every input
* common mode is V(nbe). HLD low. I_H: an ideal 0.21 uA into IH (the ftdac's FT = 8 current),
* so that eps is the comparator's own: eps = n I_H R.
* Loads: 5 fF on Q and on QB (the fbdac's steering gates), 50 fF on OUT (specification).
*   0 - 9.5 us   thresholds, Vd = V(INP) - V(INN) held at -60 mV (OUT low), then at 1e4 V/s
*                from +20 to +60 mV (1 - 5 us) and from -20 to -60 mV (5.5 - 9.5 us), with fast
*                steps between that cross no threshold: vthr (OUT rises) and vthf (OUT falls),
*                eps = (vthr - vthf)/2, offset eps_asym = (vthr + vthf)/2. A delay of 50 ns
*                moves each by 0.5 mV. A threshold beyond +-60 mV fails its measure.
*   9.5 - 12.75 us  triangle at the loop's slope, 2e5 V/s (K = I_fb/C), +-80 mV: on its second
*                rising and falling ramps, t_d = Vd crossing the threshold to OUT at VDD/2, and
*                the DAC-to-OUT delays: the Q/QB crossing (where the fbdac's pair steers I_fb)
*                to OUT at VDD/2, rising and falling; skew = rise - fall (delta).
* Each measure is used once; a measure that fails voids the run.
* Maximum step {tmax}: 1 ns. At 5 ns the delays read up to 2 ns off (tt, schematic: 21.9
* against 24.1 ns at 0.5 ns); at 1 ns within 0.1 ns of 0.5 ns.

.param tmax = 1n
.csparam tmaxv = {tmax}

VSUP vdd 0 {vdd}
* bias fixture: 1.00 uA into two NMOS units = NBE = V_CMI, 1 pF at the pin
IB vdd nbe 1u
CNB nbe 0 1p
XB1 nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB2 nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
* hysteresis current into IH
IH vdd ih 0.21u

VD vd 0 pwl(0 -0.06 0.5u -0.06 1u 0.02 5u 0.06 5.5u -0.02 9.5u -0.06
+ 9.55u -0.08 10.35u 0.08 11.15u -0.08 11.95u 0.08 12.75u -0.08)
EP inp 0 vol='v(nbe) + v(vd)/2'
EN inn 0 vol='v(nbe) - v(vd)/2'

XDUT vdd 0 inp inn ih q qb out nbe 0 lufsd_cmp
CQ q 0 5f
CQB qb 0 5f
CO out 0 50f
* Q - QB, its zero is the steering pair's crossing
BDQ dq 0 v = v(q) - v(qb)

.save v(vdd) v(nbe) v(vd) v(out) v(dq)
.control
tran $&tmaxv 12.75u
let vh = v(vdd)[0]/2
meas tran vcmi avg v(nbe) from=1u to=12.75u
let vcmi_v = vcmi
echo "vcmi_v = $&vcmi_v"
* thresholds from the slow triangle
meas tran vthr find v(vd) when v(out)=$&vh rise=1 from=1u to=5u
meas tran vthf find v(vd) when v(out)=$&vh fall=1 from=5.5u to=9.5u
let vthr_mv = vthr*1000
let vthf_mv = vthf*1000
let eps_mv = (vthr - vthf)/2*1000
let eps_asym_mv = (vthr + vthf)/2*1000
echo "vthr_mv = $&vthr_mv"
echo "vthf_mv = $&vthf_mv"
echo "eps_mv = $&eps_mv"
echo "eps_asym_mv = $&eps_asym_mv"
* delay at the loop's slope: second rising (11.15-11.95 us) and falling (11.95-12.75 us) ramps
meas tran tvr when v(vd)=$&vthr rise=1 from=11.15u to=11.95u
meas tran tor when v(out)=$&vh rise=1 from=11.15u to=11.95u
meas tran tqr when v(dq)=0 rise=1 from=11.15u to=11.95u
meas tran tvf when v(vd)=$&vthf fall=1 from=11.95u to=12.75u
meas tran tof when v(out)=$&vh fall=1 from=11.95u to=12.75u
meas tran tqf when v(dq)=0 fall=1 from=11.95u to=12.75u
let td_rise_ns = (tor - tvr)*1e9
let td_fall_ns = (tof - tvf)*1e9
let td_ns = td_rise_ns
if td_fall_ns > td_rise_ns
  let td_ns = td_fall_ns
end
let dac_out_rise_ns = (tor - tqr)*1e9
let dac_out_fall_ns = (tof - tqf)*1e9
let skew_ns = dac_out_rise_ns - dac_out_fall_ns
echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
echo "td_ns = $&td_ns"
echo "dac_out_rise_ns = $&dac_out_rise_ns"
echo "dac_out_fall_ns = $&dac_out_fall_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
