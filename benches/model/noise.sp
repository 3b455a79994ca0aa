lufsd model bench: node noise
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
