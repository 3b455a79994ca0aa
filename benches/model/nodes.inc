* lufsd model bench fixture: every block on INTP and INTN

VDD VDD 0 {vdd}

* bias: 1.00 uA into IBIAS from an ideal source with 10 MOhm and 1 pF (test conditions):
* the 10 MOhm takes V(IBIAS)/10 MOhm of it, so I_fb and the unit currents are the loop's
IBIAS_SRC 0 IBIAS 1u
RIBIAS IBIAS 0 10Meg
CIBIAS IBIAS 0 1p
* enable held high (source through 10 kOhm, 0.2 pF at the pin, as the test conditions)
VEN_SRC EN_SRC 0 {vdd}
REN EN_SRC EN 10k
CEN EN 0 0.2p
Xbias VDD 0 IBIAS EN ENI ENIB NBE PBE lufsd_bias

* input: VINP = vcm + vd/2, VINN = vcm - vd/2, each through 1 kOhm; vd is VVD (swept for
* the V-I's curve; the input source of .noise)
VVD VDN 0 dc 0 ac 1
BINP INP_SRC 0 V = {vcm} + v(VDN)/2
BINN INN_SRC 0 V = {vcm} - v(VDN)/2
RINP INP_SRC VINP 1k
RINN INN_SRC VINN 1k

* V-I
Xvi VDD 0 VINP VINN VIP VIN NBE PBE lufsd_vi
VMVP VIP INTP 0
VMVN VIN INTN 0
* integrator: caps, CM loop (its sinks set the common mode, as in the loop), start-up hold
* (released at DC: TM charged, HLD low)
Xint VDD 0 IIP IIN IBIAS NBE PBE ENI ENIB HLD lufsd_int
VMIP IIP INTP 0
VMIN IIN INTN 0
* feedback DAC in one static state: Q = q x VDD, QB = (1 - q) x VDD (ideal drivers)
VQC QC 0 {q}
BQS QS 0 V = v(VDD)*v(QC)
BQBS QBS 0 V = v(VDD)*(1 - v(QC))
Xfb VDD 0 FBP FBN QS QBS NBE lufsd_fbdac
VMFP FBP INTP 0
VMFN FBN INTN 0
* offset DAC at the code v(OSC) (ideal pin drivers, bit i = VDD when set)
VOSC OSC 0 {os}
BOS5 OS5 0 V = v(VDD)*(floor((v(OSC)+0.5)/32) - 2*floor((v(OSC)+0.5)/64))
BOS4 OS4 0 V = v(VDD)*(floor((v(OSC)+0.5)/16) - 2*floor((v(OSC)+0.5)/32))
BOS3 OS3 0 V = v(VDD)*(floor((v(OSC)+0.5)/8) - 2*floor((v(OSC)+0.5)/16))
BOS2 OS2 0 V = v(VDD)*(floor((v(OSC)+0.5)/4) - 2*floor((v(OSC)+0.5)/8))
BOS1 OS1 0 V = v(VDD)*(floor((v(OSC)+0.5)/2) - 2*floor((v(OSC)+0.5)/4))
BOS0 OS0 0 V = v(VDD)*(floor(v(OSC)+0.5) - 2*floor((v(OSC)+0.5)/2))
Xos VDD 0 OS5 OS4 OS3 OS2 OS1 OS0 OSP OSN NBE PBE lufsd_osdac
VMOP OSP INTP 0
VMON OSN INTN 0

* differential hold: at DC a short between the nodes in series with VSET, so
* V(INTP) - V(INTN) = VSET while the integrator's own CM loop sets the common mode (the
* loop's V_CMI); the inductor carries the nodes' differential current. 1 MH: 6e12 Ohm at
* 1 MHz, so it leaves AC and noise runs alone.
LHOLD INTP LX 1e6
VSET LX INTN 0

* starting guesses for the operating point: the enable and start-up logic in its running
* state (EN high, the one-shot and the hold over) and the analog nodes near V(IBIAS).
* Without them the operating point at ss_hot failed gmin and source stepping, and ngspice's
* transient fallback settled at a common mode of 0.15 V (design notes, "Model bench").
.nodeset v(intp)=0.6 v(intn)=0.6 v(ibias)=0.6 v(nbe)=0.6 v(pbe)={vdd-0.55}
.nodeset v(eni)={vdd} v(enib)=0 v(hld)=0 v(xint.tm)={vdd} v(xint.pre)=0 v(xint.preb)={vdd}
+ v(xint.a)=0 v(xint.ab)={vdd}
.nodeset v(xbias.tb)=0 v(xbias.tbb)={vdd} v(xbias.tbh)=0 v(xbias.bst)=0 v(xbias.bstb)={vdd}
+ v(xbias.nsw)={vdd} v(xbias.nswb)=0
* the offset DAC's gate line and its six current sources' drains (the cascodes' sources):
* at ss_hot and code 32 Newton's iteration, gmin and source stepping all failed without
* them (code 31 converged); values near those of the solution there (0.22 V, 0.19 V)
.nodeset v(xos.xg)=0.22 v(xos.t5)=0.19 v(xos.t4)=0.19 v(xos.t3)=0.19 v(xos.t2)=0.19
+ v(xos.t1)=0.19 v(xos.t0)=0.19 v(xos.tt)=0.19
* The sparse solver's pivot threshold: with ngspice's default (pivrel 1e-3) every operating
* point and every point of the .dc sweeps at ss_cold failed Newton's iteration, gmin and
* source stepping ("trouble with node ibias", NaN in the offset DAC's ladder), even from
* nodesets taken from a converged transient. Tried on the three static decks at the five
* corners: with pivrel 1e-6 every point converged without the transient fallback; 1e-2
* failed the noise deck at ss_cold, and `noopiter` the currents deck there (design notes).
.option pivrel=1e-6
