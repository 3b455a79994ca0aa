lufsd comparator and ftdac block bench
* Three copies of lufsd_cmp + lufsd_ftdac on one bias fixture, each on its own supply ammeter:
*  1 open loop, FT = 8: a slow triangle of the differential input (1e4 V/s) gives the
*    thresholds (eps, asymmetry); then a +-80 mV triangle at the loop's slope 2e5 V/s gives t_d and
*    the DAC-to-OUT skew (DAC switching where Q and QB cross).
*  2 mini loop: two ideal 2.5 pF caps at the comparator inputs, ideal grounded B-sources:
*    +-0.25 uA out of INTP and into INTN steered by Q/QB (the fbdac's 0.5 uA with the CM loop taking
*    half on each node: dVd/dt = +-2e5 V/s = K), zero input; FT steps 0..15 by PWL,
*    6.5 us a code; frequency from two whole periods of OUT after 1.2 us settling.
*    The supply current at FT = 8 over those periods is i_vdd_ua (about 1 MHz);
*    i_dyn_ua = i_vdd_ua - i_static_ua (copy 1 held at -70 mV) bounds the crowbar.
* Transient max step 5 ns (CPU ~80 s a corner): the frequency steps read to about +-0.5 %.
*  3 EN low (NBE = VSS, PBE = VDD, ENI = VSS, ENIB = VDD): supply current and output levels.
* Input common mode {vcmi} = 0.60 V (V_CMI at tt); override with --at vcmi=...

.param vcmi = 0.60
.param cq = 5f

* supply and ammeters (one per copy)
VSUP vdd 0 {vdd}
VM1 vdd vdd1 0
VM2 vdd vdd2 0
VM3 vdd vdd3 0

* bias fixture (docs/interfaces.md): ideal 1.00 uA into two NMOS units = IBIAS = NBE;
* two NMOS units on NBE into a diode of two PMOS units = PBE
IB vdd nbe 1u
XB1 nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB2 nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB3 pbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB4 pbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB5 pbe pbe vdd vdd sg13_lv_pmos w=1u l=4u
XB6 pbe pbe vdd vdd sg13_lv_pmos w=1u l=4u

* ---- copy 1: open loop, FT = 8 (FT3 = VDD, others VSS) ----
VD1 vd1 0 pwl(0 -0.07 1u -0.07 15u 0.07 29u -0.07 29.05u -0.08 29.85u 0.08 30.65u -0.08
+ 31.45u 0.08 32.25u -0.08)
EP1 inp1 0 vol='vcmi + v(vd1)/2'
EN1 inn1 0 vol='vcmi - v(vd1)/2'
XF1 vdd1 0 vdd1 0 0 0 ih1 nbe pbe lufsd_ftdac
XC1 vdd1 0 inp1 inn1 ih1 q1 qb1 out1 nbe pbe vdd1 0 lufsd_cmp
CQ1 q1 0 {cq}
CQB1 qb1 0 {cq}
CO1 out1 0 50f

* ---- copy 2: mini loop, FT stepped 0..15 ----
VFT0L ft0l 0 pwl(0 0 6.5u 0 6.501u {vdd} 13.0u {vdd} 13.001u 0 19.5u 0 19.501u {vdd} 26.0u {vdd} 26.001u 0 32.5u 0 32.501u {vdd} 39.0u {vdd} 39.001u 0 45.5u 0 45.501u {vdd} 52.0u {vdd} 52.001u 0 58.5u 0 58.501u {vdd} 65.0u {vdd} 65.001u 0 71.5u 0 71.501u {vdd} 78.0u {vdd} 78.001u 0 84.5u 0 84.501u {vdd} 91.0u {vdd} 91.001u 0 97.5u 0 97.501u {vdd})
VFT1L ft1l 0 pwl(0 0 13.0u 0 13.001u {vdd} 26.0u {vdd} 26.001u 0 39.0u 0 39.001u {vdd} 52.0u {vdd} 52.001u 0 65.0u 0 65.001u {vdd} 78.0u {vdd} 78.001u 0 91.0u 0 91.001u {vdd})
VFT2L ft2l 0 pwl(0 0 26.0u 0 26.001u {vdd} 52.0u {vdd} 52.001u 0 78.0u 0 78.001u {vdd})
VFT3L ft3l 0 pwl(0 0 52.0u 0 52.001u {vdd})
CIP intp 0 2.5p
CIN intn 0 2.5p
RIP intp cm 1G
RIN intn cm 1G
VCM cm 0 {vcmi}
BFP intp 0 i = 0.25u*(v(q2)-v(qb2))/v(vdd)*u(time-10n)
BFN 0 intn i = 0.25u*(v(q2)-v(qb2))/v(vdd)*u(time-10n)
XF2 vdd2 0 ft3l ft2l ft1l ft0l ih2 nbe pbe lufsd_ftdac
XC2 vdd2 0 intp intn ih2 q2 qb2 out2 nbe pbe vdd2 0 lufsd_cmp
CQ2 q2 0 {cq}
CQB2 qb2 0 {cq}
CO2 out2 0 50f

* ---- copy 3: EN low ----
XF3 vdd3 0 vdd3 0 0 0 ih3 0 vdd3 lufsd_ftdac
XC3 vdd3 0 inp1 inn1 ih3 q3 qb3 out3 0 vdd3 0 vdd3 lufsd_cmp
CQ3 q3 0 {cq}
CQB3 qb3 0 {cq}
CO3 out3 0 50f

.control
save v(vdd) v(vd1) v(out1) v(q1) v(qb1) v(out2) v(q2) v(qb2) v(intp) v(intn) v(q3) v(qb3) v(out3) i(vm1) i(vm2) i(vm3)
tran 5n 104u
let vh = v(vdd)[0]/2
* thresholds from the slow ramp (1e4 V/s: t_d of 50 ns moves them by 0.5 mV)
meas tran vthr find v(vd1) when v(out1)=$&vh rise=1 from=1u to=15u
meas tran vthf find v(vd1) when v(out1)=$&vh fall=1 from=15u to=29u
let eps_mv = (vthr - vthf)/2*1000
let eps_asym_mv = (vthr + vthf)/2*1000
echo "eps_mv = $&eps_mv"
echo "eps_asym_mv = $&eps_asym_mv"
* delay at the loop's slope, second rising and falling edge of the fast triangles
meas tran tvr when v(vd1)=$&vthr rise=1 td=30.6u
meas tran tor when v(out1)=$&vh rise=1 td=30.6u
meas tran tvf when v(vd1)=$&vthf fall=1 td=31.45u
meas tran tof when v(out1)=$&vh fall=1 td=31.45u
meas tran tqr when v(q1)=v(qb1) rise=1 td=30.6u
meas tran tqf when v(q1)=v(qb1) fall=1 td=31.45u
let td_rise_ns = (tor - tvr)*1e9
let td_fall_ns = (tof - tvf)*1e9
let td_ns = td_rise_ns
if td_fall_ns > td_rise_ns
  let td_ns = td_fall_ns
end
let skew_ns = ((tor - tqr) - (tof - tqf))*1e9
echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
echo "td_ns = $&td_ns"
echo "skew_ns = $&skew_ns"
* static current, open loop, output low
meas tran istat avg i(vm1) from=0.5u to=1u
let i_static_ua = istat*1e6
echo "i_static_ua = $&i_static_ua"
* mini-loop frequencies
meas tran ta0 when v(out2)=$&vh rise=1 td=1.2u
meas tran tb0 when v(out2)=$&vh rise=3 td=1.2u
let f0 = 2/(tb0-ta0)/1e6
let ok0 = tb0 lt 6.5e-6
echo "freq_code_0_mhz = $&f0"
meas tran ta1 when v(out2)=$&vh rise=1 td=7.7u
meas tran tb1 when v(out2)=$&vh rise=3 td=7.7u
let f1 = 2/(tb1-ta1)/1e6
let ok1 = tb1 lt 13.0e-6
echo "freq_code_1_mhz = $&f1"
meas tran ta2 when v(out2)=$&vh rise=1 td=14.2u
meas tran tb2 when v(out2)=$&vh rise=3 td=14.2u
let f2 = 2/(tb2-ta2)/1e6
let ok2 = tb2 lt 19.5e-6
echo "freq_code_2_mhz = $&f2"
meas tran ta3 when v(out2)=$&vh rise=1 td=20.7u
meas tran tb3 when v(out2)=$&vh rise=3 td=20.7u
let f3 = 2/(tb3-ta3)/1e6
let ok3 = tb3 lt 26.0e-6
echo "freq_code_3_mhz = $&f3"
meas tran ta4 when v(out2)=$&vh rise=1 td=27.2u
meas tran tb4 when v(out2)=$&vh rise=3 td=27.2u
let f4 = 2/(tb4-ta4)/1e6
let ok4 = tb4 lt 32.5e-6
echo "freq_code_4_mhz = $&f4"
meas tran ta5 when v(out2)=$&vh rise=1 td=33.7u
meas tran tb5 when v(out2)=$&vh rise=3 td=33.7u
let f5 = 2/(tb5-ta5)/1e6
let ok5 = tb5 lt 39.0e-6
echo "freq_code_5_mhz = $&f5"
meas tran ta6 when v(out2)=$&vh rise=1 td=40.2u
meas tran tb6 when v(out2)=$&vh rise=3 td=40.2u
let f6 = 2/(tb6-ta6)/1e6
let ok6 = tb6 lt 45.5e-6
echo "freq_code_6_mhz = $&f6"
meas tran ta7 when v(out2)=$&vh rise=1 td=46.7u
meas tran tb7 when v(out2)=$&vh rise=3 td=46.7u
let f7 = 2/(tb7-ta7)/1e6
let ok7 = tb7 lt 52.0e-6
echo "freq_code_7_mhz = $&f7"
meas tran ta8 when v(out2)=$&vh rise=1 td=53.2u
meas tran tb8 when v(out2)=$&vh rise=3 td=53.2u
let f8 = 2/(tb8-ta8)/1e6
let ok8 = tb8 lt 58.5e-6
echo "freq_code_8_mhz = $&f8"
meas tran ta9 when v(out2)=$&vh rise=1 td=59.7u
meas tran tb9 when v(out2)=$&vh rise=3 td=59.7u
let f9 = 2/(tb9-ta9)/1e6
let ok9 = tb9 lt 65.0e-6
echo "freq_code_9_mhz = $&f9"
meas tran ta10 when v(out2)=$&vh rise=1 td=66.2u
meas tran tb10 when v(out2)=$&vh rise=3 td=66.2u
let f10 = 2/(tb10-ta10)/1e6
let ok10 = tb10 lt 71.5e-6
echo "freq_code_10_mhz = $&f10"
meas tran ta11 when v(out2)=$&vh rise=1 td=72.7u
meas tran tb11 when v(out2)=$&vh rise=3 td=72.7u
let f11 = 2/(tb11-ta11)/1e6
let ok11 = tb11 lt 78.0e-6
echo "freq_code_11_mhz = $&f11"
meas tran ta12 when v(out2)=$&vh rise=1 td=79.2u
meas tran tb12 when v(out2)=$&vh rise=3 td=79.2u
let f12 = 2/(tb12-ta12)/1e6
let ok12 = tb12 lt 84.5e-6
echo "freq_code_12_mhz = $&f12"
meas tran ta13 when v(out2)=$&vh rise=1 td=85.7u
meas tran tb13 when v(out2)=$&vh rise=3 td=85.7u
let f13 = 2/(tb13-ta13)/1e6
let ok13 = tb13 lt 91.0e-6
echo "freq_code_13_mhz = $&f13"
meas tran ta14 when v(out2)=$&vh rise=1 td=92.2u
meas tran tb14 when v(out2)=$&vh rise=3 td=92.2u
let f14 = 2/(tb14-ta14)/1e6
let ok14 = tb14 lt 97.5e-6
echo "freq_code_14_mhz = $&f14"
meas tran ta15 when v(out2)=$&vh rise=1 td=98.7u
meas tran tb15 when v(out2)=$&vh rise=3 td=98.7u
let f15 = 2/(tb15-ta15)/1e6
let ok15 = tb15 lt 104.0e-6
echo "freq_code_15_mhz = $&f15"

* supply current over the two whole periods at FT = 8
meas tran iloop avg i(vm2) from=$&ta8 to=$&tb8
let i_vdd_ua = iloop*1e6
let i_dyn_ua = i_vdd_ua - i_static_ua
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_dyn_ua = $&i_dyn_ua"
let fr = vector(16)
let fr[0]=f0
let fr[1]=f1
let fr[2]=f2
let fr[3]=f3
let fr[4]=f4
let fr[5]=f5
let fr[6]=f6
let fr[7]=f7
let fr[8]=f8
let fr[9]=f9
let fr[10]=f10
let fr[11]=f11
let fr[12]=f12
let fr[13]=f13
let fr[14]=f14
let fr[15]=f15
let ok = ok0*ok1*ok2*ok3*ok4*ok5*ok6*ok7*ok8*ok9*ok10*ok11*ok12*ok13*ok14*ok15
let st = (fr[1,15] - fr[0,14])/fr[0,14]*100
let fstep_max_pct = vecmax(abs(st))
let fstep_min_pct = vecmin(st)
let fspan_lo = f0/f8
let fspan_hi = f15/f8
echo "fstep_max_pct = $&fstep_max_pct"
echo "fstep_min_pct = $&fstep_min_pct"
echo "fspan_lo = $&fspan_lo"
echo "fspan_hi = $&fspan_hi"
echo "freq_windows_ok = $&ok"
* EN low copy
meas tran ioff avg i(vm3) from=50u to=100u
let i_off_na = ioff*1e9
let q_off_v = v(q3)[length(time)-1]
let qb_off_v = v(qb3)[length(time)-1]
let out_off_v = v(out3)[length(time)-1]
echo "i_off_na = $&i_off_na"
echo "q_off_v = $&q_off_v"
echo "qb_off_v = $&qb_off_v"
echo "out_off_v = $&out_off_v"
.endc
.end
