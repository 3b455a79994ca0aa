* lufsd_ftdac: 4-bit hysteresis current I_H for lufsd_cmp (design review R6, F1).
* Ports: VDD VSS FT3 FT2 FT1 FT0 IH PBE. IH: I_H sourced into lufsd_cmp's steering pair
* (node ~0.5-0.7 V).
*
* A PMOS current divider: one PBE unit (0.47 uA) from VDD into CS, then legs of one unit
* size (1/2 um), all with gate PBE, sources on CS. All gates equal: the network divides
* the unit current as a resistor network divides (MOS ladder), by unit counts, in any
* inversion level, as long as every leg's drain is far below its gate + |Vt| (IH and VSS
* both are). The legs' total W/L is 170 times the reference's, so the reference sets the
* current (0.6 % of it lost in the series legs, changing by < 0.2 % with the code).
* Code c = FT[3:0]; units to IH: 38 - c; units in all: 38 + 18 + 2c:
*   I_H = I_ref * (38 - c) / (56 + 2c) = 0.34 (c = 0), 0.21 (8), 0.13 uA (15) at 0.5 uA.
* Near-geometric: d ln(I_H)/dc = -(1/(38 - c) + 2/(56 + 2c)) grows from 6.2 % to 8.6 % a
* code with c, which keeps f = K / (4 (n*I_H*R + K*t_d)) near-geometric (5.5 % a code) while
* the delay term K*t_d (~4.5 mV) takes a larger share at high codes. The counts were chosen
* from that expression for the smallest largest step with K*t_d = 3.5 to 5.6 mV (the
* corners' processes at 27 C) and the span f(0) <= 0.645 f(8), f(15) >= 1.455 f(8).
*   fixed to IH: 23 units; moving legs 1, 2, 4, 8 units: to IH when FTi low, to VSS when
*   FTi high; adding legs 2, 4, 8, 16 units: to VSS when FTi high, open when low; fixed dump
*   18 units to VSS.
* Higher code: less I_H, smaller epsilon, higher frequency. EN low: PBE at VDD, no current.
.subckt lufsd_ftdac VDD VSS FT3 FT2 FT1 FT0 IH PBE
* reference: one PMOS unit on PBE (as lufsd_bias's PBE diode units)
XREF CS PBE VDD VDD sg13_lv_pmos w=1u l=4u
* legs: unit w=1u l=2u (weak inversion at ~5 nA a unit); each leg its own instance, a
* leg's units as m (one group, right for the leg's total current)
XLF IH PBE CS VDD sg13_lv_pmos w=1u l=2u m=23
XLD VSS PBE CS VDD sg13_lv_pmos w=1u l=2u m=18
* moving legs, drains MV0..MV3; to IH through a PMOS switch (on with FTi low: its source
* sits near 0.7 V), to VSS through an NMOS switch (on with FTi high). The switches' drop
* does not matter: the leg stays saturated. Switches l=2u: a unit carries only ~6 nA, and
* at ff_hot the off leakage of 0.3/0.5 um switches (nA) half-enabled the open legs (bit 0
* had almost no effect, the map went non-monotonic).
XLM0 MV0 PBE CS VDD sg13_lv_pmos w=1u l=2u m=1
XLM1 MV1 PBE CS VDD sg13_lv_pmos w=1u l=2u m=2
XLM2 MV2 PBE CS VDD sg13_lv_pmos w=1u l=2u m=4
XLM3 MV3 PBE CS VDD sg13_lv_pmos w=1u l=2u m=8
XPM0 IH FT0 MV0 VDD sg13_lv_pmos w=0.3u l=2u
XPM1 IH FT1 MV1 VDD sg13_lv_pmos w=0.3u l=2u
XPM2 IH FT2 MV2 VDD sg13_lv_pmos w=0.3u l=2u
XPM3 IH FT3 MV3 VDD sg13_lv_pmos w=0.3u l=2u
XNM0 MV0 FT0 VSS VSS sg13_lv_nmos w=0.3u l=2u
XNM1 MV1 FT1 VSS VSS sg13_lv_nmos w=0.3u l=2u
XNM2 MV2 FT2 VSS VSS sg13_lv_nmos w=0.3u l=2u
XNM3 MV3 FT3 VSS VSS sg13_lv_nmos w=0.3u l=2u
* adding legs, drains AD0..AD3, to VSS through an NMOS switch (on with FTi high); open,
* the drain rises to CS and the leg carries nothing
XLA0 AD0 PBE CS VDD sg13_lv_pmos w=1u l=2u m=2
XLA1 AD1 PBE CS VDD sg13_lv_pmos w=1u l=2u m=4
XLA2 AD2 PBE CS VDD sg13_lv_pmos w=1u l=2u m=8
XLA3 AD3 PBE CS VDD sg13_lv_pmos w=1u l=2u m=16
XNA0 AD0 FT0 VSS VSS sg13_lv_nmos w=0.3u l=2u
XNA1 AD1 FT1 VSS VSS sg13_lv_nmos w=0.3u l=2u
XNA2 AD2 FT2 VSS VSS sg13_lv_nmos w=0.3u l=2u
XNA3 AD3 FT3 VSS VSS sg13_lv_nmos w=0.3u l=2u
.ends lufsd_ftdac
