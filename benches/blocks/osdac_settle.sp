* lufsd_osdac settling bench
.param tmax=5n
.csparam tmaxv={tmax}

VDD  vdd 0 {vdd}
VDDL vddl 0 {vdd}
IIB  0 ibias 1u
RIB  ibias 0 10meg
CIB  ibias 0 1p
VEN  ens 0 pulse(0 {vdd} 1u 1n 1n 1 2)
REN  ens en 10k
CEN  en 0 0.2p
XBI  vddl 0 ibias en eni enib nbe pbe lufsd_bias

* the rest of the loop's load on the lines (lufsd_bias block bench)
VFX  fix 0 0.6
XLN1 fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN2 fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN3 fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN4 fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN5 fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN6 fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLP  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u m=11
XLF  vddl pbe lfs 0 sg13_lv_nmos w=1u l=4u m=46
ILF  lfs 0 0.47u

* code pins: XA at 32 (OS5 high), XB at 0
VHI  hi 0 {vdd}
VPA  intpa 0 0.6
VNA  intna 0 0.6
VPB  intpb 0 0.6
VNB  intnb 0 0.6
XA vdd 0 hi 0 0 0 0 0 intpa intna nbe pbe lufsd_osdac
XB vdd 0 0  0 0 0 0 0 intpb intnb nbe pbe lufsd_osdac

.save v(xa.xg) i(vpa) i(vna) i(vpb) i(vnb)
.control
tran 2n 21u 0 $&tmaxv
let xg = v(xa.xg)
let ipa = -i(vpa)*1e9
let ina = -i(vna)*1e9
let ida = (i(vpa) - i(vna))*1e9
let idb = (i(vpb) - i(vnb))*1e9
* final values (last point, 21 us) and the drift over the last 2 us (from the last point at
* or before 19 us)
let xgf = xg[length(xg)-1]
let ipaf = ipa[length(ipa)-1]
let inaf = ina[length(ina)-1]
let idaf = ida[length(ida)-1]
let idbf = idb[length(idb)-1]
let n19 = 0
let k = 0
while k < length(time)
  if time[k] le 19u
    let n19 = k
  end
  let k = k + 1
end
* settling: last time outside the +-1 % band, in us after EN's step at 1 us
let t_xg = 1e6*vecmax(time * (abs(xg - xgf) gt 0.01*abs(xgf))) - 1
let t_ipa = 1e6*vecmax(time * (abs(ipa - ipaf) gt 0.01*abs(ipaf))) - 1
let t_ina = 1e6*vecmax(time * (abs(ina - inaf) gt 0.01*abs(inaf))) - 1
let t_ida = 1e6*vecmax(time * (abs(ida - idaf) gt 0.01*abs(ipaf))) - 1
let t_idb = 1e6*vecmax(time * (abs(idb - idbf) gt 0.01*abs(idbf))) - 1
let d_xg = 100*(xgf - xg[n19])/xgf
let d_ipa = 100*(ipaf - ipa[n19])/ipaf
let d_idb = 100*(idbf - idb[n19])/idbf
echo "xg_final_v = $&xgf"
echo "xg_settle_us = $&t_xg"
echo "xg_drift_pct = $&d_xg"
echo "c32_ip_final_na = $&ipaf"
echo "c32_in_final_na = $&inaf"
echo "c32_id_final_na = $&idaf"
echo "c32_ip_settle_us = $&t_ipa"
echo "c32_in_settle_us = $&t_ina"
echo "c32_id_settle_us = $&t_ida"
echo "c32_ip_drift_pct = $&d_ipa"
echo "c0_id_final_na = $&idbf"
echo "c0_id_settle_us = $&t_idb"
echo "c0_id_drift_pct = $&d_idb"
.endc
.end
