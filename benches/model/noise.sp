lufsd model bench: noise of each block as a differential current at the nodes (.noise)
* Every block but the comparator on the nodes at the test conditions
* (benches/model/nodes.inc), the nodes held at AC ground by 1 F each (open at DC, so the
* integrator's CM loop still sets the common mode): each block's ammeter pair then reads
* its short-circuit noise current, I(into INTP) - I(into INTN), made a voltage of 1 V per A
* by a CCVS pair. One .noise (10 Hz - 10 kHz, 20 points a decade, so that 10 kHz is a point;
* the bench integrates from 20 Hz; no KLU) a block:
*   vi   the V-I with its 1 kOhm input resistors and the bias lines' noise on its tails
*   int  the integrator's CM sinks (the CM loop's own noise is common mode and cancels)
*   fb   the feedback DAC with Q high: its sink's noise all goes to INTP (steered by +-1,
*        the white part is the same in both states; the flicker part is chopped by the
*        steering at the limit cycle, so this is its upper bound)
*   os   the offset DAC at code os
* and a check that rppd makes noise in .noise (kit-notes): one rppd of the V-I's R_S size
* with 0.1 V across it, its short-circuit noise current against 4kT/R.
* Each spectrum (V/sqrt(Hz) = A/sqrt(Hz)) goes to mb_noise_NAME.txt; benches/model_bench.py
* refers them to the input with this corner's G, sums and fits them.
.param vcm=0.75 os=32 q=1

.include benches/model/nodes.inc

CACP INTP 0 1
CACN INTN 0 1
HVP NVP 0 VMVP 1
HVN NVN 0 VMVN 1
HIP NIP 0 VMIP 1
HIN NIN 0 VMIN 1
HFP NFP 0 VMFP 1
HFN NFN 0 VMFN 1
HOP NOP 0 VMOP 1
HON NON 0 VMON 1
* the rppd check: 0.1 V across one rppd (0.5 um x 730 um, the V-I's R_S), its current read
VRT RTS 0 0.1
VMRT RTS RT 0
XRT RT 0 0 rppd w=0.5u l=730u
HRT NRT 0 VMRT 1

.control
set noaskquit
op
let rppd_ohm = 0.1/i(vmrt)
echo "rppd_ohm = $&rppd_ohm"
noise v(nvp,nvn) vvd dec 20 10 10k
setplot previous
wrdata mb_noise_vi.txt onoise_spectrum
noise v(nip,nin) vvd dec 20 10 10k
setplot previous
wrdata mb_noise_int.txt onoise_spectrum
noise v(nfp,nfn) vvd dec 20 10 10k
setplot previous
wrdata mb_noise_fb.txt onoise_spectrum
noise v(nop,non) vvd dec 20 10 10k
setplot previous
wrdata mb_noise_os.txt onoise_spectrum
noise v(nrt) vvd dec 20 10 10k
setplot previous
wrdata mb_noise_rppd.txt onoise_spectrum
echo "noise_done"
.endc
.end
