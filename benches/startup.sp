lufsd startup: EN step at vd = -200, 0, +200 mV, mid codes
.param vcm=0.75 os=32 ft=8 ten=1u tmax=10n vdset=0
* +-200 mV: past the 5 to 35 us period window; zero input: its first two edges only, with room
* for a hold that ends late (the planted fault startup_hold_late puts the first edge near 14 us)
.param tend={ten+35.5u} tend0={ten+20u}
.csparam tmaxv={tmax} vddp={vdd} ten={ten} tend={tend} tend0={tend0}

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
echo "tend0 $&tend0" >> su_conditions.txt
foreach vdv -0.2 0.2
  alterparam vdset=$vdv
  reset
  tran $&tmaxv $&tend
  wrdata su_{$vdv}.txt v(out) v(ibias) v(xdut.xcore.intp) v(xdut.xcore.intn) i(vdd)
end
alterparam vdset=0
reset
tran $&tmaxv $&tend0
wrdata su_0.txt v(out) v(ibias) v(xdut.xcore.intp) v(xdut.xcore.intn) i(vdd)
.endc
.end
