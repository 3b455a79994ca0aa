lufsd model bench: comparator

.param tmax=5n
.param vcmi=0.58 ftc=8 slope=1.8e5 cnode=2.64p ifbh=0.235u
* the fast triangle: ramps of 240 mV at the loop's slope
.param tfa=29.05u tr={0.24/slope}
.csparam tmaxv={tmax} tstopv={29.05u + 4*0.24/slope + 0.05u} tfav={tfa} trv={tr}
.csparam slopev={slope}

VDD VDD 0 {vdd}
* FT pins at code ftc (ideal drivers)
VFTC FTC 0 {ftc}
BFT3 FT3 0 V = v(VDD)*(floor((v(FTC)+0.5)/8) - 2*floor((v(FTC)+0.5)/16))
BFT2 FT2 0 V = v(VDD)*(floor((v(FTC)+0.5)/4) - 2*floor((v(FTC)+0.5)/8))
BFT1 FT1 0 V = v(VDD)*(floor((v(FTC)+0.5)/2) - 2*floor((v(FTC)+0.5)/4))
BFT0 FT0 0 V = v(VDD)*(floor(v(FTC)+0.5) - 2*floor((v(FTC)+0.5)/2))
* EN held high through 10 kOhm (test conditions), one source for both bias blocks
VEN_SRC EN_SRC 0 {vdd}
REN1 EN_SRC EN1 10k
CEN1 EN1 0 0.2p
REN2 EN_SRC EN2 10k
CEN2 EN2 0 0.2p

* ---- copy 1: open loop ----
IB1 0 IBIAS1 1u
RB1 IBIAS1 0 10Meg
CB1 IBIAS1 0 1p
XB1 VDD 0 IBIAS1 EN1 ENI1 ENIB1 NBE1 PBE1 lufsd_bias
VD1 VD1 0 pwl(0 -0.07 1u -0.07 15u 0.07 29u -0.07 {tfa} -0.12 {tfa+tr} 0.12 {tfa+2*tr} -0.12
+ {tfa+3*tr} 0.12 {tfa+4*tr} -0.12)
EP1 INP1 0 vol='{vcmi} + v(VD1)/2'
EN1 INN1 0 vol='{vcmi} - v(VD1)/2'
VMCP INP1 CIP1 0
VMCN INN1 CIN1 0
XF1 VDD 0 FT3 FT2 FT1 FT0 IH1 PBE1 lufsd_ftdac
XC1 VDD 0 CIP1 CIN1 IH1 Q1 QB1 OUT1 NBE1 0 lufsd_cmp
CO1 OUT1 0 50f
XFB1 VDD 0 FP1 FN1 Q1 QB1 NBE1 lufsd_fbdac
VH1 H1 0 {vcmi}
VFP1 H1 FP1 0
VFN1 H1 FN1 0
* The ammeters' currents ring from step to step under trapezoidal integration: read
* their difference through a 1 ns RC, which delays both edges alike (t_d takes it off).
BID1 IDR1 0 v = 1e6*(i(vfp1) - i(vfn1))
RID1 IDR1 IDF1 1k
CID1 IDF1 0 1p

* ---- copy 2: mini loop ----
IB2 0 IBIAS2 1u
RB2 IBIAS2 0 10Meg
CB2 IBIAS2 0 1p
XB2 VDD 0 IBIAS2 EN2 ENI2 ENIB2 NBE2 PBE2 lufsd_bias
CIP INTP 0 {cnode}
CIN INTN 0 {cnode}
VFP INTP FBP 0
VFN INTN FBN 0
BCMP 0 INTP i = {ifbh} + 20u*({vcmi} - (v(INTP) + v(INTN))/2)
BCMN 0 INTN i = {ifbh} + 20u*({vcmi} - (v(INTP) + v(INTN))/2)
XFB2 VDD 0 FBP FBN Q2 QB2 NBE2 lufsd_fbdac
XF2 VDD 0 FT3 FT2 FT1 FT0 IH2 PBE2 lufsd_ftdac
XC2 VDD 0 INTP INTN IH2 Q2 QB2 OUT2 NBE2 0 lufsd_cmp
CO2 OUT2 0 50f
BID2 IDR2 0 v = 1e6*(i(vfp) - i(vfn))
RID2 IDR2 IDF2 1k
CID2 IDF2 0 1p
* start from a known state: the nodes clamped at -60 mV for 0.3 us (ideal switches); clamped
* again from 5 us (OUT held low: the copy stops switching, which saves most of the run's time)
ECLP CLP 0 vol='{vcmi} - 0.03'
ECLN CLN 0 vol='{vcmi} + 0.03'
VCC CCL 0 pwl(0 1 0.3u 1 0.301u 0 5u 0 5.001u 1)
SCLP INTP CLP CCL 0 swcl
SCLN INTN CLN CCL 0 swcl
.model swcl sw vt=0.5 vh=0.1 ron=1k roff=1e14

.save v(VDD) v(VD1) v(OUT1) v(IDF1) i(vmcp) i(vmcn) v(OUT2) v(IDF2)
.control
set noaskquit
tran $&tmaxv $&tstopv
let vh = v(vdd)[0]/2
* --- thresholds from the slow triangle
meas tran vthr find v(vd1) when v(out1)=$&vh rise=1 from=1u to=15u
meas tran vthf find v(vd1) when v(out1)=$&vh fall=1 from=15u to=29u
let eps_hi_mv = vthr*1000
let eps_lo_mv = -vthf*1000
echo "eps_hi_mv = $&eps_hi_mv"
echo "eps_lo_mv = $&eps_lo_mv"
* --- delays at the loop's slope: the second rising and falling fast ramps
let ta = tfav + 2*trv
let tb = tfav + 3*trv
let tc = tfav + 4*trv
meas tran tvr when v(vd1)=$&vthr rise=1 from=$&ta to=$&tb
meas tran tir when v(idf1)=0 rise=1 from=$&ta to=$&tb
meas tran tor when v(out1)=$&vh rise=1 from=$&ta to=$&tb
meas tran tvf when v(vd1)=$&vthf fall=1 from=$&tb to=$&tc
meas tran tif when v(idf1)=0 fall=1 from=$&tb to=$&tc
meas tran tof when v(out1)=$&vh fall=1 from=$&tb to=$&tc
* the fbdac's current crosses when Q rises: i(vfp1) (into FP1 from H1, I_fb out of the
* held node) goes from 0 to I_fb and i(vfn1) from I_fb to 0: idf rises
let td_rise_ns = (tir - tvr)*1e9 - 1
let td_fall_ns = (tif - tvf)*1e9 - 1
let td_out_rise_ns = (tor - tvr)*1e9
let td_out_fall_ns = (tof - tvf)*1e9
echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
echo "td_out_rise_ns = $&td_out_rise_ns"
echo "td_out_fall_ns = $&td_out_fall_ns"
* --- the comparator's differential input charge away from a decision: rising ramp from
* --- -100 to 0 mV (low state), falling ramp from +100 to 0 mV (high state)
let idin = i(vmcp) - i(vmcn)
meas tran t1a when v(vd1)=-0.1 rise=1 from=$&ta to=$&tb
meas tran t1b when v(vd1)=0 rise=1 from=$&ta to=$&tb
meas tran t2a when v(vd1)=0.1 fall=1 from=$&tb to=$&tc
meas tran t2b when v(vd1)=0 fall=1 from=$&tb to=$&tc
meas tran qlo integ idin from=$&t1a to=$&t1b
meas tran qhi integ idin from=$&t2a to=$&t2b
let cin_lo_ff = qlo/0.1*1e15
let cin_hi_ff = -qhi/0.1*1e15
echo "cin_lo_ff = $&cin_lo_ff"
echo "cin_hi_ff = $&cin_hi_ff"
* --- mini loop: frequency and skew over two whole periods after 0.8 us
meas tran tc1 when v(out2)=$&vh rise=1 from=0.8u to=5u
meas tran tc3 when v(out2)=$&vh rise=3 from=0.8u to=5u
let freq_mini_mhz = 2/(tc3 - tc1)/1e6
echo "freq_mini_mhz = $&freq_mini_mhz"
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
meas tran tir1 when v(idf2)=0 rise=last from=$&war1 to=$&wbr1
meas tran tif1 when v(idf2)=0 fall=last from=$&waf1 to=$&wbf1
meas tran tir2 when v(idf2)=0 rise=last from=$&war2 to=$&wbr2
meas tran tif2 when v(idf2)=0 fall=last from=$&waf2 to=$&wbf2
let dac_out_rise_ns = ((tor1 - tir1) + (tor2 - tir2))/2*1e9
let dac_out_fall_ns = ((tof1 - tif1) + (tof2 - tif2))/2*1e9
let skew_ns = dac_out_rise_ns - dac_out_fall_ns
echo "dac_out_rise_ns = $&dac_out_rise_ns"
echo "dac_out_fall_ns = $&dac_out_fall_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
