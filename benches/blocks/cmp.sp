lufsd_cmp and lufsd_ftdac block bench
.param tmax = 5n
* ftsweep = 1: the FT sweep 0..15 (every corner); 0: FT 8 only (mismatch samples)
.param ftsweep = 1
.param tsw = {ftsweep > 0.5 ? 5u : 1}
.param tcl = {ftsweep > 0.5 ? 85u : 5u}
.csparam ftsweepv = {ftsweep}
.csparam tstopv = {ftsweep > 0.5 ? 87.5u : 45.9u}
.csparam tclv = {tcl}
.csparam tmaxv = {tmax}
.param cq = 5f

* supply and ammeters (one per copy)
VSUP vdd 0 {vdd}
VM1 vdd vdd1 0
VM2 vdd vdd2 0
VM3 vdd vdd3 0

* bias fixture: 1.00 uA into two NMOS units = NBE (= V(IBIAS) = V_CMI);
* two NMOS units on NBE into a diode of two PMOS units = PBE
IB vdd nbe 1u
* 1 pF at the pin, as the loop's bias source (specification, test conditions)
CNB nbe 0 1p
XB1 nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB2 nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB3 pbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB4 pbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB5 pbe pbe vdd vdd sg13_lv_pmos w=1u l=4u
XB6 pbe pbe vdd vdd sg13_lv_pmos w=1u l=4u

* ---- copy 1: open loop, FT = 8 (FT3 = VDD, others VSS) ----
VD1 vd1 0 pwl(0 -0.1 1u -0.1 21u 0.1 41u -0.1 41.05u -0.12 42.25u 0.12 43.45u -0.12
+ 44.65u 0.12 45.85u -0.12)
EP1 inp1 0 vol='v(nbe) + v(vd1)/2'
EN1 inn1 0 vol='v(nbe) - v(vd1)/2'
XF1 vdd1 0 vdd1 0 0 0 ih1 pbe lufsd_ftdac
XC1 vdd1 0 inp1 inn1 ih1 q1 qb1 out1 nbe 0 lufsd_cmp
CQ1 q1 0 {cq}
CQB1 qb1 0 {cq}
CO1 out1 0 50f

* ---- copy 2: mini loop, FT = 8 for 0-5 us, then (ftsweep = 1) FT stepped 0..15 ----
* FT = 8 until tsw (FT3 high, the others low), then the code k from tsw + 5 us x k, and
* FT = 8 again from tsw + 80 us (the held copy's static current at the same code)
VFT0 ft0 0 pwl(0 0 {tsw+5u} 0 {tsw+5u+10n} {vdd} {tsw+10u} {vdd} {tsw+10u+10n} 0 {tsw+15u} 0 {tsw+15u+10n} {vdd} {tsw+20u} {vdd} {tsw+20u+10n} 0 {tsw+25u} 0 {tsw+25u+10n} {vdd} {tsw+30u} {vdd} {tsw+30u+10n} 0 {tsw+35u} 0 {tsw+35u+10n} {vdd} {tsw+40u} {vdd} {tsw+40u+10n} 0 {tsw+45u} 0 {tsw+45u+10n} {vdd} {tsw+50u} {vdd} {tsw+50u+10n} 0 {tsw+55u} 0 {tsw+55u+10n} {vdd} {tsw+60u} {vdd} {tsw+60u+10n} 0 {tsw+65u} 0 {tsw+65u+10n} {vdd} {tsw+70u} {vdd} {tsw+70u+10n} 0 {tsw+75u} 0 {tsw+75u+10n} {vdd} {tsw+80u} {vdd} {tsw+80u+10n} 0)
VFT1 ft1 0 pwl(0 0 {tsw+10u} 0 {tsw+10u+10n} {vdd} {tsw+20u} {vdd} {tsw+20u+10n} 0 {tsw+30u} 0 {tsw+30u+10n} {vdd} {tsw+40u} {vdd} {tsw+40u+10n} 0 {tsw+50u} 0 {tsw+50u+10n} {vdd} {tsw+60u} {vdd} {tsw+60u+10n} 0 {tsw+70u} 0 {tsw+70u+10n} {vdd} {tsw+80u} {vdd} {tsw+80u+10n} 0)
VFT2 ft2 0 pwl(0 0 {tsw+20u} 0 {tsw+20u+10n} {vdd} {tsw+40u} {vdd} {tsw+40u+10n} 0 {tsw+60u} 0 {tsw+60u+10n} {vdd} {tsw+80u} {vdd} {tsw+80u+10n} 0)
VFT3 ft3 0 pwl(0 {vdd} {tsw} {vdd} {tsw+10n} 0 {tsw+40u} 0 {tsw+40u+10n} {vdd})
CIP intp 0 2.5p
CIN intn 0 2.5p
ECM cm 0 nbe 0 1
VFP intp fbp 0
VFN intn fbn 0
* common-mode loop: equal currents into both nodes (the difference is the fbdac's alone)
BCMP 0 intp i = 0.25u + 20u*(v(cm) - (v(intp) + v(intn))/2)
BCMN 0 intn i = 0.25u + 20u*(v(cm) - (v(intp) + v(intn))/2)
XFB vdd2 0 fbp fbn q2 qb2 nbe lufsd_fbdac
XF2 vdd2 0 ft3 ft2 ft1 ft0 ih2 pbe lufsd_ftdac
XC2 vdd2 0 intp intn ih2 q2 qb2 out2 nbe 0 lufsd_cmp
CO2 out2 0 50f
BID idr 0 v = 1e6*(i(vfp) - i(vfn))
RID idr idf 1k
CID idf 0 1p
* clamp (ideal switches): 0-0.3 us at -60 mV, so the loop starts from a known state; from
* tcl at -60 mV (forces OUT low), then at 0 V from tcl + 0.8 us (held, OUT low)
VCL vcl 0 pwl(0 -0.06 {tcl+0.8u} -0.06 {tcl+0.801u} 0)
ECLP clp 0 vol='v(nbe) + v(vcl)/2'
ECLN cln 0 vol='v(nbe) - v(vcl)/2'
VCC ccl 0 pwl(0 1 0.3u 1 0.301u 0 {tcl} 0 {tcl+1n} 1)
SCLP intp clp ccl 0 swcl
SCLN intn cln ccl 0 swcl
.model swcl sw vt=0.5 vh=0.1 ron=1k roff=1e14

* ---- copy 3: EN low ----
XF3 vdd3 0 vdd3 0 0 0 ih3 vdd3 lufsd_ftdac
XC3 vdd3 0 inp1 inn1 ih3 q3 qb3 out3 0 vdd3 lufsd_cmp
CQ3 q3 0 {cq}
CQB3 qb3 0 {cq}
CO3 out3 0 50f

.save v(vdd) v(nbe) v(vd1) v(out1) v(out2) v(idf) v(xf2.cs) v(ih2)
+ v(q3) v(qb3) v(out3) i(vm2) i(vm3)
.control
tran $&tmaxv $&tstopv
let vh = v(vdd)[0]/2
let vcmi_v = v(nbe)[length(time)-1]
echo "vcmi_v = $&vcmi_v"
* thresholds from the slow ramp (1e4 V/s: a t_d of 50 ns moves them by 0.5 mV)
meas tran vthr find v(vd1) when v(out1)=$&vh rise=1 from=1u to=21u
meas tran vthf find v(vd1) when v(out1)=$&vh fall=1 from=21u to=41u
let eps_mv = (vthr - vthf)/2*1000
let eps_asym_mv = (vthr + vthf)/2*1000
echo "eps_mv = $&eps_mv"
echo "eps_asym_mv = $&eps_asym_mv"
* delay at the loop's slope: second rising and falling ramps of the fast triangle
meas tran tvr when v(vd1)=$&vthr rise=1 from=43.45u to=44.65u
meas tran tor when v(out1)=$&vh rise=1 from=43.45u to=44.65u
meas tran tvf when v(vd1)=$&vthf fall=1 from=44.65u to=45.85u
meas tran tof when v(out1)=$&vh fall=1 from=44.65u to=45.85u
let td_rise_ns = (tor - tvr)*1e9
let td_fall_ns = (tof - tvf)*1e9
let td_ns = td_rise_ns
if td_fall_ns > td_rise_ns
  let td_ns = td_fall_ns
end
echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
echo "td_ns = $&td_ns"
let vdsft = v(xf2.cs) - v(ih2)
* FT = 8 (0.8-5 us): frequency and supply current over two whole periods, least Vds, skew
meas tran tc1 when v(out2)=$&vh rise=1 from=0.8u to=5u
meas tran tc3 when v(out2)=$&vh rise=3 from=0.8u to=5u
meas tran iloop avg i(vm2) from=$&tc1 to=$&tc3
meas tran vdsmin8a min vdsft from=0.8u to=5u
let freq_ft8_mhz = 2/(tc3 - tc1)/1e6
echo "freq_ft8_mhz = $&freq_ft8_mhz"
echo "ft_vds_min_c8_v = $&vdsmin8a"
* skew: OUT's edge against the crossing of the fbdac's two branch currents (filtered, the
* last crossing within 25 ns of the edge)
meas tran tor1 when v(out2)=$&vh rise=1 from=0.8u to=5u
meas tran tof1 when v(out2)=$&vh fall=1 from=0.8u to=5u
meas tran tor2 when v(out2)=$&vh rise=2 from=0.8u to=5u
meas tran tof2 when v(out2)=$&vh fall=2 from=0.8u to=5u
let war1 = tor1 - 25n
let wbr1 = tor1 + 25n
let waf1 = tof1 - 25n
let wbf1 = tof1 + 25n
let war2 = tor2 - 25n
let wbr2 = tor2 + 25n
let waf2 = tof2 - 25n
let wbf2 = tof2 + 25n
meas tran tir1 when v(idf)=0 rise=last from=$&war1 to=$&wbr1
meas tran tif1 when v(idf)=0 fall=last from=$&waf1 to=$&wbf1
meas tran tir2 when v(idf)=0 rise=last from=$&war2 to=$&wbr2
meas tran tif2 when v(idf)=0 fall=last from=$&waf2 to=$&wbf2
let dac_out_rise_ns = ((tor1 - tir1) + (tor2 - tir2))/2*1e9
let dac_out_fall_ns = ((tof1 - tif1) + (tof2 - tif2))/2*1e9
let skew_ns = dac_out_rise_ns - dac_out_fall_ns
echo "dac_out_rise_ns = $&dac_out_rise_ns"
echo "dac_out_fall_ns = $&dac_out_fall_ns"
echo "skew_ns = $&skew_ns"
if ftsweepv > 0.5
* FT sweep: frequency from the first whole period after 0.8 us of each code, least Vds
let fr = vector(16)
let vr = vector(16)
meas tran ta0 when v(out2)=$&vh rise=1 from=5.8u to=10u
meas tran tb0 when v(out2)=$&vh rise=2 from=5.8u to=10u
meas tran vdsmin0 min vdsft from=5.8u to=10u
let f0 = 1/(tb0 - ta0)/1e6
let fr[0] = f0
let vr[0] = vdsmin0
echo "freq_code_0_mhz = $&f0"
meas tran ta1 when v(out2)=$&vh rise=1 from=10.8u to=15u
meas tran tb1 when v(out2)=$&vh rise=2 from=10.8u to=15u
meas tran vdsmin1 min vdsft from=10.8u to=15u
let f1 = 1/(tb1 - ta1)/1e6
let fr[1] = f1
let vr[1] = vdsmin1
echo "freq_code_1_mhz = $&f1"
meas tran ta2 when v(out2)=$&vh rise=1 from=15.8u to=20u
meas tran tb2 when v(out2)=$&vh rise=2 from=15.8u to=20u
meas tran vdsmin2 min vdsft from=15.8u to=20u
let f2 = 1/(tb2 - ta2)/1e6
let fr[2] = f2
let vr[2] = vdsmin2
echo "freq_code_2_mhz = $&f2"
meas tran ta3 when v(out2)=$&vh rise=1 from=20.8u to=25u
meas tran tb3 when v(out2)=$&vh rise=2 from=20.8u to=25u
meas tran vdsmin3 min vdsft from=20.8u to=25u
let f3 = 1/(tb3 - ta3)/1e6
let fr[3] = f3
let vr[3] = vdsmin3
echo "freq_code_3_mhz = $&f3"
meas tran ta4 when v(out2)=$&vh rise=1 from=25.8u to=30u
meas tran tb4 when v(out2)=$&vh rise=2 from=25.8u to=30u
meas tran vdsmin4 min vdsft from=25.8u to=30u
let f4 = 1/(tb4 - ta4)/1e6
let fr[4] = f4
let vr[4] = vdsmin4
echo "freq_code_4_mhz = $&f4"
meas tran ta5 when v(out2)=$&vh rise=1 from=30.8u to=35u
meas tran tb5 when v(out2)=$&vh rise=2 from=30.8u to=35u
meas tran vdsmin5 min vdsft from=30.8u to=35u
let f5 = 1/(tb5 - ta5)/1e6
let fr[5] = f5
let vr[5] = vdsmin5
echo "freq_code_5_mhz = $&f5"
meas tran ta6 when v(out2)=$&vh rise=1 from=35.8u to=40u
meas tran tb6 when v(out2)=$&vh rise=2 from=35.8u to=40u
meas tran vdsmin6 min vdsft from=35.8u to=40u
let f6 = 1/(tb6 - ta6)/1e6
let fr[6] = f6
let vr[6] = vdsmin6
echo "freq_code_6_mhz = $&f6"
meas tran ta7 when v(out2)=$&vh rise=1 from=40.8u to=45u
meas tran tb7 when v(out2)=$&vh rise=2 from=40.8u to=45u
meas tran vdsmin7 min vdsft from=40.8u to=45u
let f7 = 1/(tb7 - ta7)/1e6
let fr[7] = f7
let vr[7] = vdsmin7
echo "freq_code_7_mhz = $&f7"
meas tran ta8 when v(out2)=$&vh rise=1 from=45.8u to=50u
meas tran tb8 when v(out2)=$&vh rise=2 from=45.8u to=50u
meas tran vdsmin8 min vdsft from=45.8u to=50u
let f8 = 1/(tb8 - ta8)/1e6
let fr[8] = f8
let vr[8] = vdsmin8
echo "freq_code_8_mhz = $&f8"
meas tran ta9 when v(out2)=$&vh rise=1 from=50.8u to=55u
meas tran tb9 when v(out2)=$&vh rise=2 from=50.8u to=55u
meas tran vdsmin9 min vdsft from=50.8u to=55u
let f9 = 1/(tb9 - ta9)/1e6
let fr[9] = f9
let vr[9] = vdsmin9
echo "freq_code_9_mhz = $&f9"
meas tran ta10 when v(out2)=$&vh rise=1 from=55.8u to=60u
meas tran tb10 when v(out2)=$&vh rise=2 from=55.8u to=60u
meas tran vdsmin10 min vdsft from=55.8u to=60u
let f10 = 1/(tb10 - ta10)/1e6
let fr[10] = f10
let vr[10] = vdsmin10
echo "freq_code_10_mhz = $&f10"
meas tran ta11 when v(out2)=$&vh rise=1 from=60.8u to=65u
meas tran tb11 when v(out2)=$&vh rise=2 from=60.8u to=65u
meas tran vdsmin11 min vdsft from=60.8u to=65u
let f11 = 1/(tb11 - ta11)/1e6
let fr[11] = f11
let vr[11] = vdsmin11
echo "freq_code_11_mhz = $&f11"
meas tran ta12 when v(out2)=$&vh rise=1 from=65.8u to=70u
meas tran tb12 when v(out2)=$&vh rise=2 from=65.8u to=70u
meas tran vdsmin12 min vdsft from=65.8u to=70u
let f12 = 1/(tb12 - ta12)/1e6
let fr[12] = f12
let vr[12] = vdsmin12
echo "freq_code_12_mhz = $&f12"
meas tran ta13 when v(out2)=$&vh rise=1 from=70.8u to=75u
meas tran tb13 when v(out2)=$&vh rise=2 from=70.8u to=75u
meas tran vdsmin13 min vdsft from=70.8u to=75u
let f13 = 1/(tb13 - ta13)/1e6
let fr[13] = f13
let vr[13] = vdsmin13
echo "freq_code_13_mhz = $&f13"
meas tran ta14 when v(out2)=$&vh rise=1 from=75.8u to=80u
meas tran tb14 when v(out2)=$&vh rise=2 from=75.8u to=80u
meas tran vdsmin14 min vdsft from=75.8u to=80u
let f14 = 1/(tb14 - ta14)/1e6
let fr[14] = f14
let vr[14] = vdsmin14
echo "freq_code_14_mhz = $&f14"
meas tran ta15 when v(out2)=$&vh rise=1 from=80.8u to=85u
meas tran tb15 when v(out2)=$&vh rise=2 from=80.8u to=85u
meas tran vdsmin15 min vdsft from=80.8u to=85u
let f15 = 1/(tb15 - ta15)/1e6
let fr[15] = f15
let vr[15] = vdsmin15
echo "freq_code_15_mhz = $&f15"
let st = (fr[1,15] - fr[0,14])/fr[0,14]*100
let fstep_max_pct = vecmax(st)
let fstep_min_pct = vecmin(st)
let fspan_lo = f0/f8
let fspan_hi = f15/f8
let ft_vds_min_v = vecmin(vr)
echo "fstep_max_pct = $&fstep_max_pct"
echo "fstep_min_pct = $&fstep_min_pct"
echo "fspan_lo = $&fspan_lo"
echo "fspan_hi = $&fspan_hi"
echo "ft_vds_min_c0_v = $&vdsmin0"
echo "ft_vds_min_c15_v = $&vdsmin15"
echo "ft_vds_min_v = $&ft_vds_min_v"
end
* the same copy held (inputs clamped at 0 V from tcl + 0.8 us, OUT low): static current over
* the last microsecond, at FT 8; the crowbar figure
let tsa = tstopv - 1u
meas tran istat avg i(vm2) from=$&tsa to=$&tstopv
let i_vdd_ua = iloop*1e6
let i_static_ua = istat*1e6
let i_dyn_ua = i_vdd_ua - i_static_ua
let out_held_v = v(out2)[length(time)-1]
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_static_ua = $&i_static_ua"
echo "i_dyn_ua = $&i_dyn_ua"
echo "out_held_v = $&out_held_v"
* EN low copy
let tof_a = tstopv - 20u
meas tran ioff avg i(vm3) from=$&tof_a to=$&tstopv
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
