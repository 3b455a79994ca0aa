lufsd_cmp alone: thresholds, delay at the loop's slope and DAC-to-OUT skew

.param tmax = 1n
.csparam tmaxv = {tmax}
* edge windows of the second transient: 20 ps breakpoints from tbr and from tbf (75 periods
* of 80 ps, 6 ns); the first transient starts them beyond its end
.param tbr = 1 tbf = 1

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
VBR br 0 pulse(0 1 {tbr} 20p 20p 20p 80p 75)
VBF bf 0 pulse(0 1 {tbf} 20p 20p 20p 80p 75)
* Q - QB, its zero is the steering pair's crossing
BDQ dq 0 v = v(q) - v(qb)

.save v(vdd) v(nbe) v(vd) v(out) v(dq)
.control
* first transient: where OUT's edges on the second ramps fall, to 10 ps
tran $&tmaxv 12.75u
let vh = v(vdd)[0]/2
meas tran tor1 when v(out)=$&vh rise=1 from=11.15u to=11.95u
meas tran tof1 when v(out)=$&vh fall=1 from=11.95u to=12.75u
let tbr_s = tor1 - 3n
let tbf_s = tof1 - 3n
let tbr_us = tbr_s*1e6
let tbf_us = tbf_s*1e6
echo "edge_window_rise_us = $&tbr_us"
echo "edge_window_fall_us = $&tbf_us"
* second transient: the same, with 20 ps breakpoints 3 ns either side of both edges
* the first transient's vectors are gone after reset: keep the times as variables
set tbr_v = $&tbr_s
set tbf_v = $&tbf_s
alterparam tbr = $tbr_v
alterparam tbf = $tbf_v
reset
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
* delays on the second rising (11.15-11.95 us) and falling (11.95-12.75 us) ramps, each as
* one trig-targ difference: meas prints an absolute time to 7 digits, 10 ps at 12 us
meas tran tdr trig v(vd) val=$&vthr rise=1 td=11.15u targ v(out) val=$&vh rise=1 td=11.15u
meas tran tdf trig v(vd) val=$&vthf fall=1 td=11.95u targ v(out) val=$&vh fall=1 td=11.95u
meas tran dor trig v(dq) val=0 rise=1 td=11.15u targ v(out) val=$&vh rise=1 td=11.15u
meas tran dof trig v(dq) val=0 fall=1 td=11.95u targ v(out) val=$&vh fall=1 td=11.95u
* the edges measured must lie inside the windows
meas tran tor2 when v(out)=$&vh rise=1 from=11.15u to=11.95u
meas tran tof2 when v(out)=$&vh fall=1 from=11.95u to=12.75u
let in_win = (abs(tor2 - $tbr_v - 3e-9) lt 2e-9) and (abs(tof2 - $tbf_v - 3e-9) lt 2e-9)
if in_win = 0
  echo "edge outside its fine-step window"
  quit 1
end
let td_rise_ns = tdr*1e9
let td_fall_ns = tdf*1e9
let td_ns = td_rise_ns
if td_fall_ns > td_rise_ns
  let td_ns = td_fall_ns
end
let dac_out_rise_ns = dor*1e9
let dac_out_fall_ns = dof*1e9
let skew_ns = dac_out_rise_ns - dac_out_fall_ns
echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
echo "td_ns = $&td_ns"
echo "dac_out_rise_ns = $&dac_out_rise_ns"
echo "dac_out_fall_ns = $&dac_out_fall_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
