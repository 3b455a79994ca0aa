lufsd_int block bench
.param ton=0.5u
* maximum step of the transient; benches/run_deck.py reruns a 'timestep too small' stop
* with it 10 % shorter, then 10 % longer
.param tmax=2n
.csparam tmaxv={tmax}

VDD vdd 0 {vdd}
* --- bias fixture
IB 0 ibias 1u
CIB ibias 0 1p
XB1 ibias ibias 0 0 sg13_lv_nmos w=0.3u l=16u
XB2 ibias ibias 0 0 sg13_lv_nmos w=0.3u l=16u
XB3 pbe ibias 0 0 sg13_lv_nmos w=0.3u l=16u
XB4 pbe ibias 0 0 sg13_lv_nmos w=0.3u l=16u
XB5 pbe pbe vdd vdd sg13_lv_pmos w=1u l=4u
XB6 pbe pbe vdd vdd sg13_lv_pmos w=1u l=4u
XBPK pbe eni vdd vdd sg13_lv_pmos w=1u l=1u

* --- enable: ENI steps low to high at ton (1 ns edges), ENIB its complement
VENI eni 0 dc {vdd} pwl(0 0 {ton} 0 {ton+1n} {vdd})
VENIB enib 0 dc 0 pwl(0 {vdd} {ton} {vdd} {ton+1n} 0)

* --- stand-ins (DC value = the operating point; PWL/PULSE = the transient). IVP/IVN also
* --- carry the AC injection of the loop-gain measurement (1 A into each node).
IVP 0 intp dc 0.68u ac 1 pwl(0 0 {ton+0.3u} 0 {ton+1.3u} 0.68u)
IVN 0 intn dc 0.68u ac 1 pwl(0 0 {ton+0.3u} 0 {ton+1.3u} 0.68u)
IFP intp 0 dc 0.25u pulse(0 0.5u {ton} 1n 1n 0.499u 1u)
IFN intn 0 dc 0.25u pulse(0 0.5u {ton+0.5u} 1n 1n 0.499u 1u)
IOP intp 0 dc 16n pwl(0 0 {ton} 0 {ton+1n} 16n)
ION intn 0 dc 16n pwl(0 0 {ton} 0 {ton+1n} 16n)

* a reference source for .noise only (the figure is the output noise)
VNREF nref 0 dc 0 ac 0
RNREF nref 0 1k
.nodeset v(intp)=0.58 v(intn)=0.58

* supply of the block alone, read through VDDI
VDDI vdd vddi 0
XDUT vddi 0 intp intn ibias ibias pbe eni enib hld lufsd_int

.control
set noaskquit
echo "int bench: ENI steps at 0.5 us; the V-I stand-in ramps in from 0.8 to 1.8 us"
* --- operating point with the stand-ins' averages (ENI high; the hold is off: TM at VDD)
op
let vib = v(ibias)
echo "v_ibias_v = $&vib"
let vcmop = (v(intp) + v(intn))/2
echo "v_cmi_op_v = $&vcmop"
let cmeop = (vcmop - vib)*1e3
echo "cm_err_op_mv = $&cmeop"
let isk = @n.xdut.xsp.nsg13_lv_nmos[ids]*1e6
echo "isink_ua = $&isk"
let isk2 = @n.xdut.xsn.nsg13_lv_nmos[ids]*1e6
echo "isink_ua = $&isk2"
let gmp = @n.xdut.xsp.nsg13_lv_nmos[gm]
let gmn = @n.xdut.xsn.nsg13_lv_nmos[gm]

* --- the previous figure, printed beside the probe's for release 0.4: the return ratio of
* --- the sinks' operating-point gm. With 1 A of CM test current into each node (IVP, IVN),
* --- i_c = (gm_p + gm_n) v(zg) and L = i_c / (2 - i_c); it leaves out every pole but the nodes'.
ac dec 20 100 100meg
let ic = op1.gmp*v(xdut.zg) + op1.gmn*v(xdut.zg)
let lg = ic/(2 - ic)
let lgm = mag(lg)
meas ac f_unity_gm when lgm=1 fall=1
let pmv = 180 + 180/pi*cph(lg)
meas ac pm_gm_deg find pmv when lgm=1 fall=1

* --- CM loop gain by double injection at the probe VPRB/IPRB that int_probe.py puts on the CM line
* --- (Middlebrook): voltage injection Tv = -v(z)/v(zg), current injection
* --- Ti = -i(vprb)/(i(vprb) + 1), T = (Tv Ti - 1)/(Tv + Ti + 2). No DC path is broken.
alter @ivp[acmag] = 0
alter @ivn[acmag] = 0
alter @v.xdut.vprb[acmag] = 1
ac dec 20 100 100meg
let tv = -v(xdut.z)/v(xdut.zg)
alter @v.xdut.vprb[acmag] = 0
alter @i.xdut.iprb[acmag] = 1
ac dec 20 100 100meg
let ipr = v.xdut.vprb#branch
let ti = -ipr/(ipr + 1)
let lg = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
alter @i.xdut.iprb[acmag] = 0
let lgm = mag(lg)
let lgdb = db(lg)
meas ac lg_dc_db find lgdb at=100
meas ac f_unity when lgm=1 fall=1
let pmv = 180 + 180/pi*cph(lg)
meas ac pm_deg find pmv when lgm=1 fall=1
let fu = f_unity/1e3
echo "f_unity_khz = $&fu"

* --- sink noise: differential noise voltage at the nodes times j*w*C = differential current
alter @vnref[acmag] = 1
noise v(intp,intn) VNREF dec 40 20 10k
setplot previous
let idn = onoise_spectrum*2*pi*frequency*2.5e-12
let idn2 = idn*idn
let itot = sqrt(integ(idn2))
let nuv = itot[length(itot)-1]/2e-6*1e6
echo "noise_uv = $&nuv"

* --- transient: ENI low to high at 0.5 us, 10 us in all
tran $&tmaxv 10.5u
let vcm = (v(intp) + v(intn))/2
let cme = (vcm - v(ibias))*1e3
meas tran v_cmi avg vcm from=9.5u to=10.5u
let vdiff = v(intp) - v(intn)
meas tran vd_pp_v pp vdiff from=9.5u to=10.5u
meas tran cm_err_max max cme from=0.5u to=10.5u
meas tran cm_err_min min cme from=0.5u to=10.5u
let cmerr = abs(cm_err_max)
if abs(cm_err_min) > cmerr
  let cmerr = abs(cm_err_min)
end
echo "cm_err_mv = $&cmerr"
* the hold's window: from ENI's step to PRE's fall
let hpre = v(xdut.pre) - v(vdd)/2
meas tran t_rel when hpre=0 fall=1
let hold_us = (t_rel - 0.5u)*1e6
echo "hold_us = $&hold_us"
* last time the CM is more than 20 mV from its final value, from ENI's step
let cmdev = abs(vcm - v_cmi)
let tt = time
let ts = 0.5u
let k = 0
while k < length(tt)
  if cmdev[k] > 20m
    let ts = tt[k]
  end
  let k = k + 1
end
let cm_settle_us = (ts - 0.5u)*1e6
echo "cm_settle_us = $&cm_settle_us"
meas tran i_vdd_avg avg i(VDDI) from=9.5u to=10.5u
meas tran i_off avg i(VDDI) from=0.2u to=0.45u
meas tran i_hold avg i(VDDI) from=0.6u to=1.6u
let ivdd = i_vdd_avg*1e6
let ioff = i_off*1e9
let ihold = i_hold*1e6
echo "i_vdd_ua = $&ivdd"
echo "i_vdd_off_na = $&ioff"
echo "i_vdd_hold_ua = $&ihold"
.endc
.end
