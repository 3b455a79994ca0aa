lufsd ftskew: zero-input duty and frequency at FT 0 and FT 15, OS 32: the loop's duty against frequency
.param vcm=0.75 os=32 ft=0 ten=1u tmax=10n
* windows: from 12 us after EN (the offset DAC settles 8-13 us), 20 periods at ss_hot's FT 0
.param tstart=12u tw=36u tend={ten+tstart+tw}
.csparam tmaxv={tmax} vddp={vdd} ten={ten} tstart={tstart} tend={tend}

.include benches/conditions.inc
.include spice/lufsd.spice

VVD VDN 0 0
VDD VDD 0 {vdd}
XDUT VDD 0 VINP VINN IBIAS EN OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT lufsd

.save v(out)
.control
echo "vdd $&vddp" > sk_conditions.txt
echo "ten $&ten" >> sk_conditions.txt
echo "tstart $&tstart" >> sk_conditions.txt
echo "tend $&tend" >> sk_conditions.txt
tran $&tmaxv $&tend
wrdata sk.txt v(out)
.endc
.end
