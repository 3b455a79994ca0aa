lufsd dc: duty at vd = -200, -100, 0, +100, +200 mV, chained in one transient, mid codes
.param vcm=0.75 os=32 ft=8 ten=1u tmax=5n
* windows: 11 periods at ss_hot's f(v); tstart: EN to the first window; tsettle: step to the next
.param tstart=6u tsettle=3u tw2=64u tw1=24u tw0=20u
.param s1={ten+tstart+tw2} s2={s1+tsettle+tw1} s3={s2+tsettle+tw0}
.param s4={s3+tsettle+tw1} tend={s4+tsettle+tw2}
.csparam tmaxv={tmax} vddp={vdd} ten={ten} tstart={tstart} tsettle={tsettle} s1={s1} s2={s2} s3={s3} s4={s4} tend={tend}

.include benches/conditions.inc
.include spice/lufsd.spice

VVD VDN 0 PWL(0 -0.2 {s1} -0.2 {s1+1n} -0.1 {s2} -0.1 {s2+1n} 0 {s3} 0 {s3+1n} 0.1
+ {s4} 0.1 {s4+1n} 0.2)
VDD VDD 0 {vdd}
XDUT VDD 0 VINP VINN IBIAS EN OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT lufsd

.save v(out)
.control
tran $&tmaxv $&tend
wrdata dc_out.txt v(out)
echo "vdd $&vddp" > dc_windows.txt
echo "-0.2 $&ten $&tstart $&s1" >> dc_windows.txt
echo "-0.1 $&s1 $&tsettle $&s2" >> dc_windows.txt
echo "0 $&s2 $&tsettle $&s3" >> dc_windows.txt
echo "0.1 $&s3 $&tsettle $&s4" >> dc_windows.txt
echo "0.2 $&s4 $&tsettle $&tend" >> dc_windows.txt
.endc
.end
