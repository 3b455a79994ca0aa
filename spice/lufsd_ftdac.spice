* lufsd_ftdac: frequency trim DAC

.subckt lufsd_ftdac VDD VSS FT3 FT2 FT1 FT0 IH PBE
* reference: 0.72 of lufsd_bias's PBE diode unit (1/4 um): I_H(8) = 0.205 uA, eps = 40 mV
XREF CS PBE VDD VDD sg13_lv_pmos w=0.72u l=4u
* legs: unit w=1u l=2u (weak inversion at 2-4 nA a unit); each leg its own instance, a leg's
* units as m (one mismatch draw for the group, right for the leg's total current)
XLF IH PBE CS VDD sg13_lv_pmos w=1u l=2u m=47
XLD DMP PBE CS VDD sg13_lv_pmos w=1u l=2u m=8
* moving legs, drains MV0..MV3; to IH through a PMOS switch (on with FTi low: its source
* sits at IH, 0.45-0.7 V), to DMP through an NMOS switch (on with FTi high). The switches'
* drop does not matter: the leg stays saturated. l=2u: little charge into IH at a code change.
XLM0 MV0 PBE CS VDD sg13_lv_pmos w=1u l=2u m=2
XLM1 MV1 PBE CS VDD sg13_lv_pmos w=1u l=2u m=4
XLM2 MV2 PBE CS VDD sg13_lv_pmos w=1u l=2u m=8
XLM3 MV3 PBE CS VDD sg13_lv_pmos w=1u l=2u m=16
XPM0 IH FT0 MV0 VDD sg13_lv_pmos w=0.3u l=2u
XPM1 IH FT1 MV1 VDD sg13_lv_pmos w=0.3u l=2u
XPM2 IH FT2 MV2 VDD sg13_lv_pmos w=0.3u l=2u
XPM3 IH FT3 MV3 VDD sg13_lv_pmos w=0.3u l=2u
XNM0 MV0 FT0 DMP VSS sg13_lv_nmos w=0.3u l=2u
XNM1 MV1 FT1 DMP VSS sg13_lv_nmos w=0.3u l=2u
XNM2 MV2 FT2 DMP VSS sg13_lv_nmos w=0.3u l=2u
XNM3 MV3 FT3 DMP VSS sg13_lv_nmos w=0.3u l=2u
* adding legs, drains AD0..AD3, to DMP through an NMOS switch (on with FTi high); open, the
* drain rises to CS and the leg carries only the switch's leakage (pA with Vgs < 0)
XLA0 AD0 PBE CS VDD sg13_lv_pmos w=1u l=2u m=3
XLA1 AD1 PBE CS VDD sg13_lv_pmos w=1u l=2u m=6
XLA2 AD2 PBE CS VDD sg13_lv_pmos w=1u l=2u m=12
XLA3 AD3 PBE CS VDD sg13_lv_pmos w=1u l=2u m=24
XNA0 AD0 FT0 DMP VSS sg13_lv_nmos w=0.3u l=2u
XNA1 AD1 FT1 DMP VSS sg13_lv_nmos w=0.3u l=2u
XNA2 AD2 FT2 DMP VSS sg13_lv_nmos w=0.3u l=2u
XNA3 AD3 FT3 DMP VSS sg13_lv_nmos w=0.3u l=2u
* dump diode: one NBE-size unit (0.3/16 um); 0.03-0.23 uA over the codes puts DMP at
* 0.15-0.45 V over the corners (off switches' Vgs < 0), and the dump legs keep >= 0.35 V
* across them at ss_cold
XDMP DMP DMP VSS VSS sg13_lv_nmos w=0.3u l=16u
.ends lufsd_ftdac
