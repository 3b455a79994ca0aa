lufsd_fbdac alone at the loop's node voltages: I_fb, copy error, match, glitch

VDD vdd 0 {vdd}
IBIAS 0 ibias 1u
RIBIAS ibias 0 10Meg
CIBIAS ibias 0 1p
XMD1 ibias ibias 0 0 sg13_lv_nmos w=0.3u l=16u
XMD2 ibias ibias 0 0 sg13_lv_nmos w=0.3u l=16u

* node offsets (V) and the held nodes; VMP, VMN measure the current out of INTP, INTN
VOP op 0 pwl(0 0 1.2u 0 1.21u 0.025 2.0u 0.025 2.01u -0.025 2.8u -0.025)
BP  intp_s 0 V = v(ibias) + v(op)
BN  intn_s 0 V = v(ibias) - v(op)
VMP intp_s intp 0
VMN intn_s intn 0

VQ  q  0 pwl(0 0 0.399u 0 0.401u {vdd} 0.799u {vdd} 0.801u 0 1.599u 0 1.601u {vdd}
+ 2.399u {vdd} 2.401u 0 2.8u 0)
VQB qb 0 pwl(0 {vdd} 0.399u {vdd} 0.401u 0 0.799u 0 0.801u {vdd} 1.599u {vdd} 1.601u 0
+ 2.399u 0 2.401u {vdd} 2.8u {vdd})

XDUT vdd 0 intp intn q qb ibias lufsd_fbdac

.save i(vmp) i(vmn) v(ibias)
.tran 0.5n 2.8u 0 1n

.control
run
let ip = i(vmp)
let in = i(vmn)
meas tran vcmi avg v(ibias) from=0.2u to=2.8u
* settled levels: P = out of INTP, N = out of INTN; h = that node's switch on, l = off
meas tran pla avg ip from=0.2u to=0.38u
meas tran nha avg in from=0.2u to=0.38u
meas tran pha avg ip from=0.6u to=0.78u
meas tran nla avg in from=0.6u to=0.78u
meas tran pla2 avg ip from=1.0u to=1.18u
meas tran nha2 avg in from=1.0u to=1.18u
meas tran plb avg ip from=1.4u to=1.58u
meas tran nhb avg in from=1.4u to=1.58u
meas tran phb avg ip from=1.8u to=1.98u
meas tran nlb avg in from=1.8u to=1.98u
meas tran phc avg ip from=2.2u to=2.38u
meas tran nlc avg in from=2.2u to=2.38u
meas tran plc avg ip from=2.6u to=2.78u
meas tran nhc avg in from=2.6u to=2.78u
* edge charges: A rise 0.4 us, A fall 0.8 us, B rise 1.6 us, C fall 2.4 us
meas tran qpar integ ip from=0.38u to=0.58u
meas tran qnar integ in from=0.38u to=0.58u
meas tran qpaf integ ip from=0.78u to=0.98u
meas tran qnaf integ in from=0.78u to=0.98u
meas tran qpbr integ ip from=1.58u to=1.78u
meas tran qnbr integ in from=1.58u to=1.78u
meas tran qpcf integ ip from=2.38u to=2.58u
meas tran qncf integ in from=2.38u to=2.58u
let gpar = (qpar - (pla*20n + pha*180n))*1e15
let gnar = (qnar - (nha*20n + nla*180n))*1e15
let gpaf = (qpaf - (pha*20n + pla2*180n))*1e15
let gnaf = (qnaf - (nla*20n + nha2*180n))*1e15
let gpbr = (qpbr - (plb*20n + phb*180n))*1e15
let gnbr = (qnbr - (nhb*20n + nlb*180n))*1e15
let gpcf = (qpcf - (phc*20n + plc*180n))*1e15
let gncf = (qncf - (nlc*20n + nhc*180n))*1e15
* the unit current the sink copies, from this corner's master diode
let iunit = (1u - vcmi/10Meg)/2
let ifb_p_ua = pha*1e6
let ifb_n_ua = nha2*1e6
let ifb_mismatch_pct = 200*(pha - nha2)/(pha + nha2)
let ifb_min_ua = min(min(min(pha, nha2), min(phb, nhb)), min(phc, nhc))*1e6
let ifb_max_ua = max(max(max(pha, nha2), max(phb, nhb)), max(phc, nhc))*1e6
let ifb_err_min = ifb_min_ua/(iunit*1e6) - 1
let ifb_err_max = ifb_max_ua/(iunit*1e6) - 1
let ifb_copy_err_pct = 100*max(abs(ifb_err_min), abs(ifb_err_max))
let ioff_max_pa = max(max(max(abs(pla), abs(nla)), max(abs(plb), abs(nlb))), max(abs(plc), abs(nlc)))*1e12
let glitch_fc = max(max(max(abs(gpar), abs(gnar)), max(abs(gpaf), abs(gnaf))), max(max(abs(gpbr), abs(gnbr)), max(abs(gpcf), abs(gncf))))
let v_cmi_v = vcmi
let i_unit_ua = iunit*1e6
echo "v_cmi_v = $&v_cmi_v"
echo "i_unit_ua = $&i_unit_ua"
echo "ifb_p_ua = $&ifb_p_ua"
echo "ifb_n_ua = $&ifb_n_ua"
echo "ifb_mismatch_pct = $&ifb_mismatch_pct"
echo "ifb_min_ua = $&ifb_min_ua"
echo "ifb_max_ua = $&ifb_max_ua"
echo "ifb_copy_err_pct = $&ifb_copy_err_pct"
echo "ioff_max_pa = $&ioff_max_pa"
echo "glitch_a_rise_p_fc = $&gpar"
echo "glitch_a_rise_n_fc = $&gnar"
echo "glitch_a_fall_p_fc = $&gpaf"
echo "glitch_a_fall_n_fc = $&gnaf"
echo "glitch_b_rise_p_fc = $&gpbr"
echo "glitch_b_rise_n_fc = $&gnbr"
echo "glitch_c_fall_p_fc = $&gpcf"
echo "glitch_c_fall_n_fc = $&gncf"
echo "glitch_fc = $&glitch_fc"
.endc
.end
