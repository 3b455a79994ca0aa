* lufsd_bias block bench
VDD  vdd 0 {vdd}
VDDL vddl 0 {vdd}
IIB  0 ibias 1u
RIB  ibias 0 10meg
CIB  ibias 0 1p
VEN  ens 0 pulse(0 {vdd} 1u 1n 1n 1 2)
REN  ens en 10k
CEN  en 0 0.2p

XDUT vdd 0 ibias en eni enib nbe pbe lufsd_bias

VFX  fix 0 0.6
VMN  fix dmn 0
VMP  dmp fix 0
XLN0  dmn nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN1  fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN2  fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN3  fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN4  fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLN5  fix nbe 0 0 sg13_lv_nmos w=0.3u l=16u
XLP0  dmp pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP1  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP2  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP3  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP4  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP5  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP6  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP7  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP8  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP9  fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP10 fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP11 fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
XLP12 fix pbe vddl vddl sg13_lv_pmos w=1u l=4u
* the ftdac's divider legs (a load only: one instance, m=46)
XLF  vddl pbe lfs 0 sg13_lv_nmos w=1u l=4u m=46
ILF  lfs 0 0.47u

.save v(ibias) v(nbe) v(pbe) v(en) v(xdut.bst) i(vdd) i(vmn) i(vmp)
* maximum step of the transient; benches/run_deck.py reruns a 'timestep too small' stop
* with it 10 % shorter, then 10 % longer
.param tmax=5n
.csparam tmaxv={tmax}

.control
tran 2n 7u 0 $&tmaxv
* EN low (0.5 to 0.95 us) and settled EN high (6 to 7 us) windows
meas tran vibias_off avg v(ibias) from=0.5u to=0.95u
let ivddp = -i(vdd)
meas tran ivdd_off avg ivddp from=0.5u to=0.95u
meas tran ivdd_on avg ivddp from=6u to=7u
meas tran nbe_fin avg v(nbe) from=6u to=7u
meas tran pbe_fin avg v(pbe) from=6u to=7u
meas tran ibias_fin avg v(ibias) from=6u to=7u
meas tran in_fin avg i(vmn) from=6u to=7u
meas tran ip_fin avg i(vmp) from=6u to=7u
* the one-shot: BST's fall after EN's step (1 us)
let hbst = v(xdut.bst) - v(en)/2
meas tran t_bst when hbst=0 fall=1 td=1.01u
* settle: last time the line is more than 2 mV from its final value, from EN's step (1 us);
* largest excursion of IBIAS from its final value after EN's step
let enbe = abs(v(nbe) - nbe_fin)
let epbe = abs(v(pbe) - pbe_fin)
let eib = abs(v(ibias) - ibias_fin)
let ts_n = 0
let ts_p = 0
let eibmax = 0
let k = 0
let tt = time
let nn = length(tt)
while k < nn
  if enbe[k] > 2m
    let ts_n = tt[k]
  end
  if epbe[k] > 2m
    let ts_p = tt[k]
  end
  if tt[k] > 1u
    if eib[k] > eibmax
      let eibmax = eib[k]
    end
  end
  let k = k + 1
end
let vibias_off_v = vibias_off
let ivdd_off_na = ivdd_off*1e9
let ivdd_on_ua = ivdd_on*1e6
let tsettle_nbe_us = (ts_n - 1u)*1e6
let tsettle_pbe_us = (ts_p - 1u)*1e6
let bst_us = (t_bst - 1u)*1e6
let ibias_dev_mv = eibmax*1e3
let iunit_n_ua = in_fin*1e6
let iunit_p_ua = ip_fin*1e6
let vibias_on_v = ibias_fin
let vnbe_v = nbe_fin
let vpbe_v = pbe_fin
echo "vibias_off_v = $&vibias_off_v"
echo "ivdd_off_na = $&ivdd_off_na"
echo "ivdd_on_ua = $&ivdd_on_ua"
echo "bst_us = $&bst_us"
echo "ibias_dev_mv = $&ibias_dev_mv"
echo "tsettle_nbe_us = $&tsettle_nbe_us"
echo "tsettle_pbe_us = $&tsettle_pbe_us"
echo "iunit_n_ua = $&iunit_n_ua"
echo "iunit_p_ua = $&iunit_p_ua"
echo "vibias_on_v = $&vibias_on_v"
echo "vnbe_v = $&vnbe_v"
echo "vpbe_v = $&vpbe_v"
.endc
.end
