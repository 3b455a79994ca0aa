* lufsd_fbdac block bench

VDD  vdd 0 {vdd}
IREF 0 nbe 1u
XB1  nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XB2  nbe nbe 0 0 sg13_lv_nmos w=0.3u l=16u
VP   intp 0 0.6
VN   intn 0 0.6
VQ   q  0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
VQB  qb 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)

XDUT vdd 0 intp intn q qb nbe lufsd_fbdac

.save i(vp) i(vn) v(q) v(qb)
.tran 0.2n 3.3u 0 1n

.control
run
* currents sunk out of each node (positive = out of the node into the DAC)
let ip = -i(vp)
let in = -i(vn)
* settled: last 200 ns of each state, third period
meas tran iph avg ip from=2.8u to=3.0u
meas tran inh avg in from=2.3u to=2.5u
meas tran ipl avg ip from=2.3u to=2.5u
meas tran inl avg in from=2.8u to=3.0u
* glitch: charge beyond an ideal step at the edge midpoint (te = 2.501 us rising Q,
* te = 3.001 us falling Q), over te - 20 ns .. te + 280 ns
meas tran qpr integ ip from=2.481u to=2.781u
meas tran qnr integ in from=2.481u to=2.781u
meas tran qpf integ ip from=2.981u to=3.281u
meas tran qnf integ in from=2.981u to=3.281u
let gpr = (qpr - (ipl*20n + iph*280n))*1e15
let gnr = (qnr - (inh*20n + inl*280n))*1e15
let gpf = (qpf - (iph*20n + ipl*280n))*1e15
let gnf = (qnf - (inl*20n + inh*280n))*1e15
let ifb_p_ua = iph*1e6
let ifb_n_ua = inh*1e6
let ifb_mismatch_pct = 200*(iph - inh)/(iph + inh)
let ioff_p_na = ipl*1e9
let ioff_n_na = inl*1e9
let glitch_fc = max(max(abs(gpr), abs(gnr)), max(abs(gpf), abs(gnf)))
echo "ifb_p_ua = $&ifb_p_ua"
echo "ifb_n_ua = $&ifb_n_ua"
echo "ifb_mismatch_pct = $&ifb_mismatch_pct"
echo "ioff_p_na = $&ioff_p_na"
echo "ioff_n_na = $&ioff_n_na"
echo "glitch_p_rise_fc = $&gpr"
echo "glitch_n_rise_fc = $&gnr"
echo "glitch_p_fall_fc = $&gpf"
echo "glitch_n_fall_fc = $&gnf"
echo "glitch_fc = $&glitch_fc"
.endc
.end
