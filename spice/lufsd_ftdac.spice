* lufsd_ftdac: 4-bit hysteresis current I_H for lufsd_cmp (design review R6, F1).
* Ports: VDD VSS FT3 FT2 FT1 FT0 IH PBE. IH: I_H sourced into lufsd_cmp's steering pair
* (node ~0.45-0.7 V).
*
* A PMOS current divider: a reference of 0.72 PBE unit (0.36 uA) from VDD into CS, then legs
* of one unit size (1/2 um), all with gate PBE, sources on CS. All gates equal: the network
* divides the reference current by unit counts (MOS ladder), in any inversion level, as long
* as every leg's drain is well below CS (IH and DMP both are). The legs' total W/L is 180
* to 250 times the reference's, so the reference sets the current.
* Code c = FT[3:0]; units to IH: 47 + 2(15 - c); units in all: 85 + 3c:
*   I_H = I_ref * (77 - 2c) / (85 + 3c) = 0.33 (c = 0), 0.205 (8), 0.13 uA (15).
* Near-geometric: d ln(I_H)/dc = -(2/(77 - 2c) + 3/(85 + 3c)): the first term grows with c,
* the second falls, so the step of I_H grows only from 6.2 % to 6.7 % a code, and f =
* K / (4 (n*I_H*R + K*t_d)) keeps near-equal steps (5.5-5.9 %) while the delay term K*t_d
* takes a larger share at high codes. The counts are the integer set with the smallest
* largest f step that keeps f(0) <= 0.65 f(8) and f(15) >= 1.45 f(8) for K*t_d / eps(8) =
* 0.09 to 0.14 (the five corners' fits), and the largest share of I_ref in I_H (the least
* supply current for eps = 40 mV at FT 8).
*   fixed to IH: 47 units; moving legs 2, 4, 8, 16 units: to IH when FTi low, to DMP when
*   FTi high; adding legs 3, 6, 12, 24 units: to DMP when FTi high, open when low; fixed dump
*   8 units to DMP.
* DMP: every dump goes to VSS through an NMOS diode, so DMP sits 0.15-0.45 V above VSS and
* each off NMOS switch (gate at VSS, source at DMP) has Vgs < 0. At ff_hot, 105 C, an
* sg13_lv_nmos 0.3/2 um with Vgs = 0 leaks 5.8 nA drain to source (7 nA at l=0.5u, 9 nA at
* 0.15/1 um: not fixed by length), as much as a unit's current: with the switches' sources
* at VSS, each off dump switch drained an open adding leg and robbed a moving leg on its way
* to IH by that much, and the code map went non-monotonic there (design notes).
* Higher code: less I_H, smaller epsilon, higher frequency. EN low: PBE at VDD, no current.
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
