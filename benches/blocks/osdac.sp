* lufsd_osdac block bench: I_d = I(into INTP) - I(into INTN) at every code 0-63
* Fixture keeping the bias contract: ideal 1.00 uA into two NMOS units = NBE; PBE = diode
* of two PMOS units fed by two NMOS units on NBE. INTP and INTN held at 0.60 V.
* Each code is a point of one DC sweep of the static DAC (codes are static pins).

VDD  vdd 0 {vdd}
VDDF vddf 0 {vdd}
IREF 0 nbe 1u
XB1  nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB2  nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB3  pbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB4  pbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB5  pbe pbe vddf vddf sg13_lv_pmos w=1u l=4u
XB6  pbe pbe vddf vddf sg13_lv_pmos w=1u l=4u
VP   intp 0 0.6
VN   intn 0 0.6
* code pins: ideal drivers from one swept source VCODE (0..63), bit i = VDD when set
VCODE code 0 0
BOS5 os5 0 V = v(vdd)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
BOS4 os4 0 V = v(vdd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
BOS3 os3 0 V = v(vdd)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BOS2 os2 0 V = v(vdd)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BOS1 os1 0 V = v(vdd)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BOS0 os0 0 V = v(vdd)*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))

XDUT vdd 0 os5 os4 os3 os2 os1 os0 intp intn nbe pbe lufsd_osdac

.control
dc vcode 0 63 1
let idc = (i(vp) - i(vn))*1e9
let ivd = -i(vdd)*1e6
* steps, DNL against the mean step (end points), monotonicity
let stp = vector(63)
let kk = 0
while kk < 63
  let k1 = kk + 1
  let stp[kk] = idc[k1] - idc[kk]
  let kk = kk + 1
end
let lsb = (idc[63] - idc[0])/63
let step_min_na = vecmin(stp)
let step_max_na = vecmax(stp)
let dnl_max_lsb = vecmax(abs(stp/lsb - 1))
let monotonic = 0
if step_min_na > 0
  let monotonic = 1
end
let zero_na = idc[32]
let i_vdd_ua = vecmax(ivd)
let id_code_0_na = idc[0]
let id_code_63_na = idc[63]
let lsb_na = lsb
echo "step_min_na = $&step_min_na"
echo "step_max_na = $&step_max_na"
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "zero_na = $&zero_na"
echo "i_vdd_ua = $&i_vdd_ua"
echo "id_code_0_na = $&id_code_0_na"
echo "id_code_63_na = $&id_code_63_na"
.endc
.end
