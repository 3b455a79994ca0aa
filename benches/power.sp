lufsd power: analog supply power at zero input, mid codes, after start-up
* lufsd_core: one supply source a block, all at {vdd}
.param vcm=0.75 os=32 ft=8 ten=1u tmax=10n
* start-up, then at least 10 whole periods at the slowest corner's zero-input f
.param tstart=6u tw0=16u tend={ten+tstart+tw0}
.csparam tmaxv={tmax} vddp={vdd} ten={ten} tstart={tstart} tend={tend}

.include benches/conditions.inc
.include spice/lufsd.spice

VVD VDN 0 0
VDD VDD 0 {vdd}
VBIAS VDD VDD_BIAS 0
VVI VDD VDD_VI 0
VINT VDD VDD_INT 0
VCMP VDD VDD_CMP 0
VFT VDD VDD_FT 0
VFB VDD VDD_FB 0
VOSD VDD VDD_OS 0
XDUT VDD_BIAS VDD_VI VDD_INT VDD_CMP VDD_FT VDD_FB VDD_OS 0 VINP VINN IBIAS EN
+ OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT lufsd_core

.save v(out) i(vdd) i(vbias) i(vvi) i(vint) i(vcmp) i(vft) i(vfb) i(vosd)
.control
tran $&tmaxv $&tend
wrdata pw_out.txt v(out) i(vdd) i(vbias) i(vvi) i(vint) i(vcmp) i(vft) i(vfb) i(vosd)
echo "vdd $&vddp" > pw_conditions.txt
echo "ten $&ten" >> pw_conditions.txt
echo "tstart $&tstart" >> pw_conditions.txt
echo "tend $&tend" >> pw_conditions.txt
.endc
.end
