lufsd_vi block bench

.param vcm=0.75

VDD vdd 0 {vdd}
* --- bias fixture
IB 0 nbe 1u
XB1 nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB2 nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB3 pbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB4 pbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB5 pbe pbe vdd vdd sg13_lv_pmos w=1u l=4u
XB6 pbe pbe vdd vdd sg13_lv_pmos w=1u l=4u

* --- inputs
VCM cm 0 {vcm}
VD vd 0 dc 0 ac 1
EP vinp cm vd 0 0.5
EN vinn cm vd 0 -0.5

* --- outputs held at V_CMI; i(VOP) = current into OUTP from the block
VOP outp 0 0.6
VON outn 0 0.6
* differential output current as a voltage for .noise (1 V per uA)
HP np 0 VOP 1e6
HN nn 0 VON 1e6

* supply of the block alone, read through VDDI
VDDI vdd vddi 0
XDUT vddi 0 vinp vinn outp outn nbe pbe lufsd_vi

.control
set noaskquit
echo "vi bench: temperature and supply as printed"
op
let vddv = v(vdd)
echo "vdd_v = $&vddv"
let iddq = i(VDDI)*1e6
echo "i_vdd_ua = $&iddq"
let ip0 = i(VOP)*1e6
let in0 = i(VON)*1e6
echo "icm_p_ua = $&ip0"
echo "icm_n_ua = $&in0"

* --- transfer: vd from -250 to +250 mV in 5 mV steps (101 points, index 50 = 0)
dc VD -0.25 0.25 0.005
let idf = i(VOP) - i(VON)
let x = v(vd)
let g0 = (idf[51] - idf[49])/(x[51] - x[49])
let gus = g0*1e6
echo "g_us = $&gus"
* end-point conductance over +-200 mV (index 10 = -200 mV, 90 = +200 mV)
let g200 = (idf[90] - idf[10])/(x[90] - x[10])*1e6
echo "g200_us = $&g200"
* input-referred offset: the differential input current at vd = 0 over G
let osmv = idf[50]/g0*1e3
echo "offset_mv = $&osmv"
* HD3 at -6 dBFS (A = 125 mV): least-squares fit idf = a0 + a1 x + a2 x^2 + a3 x^3 over
* the symmetric points |x| <= A (index 25..75); odd and even terms decouple there.
let xs = x[25,75]
let ys = idf[25,75]
let s2 = mean(xs*xs)
let s4 = mean(xs*xs*xs*xs)
let s6 = mean(xs*xs*xs*xs*xs*xs)
let sy1 = mean(xs*ys)
let sy3 = mean(xs*xs*xs*ys)
let det = s2*s6 - s4*s4
let a1 = (sy1*s6 - sy3*s4)/det
let a3 = (s2*sy3 - s4*sy1)/det
let hd3 = 20*log10(abs(a3)*0.125*0.125/(4*abs(a1)) + 1e-30)
echo "hd3_db = $&hd3"

* --- input-device headroom at vd = +200 mV (index 90)
let vds1 = v(xdut.dp)[90] - v(xdut.sp)[90]
let vds2 = v(xdut.dn)[90] - v(xdut.sn)[90]
let vdsmin = vds1
if vds2 < vds1
  let vdsmin = vds2
end
echo "vds_in_min_v = $&vdsmin"
* tail headroom at vd = -200 mV (index 10): the lower source node
let vst = v(xdut.sp)[10]
echo "vds_tail_min_v = $&vst"

* --- output resistance at vd = 0: each output swept +-25 mV about 0.60 V
dc VOP 0.575 0.625 0.005
let ro = 0.05/abs(i(VOP)[10] - i(VOP)[0])/1e6
echo "rout_mohm = $&ro"
dc VON 0.575 0.625 0.005
let ro = 0.05/abs(i(VON)[10] - i(VON)[0])/1e6
echo "rout_mohm = $&ro"

* --- input-referred noise, 20 Hz - 10 kHz (np - nn = (I_OUTP - I_OUTN) in uV per pA)
noise v(np,nn) VD dec 40 20 10k 1

let nuv = inoise_total*1e6
echo "noise_uv = $&nuv"
.endc
.end
