lufsd startup: EN step at vd = -200, 0, +200 mV, mid codes
* Rows: startup_edge (startup.first_edge_us), startup_osc_pos and startup_osc_neg
* (startup.periods_p200, _m200). Also prints V(INTP), V(INTN), V(IBIAS) and the pin
* current at EN's step (design review R3, R4). benches/loop_bench.py startup runs this deck and measures.
.param vcm=0.75 os=32 ft=8 ten=1u tmax=5n vdset=0
* 35 us after the EN step, and a little more so that the window is covered
.param tend={ten+35.5u}
.csparam tmaxv={tmax} vddp={vdd} ten={ten} tend={tend}

.include benches/conditions.inc
.include spice/lufsd.spice

VVD VDN 0 {vdset}
VDD VDD 0 {vdd}
XDUT VDD 0 VINP VINN IBIAS EN OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT lufsd

.save v(out) v(ibias) v(xdut.xcore.intp) v(xdut.xcore.intn) i(vdd)
.control
echo "vdd $&vddp" > su_conditions.txt
echo "ten $&ten" >> su_conditions.txt
echo "tend $&tend" >> su_conditions.txt
foreach vdv -0.2 0 0.2
  alterparam vdset=$vdv
  reset
  tran $&tmaxv $&tend
  wrdata su_{$vdv}.txt v(out) v(ibias) v(xdut.xcore.intp) v(xdut.xcore.intn) i(vdd)
end
.endc
.end
