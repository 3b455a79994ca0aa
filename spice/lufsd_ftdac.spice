* lufsd_ftdac: 4-bit hysteresis current I_H for lufsd_cmp, sourced into IH.
* Geometric-like code map by current division: one NMOS unit (0.5 uA) is split among
* NMOS legs of equal W and L sharing gate (PBE) and source (CS); the fixed leg's share
* 7/(31 + code) goes to a PMOS mirror (x4) into IH, the rest is dumped to VDD.
* I_H = 4 * 0.5 uA * 7/(31 + code): 0.45 uA (code 0), 0.36 uA (8), 0.30 uA (15);
* hyperbolic in code, so the epsilon steps shrink where epsilon is small (R6).
* Higher code switches more legs in: less I_H, smaller epsilon, higher frequency.
* EN low: NBE at VSS and PBE at VDD, no current.
.subckt lufsd_ftdac VDD VSS FT3 FT2 FT1 FT0 IH NBE PBE
* reference: one NMOS unit sink, 0.5 uA
XSK CS NBE VSS VSS sg13_lv_nmos w=0.3u l=16u
* divider legs: one leg unit w=1u l=4u, legs as m copies of it (weak inversion: the
* current divides as the number of units only if every leg has the same W; unequal W
* gave a 2.7x error through the narrow-width Vt shift). Fixed leg: 7 units.
XLF PH PBE CS VSS sg13_lv_nmos w=1u l=4u m=7
* fixed dump legs, 24 units, into a PMOS diode of the fixed leg's current density so
* every leg sees the same drain voltage (with drains at VDD the division was off 10 %)
XLD DN PBE CS VSS sg13_lv_nmos w=1u l=4u m=24
XDN DN DN VDD VDD sg13_lv_pmos w=1u l=2u m=9
* code legs 1, 2, 4, 8 units into DN, each with an NMOS switch at its source (on when
* FTi high; Vgs ~0.75 V at a few tens of nA, so the drop is negligible)
XL0 DN PBE L0 VSS sg13_lv_nmos w=1u l=4u m=1
XL1 DN PBE L1 VSS sg13_lv_nmos w=1u l=4u m=2
XL2 DN PBE L2 VSS sg13_lv_nmos w=1u l=4u m=4
XL3 DN PBE L3 VSS sg13_lv_nmos w=1u l=4u m=8
XW0 L0 FT0 CS VSS sg13_lv_nmos w=0.3u l=0.5u
XW1 L1 FT1 CS VSS sg13_lv_nmos w=0.3u l=0.5u
XW2 L2 FT2 CS VSS sg13_lv_nmos w=0.3u l=0.5u
XW3 L3 FT3 CS VSS sg13_lv_nmos w=0.3u l=0.5u
* output mirror 1 : 4, weak inversion so the output needs only ~0.1 V
XPD PH PH VDD VDD sg13_lv_pmos w=1u l=2u m=2
XPO IH PH VDD VDD sg13_lv_pmos w=1u l=2u m=8
.ends lufsd_ftdac
