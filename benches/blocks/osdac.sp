* lufsd_osdac block bench deck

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
* One fresh operating point a code (no sweep continuation): ngspice solves a point whose
* gmin and source stepping fail by a transient and says so in the log ("Transient op
* started"); benches/blocks/osdac.py finds such a point by its echo line and fails the
* run (release 0.1: two points of one .dc sweep at ss_cold came out 16-20 nA low that way).
let k = 0
while k < 64
  alter vcode dc = $&k
  op
  let idc = (i(vp) - i(vn))*1e9
  let ivd = -i(vdd)*1e6
  echo "osdac_point $&k $&idc $&ivd"
  destroy
  let k = k + 1
end
.endc
.end
