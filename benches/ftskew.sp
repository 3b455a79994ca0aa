lufsd ftskew: zero-input duty and frequency at FT 0 and FT 15, OS 32: the loop's duty against frequency
* Design review of release 0.1, F4 (and R5): a rise/fall difference delta between the
* feedback DAC's switching and OUT's edges moves the measured duty by delta * f, so the
* duty's slope against the loop frequency, as FT moves it, is an equivalent skew of the whole
* loop, to hold against the comparator bench's delta (skew_ns). Project row ft_skew.
* benches/loop_bench.py ftskew runs this deck once at FT 0 and once at FT 15 (`.param ft`
* behind the body), each in its own folder with its own rerun rule, and measures OUT.
.param vcm=0.75 os=32 ft=0 ten=1u tmax=5n
* Windows start 12 us after EN (the offset DAC settles 8-13 us after EN, signoff/pending)
* and hold about 20 periods at FT 0 at the slowest corner (ss_hot: about 0.55 MHz).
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
