lufsd model bench: node currents
.param vcm=0.75 os=32 q=1 ostrim=32
.csparam ostrimv={ostrim}

.include benches/model/nodes.inc

.save v(intp) v(intn) v(ibias) v(nbe) i(vmvp) i(vmvn) i(vmip) i(vmin) i(vmfp) i(vmfn)
+ i(vmop) i(vmon) i(lhold)
.control
set noaskquit
* --- 1 Q high
op
let vcmi_v = (v(intp) + v(intn))/2
let vibias_v = v(ibias)
let vd_hold_v = v(intp) - v(intn)
let ifb_p_a = -i(vmfp)
let ifb_p_off_a = -i(vmfn)
let ivi_d0_a = i(vmvp) - i(vmvn)
let ivi_cm_a = (i(vmvp) + i(vmvn))/2
let iint_d_q1_a = i(vmip) - i(vmin)
let isink_cm_a = -(i(vmip) + i(vmin))/2
let ios_d_a = i(vmop) - i(vmon)
echo "vcmi_v = $&vcmi_v"
echo "vibias_v = $&vibias_v"
echo "vd_hold_v = $&vd_hold_v"
echo "ifb_p_a = $&ifb_p_a"
echo "ifb_p_off_a = $&ifb_p_off_a"
echo "ivi_d0_a = $&ivi_d0_a"
echo "ivi_cm_a = $&ivi_cm_a"
echo "iint_d_q1_a = $&iint_d_q1_a"
echo "isink_cm_a = $&isink_cm_a"
echo "ios_d_a = $&ios_d_a"
echo "op_done_1"
destroy all
* --- 2 Q low
alter vqc dc = 0
op
let ifb_n_a = -i(vmfn)
let ifb_n_off_a = -i(vmfp)
let iint_d_q0_a = i(vmip) - i(vmin)
let vcmi_q0_v = (v(intp) + v(intn))/2
echo "ifb_n_a = $&ifb_n_a"
echo "ifb_n_off_a = $&ifb_n_off_a"
echo "iint_d_q0_a = $&iint_d_q0_a"
echo "vcmi_q0_v = $&vcmi_q0_v"
echo "op_done_2"
destroy all
* --- 4 Vd swept from 0 outwards (a sweep started at +-30 mV found no operating point
* --- by gmin or source stepping at tt), Q low, then Q high
dc vset 0 0.03 0.005
wrdata mb_leak_q0_up.txt i(vmvp) i(vmvn) i(vmip) i(vmin) i(vmfp) i(vmfn) i(vmop) i(vmon)
destroy all
dc vset 0 -0.03 -0.005
wrdata mb_leak_q0_dn.txt i(vmvp) i(vmvn) i(vmip) i(vmin) i(vmfp) i(vmfn) i(vmop) i(vmon)
echo "sweep_done_leak_q0"
destroy all
alter vqc dc = 1
dc vset 0 0.03 0.005
wrdata mb_leak_q1_up.txt i(vmvp) i(vmvn) i(vmip) i(vmin) i(vmfp) i(vmfn) i(vmop) i(vmon)
destroy all
dc vset 0 -0.03 -0.005
wrdata mb_leak_q1_dn.txt i(vmvp) i(vmvn) i(vmip) i(vmin) i(vmfp) i(vmfn) i(vmop) i(vmon)
echo "sweep_done_leak_q1"
destroy all
* --- 3 the V-I's curve (Q high, Vd = 0), from vd = 0 outwards
dc vvd 0 0.3 0.005
wrdata mb_vi_up.txt i(vmvp) i(vmvn)
destroy all
dc vvd 0 -0.3 -0.005
wrdata mb_vi_dn.txt i(vmvp) i(vmvn)
echo "sweep_done_vi"
destroy all
* --- 5 the offset DAC at the trim code
alter vosc dc = $&ostrimv
op
let ios_d_trim_a = i(vmop) - i(vmon)
echo "ios_d_trim_a = $&ios_d_trim_a"
echo "op_done_5"
.endc
.end
