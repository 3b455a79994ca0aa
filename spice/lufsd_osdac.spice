* lufsd_osdac: 6-bit offset DAC

.subckt lufsd_osdac VDD VSS OS5 OS4 OS3 OS2 OS1 OS0 INTP INTN NBE PBE

* feed: two PMOS units in series on PBE (half a unit current, >= 0.25 uA branch of R1)
XPF1 PF  PBE VDD VDD sg13_lv_pmos w=1u l=4u
XPF2 XG  PBE PF  VDD sg13_lv_pmos w=1u l=4u

* dump leg: 8 NMOS units in parallel, diode-connected (gate and drain XG). Against the
* ladder's input conductance of one unit it takes 8/9 of the VSS terminal current, so the
* ladder carries feed/8 = 31 nA: LSB 0.95 nA at tt. The ladder's unit (0.6u x 16u): a
* different geometry would set another ratio (see above)
XD1 XG XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XD2 XG XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XD3 XG XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XD4 XG XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XD5 XG XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XD6 XG XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XD7 XG XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XD8 XG XG VSS VSS sg13_lv_nmos w=0.6u l=16u

* M-2M ladder, every device one ladder unit (w=0.6u l=16u; XG is the ladder's own diode, so
* this unit need not equal the NBE line's; the ladder's devices match among themselves),
* gates at XG. Series element M between nodes, each leg 2M (two elements in series) from its
* node to its bit's steering pair, termination 2M to INTP. Input node N5 = VSS. An element
* is one unit or an SxS composite (S in series, S in parallel: the unit's W/L, S^2 its area,
* sized for the carry it sets; inner nodes NAME_1 ...).
* bit 5 (16 nA): 3x3 units a position
XL5A_00 T5 XG L5A_1 VSS sg13_lv_nmos w=0.6u l=16u
XL5A_01 T5 XG L5A_1 VSS sg13_lv_nmos w=0.6u l=16u
XL5A_02 T5 XG L5A_1 VSS sg13_lv_nmos w=0.6u l=16u
XL5A_10 L5A_1 XG L5A_2 VSS sg13_lv_nmos w=0.6u l=16u
XL5A_11 L5A_1 XG L5A_2 VSS sg13_lv_nmos w=0.6u l=16u
XL5A_12 L5A_1 XG L5A_2 VSS sg13_lv_nmos w=0.6u l=16u
XL5A_20 L5A_2 XG L5 VSS sg13_lv_nmos w=0.6u l=16u
XL5A_21 L5A_2 XG L5 VSS sg13_lv_nmos w=0.6u l=16u
XL5A_22 L5A_2 XG L5 VSS sg13_lv_nmos w=0.6u l=16u
XL5B_00 L5 XG L5B_1 VSS sg13_lv_nmos w=0.6u l=16u
XL5B_01 L5 XG L5B_1 VSS sg13_lv_nmos w=0.6u l=16u
XL5B_02 L5 XG L5B_1 VSS sg13_lv_nmos w=0.6u l=16u
XL5B_10 L5B_1 XG L5B_2 VSS sg13_lv_nmos w=0.6u l=16u
XL5B_11 L5B_1 XG L5B_2 VSS sg13_lv_nmos w=0.6u l=16u
XL5B_12 L5B_1 XG L5B_2 VSS sg13_lv_nmos w=0.6u l=16u
XL5B_20 L5B_2 XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XL5B_21 L5B_2 XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XL5B_22 L5B_2 XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XM5_00 N4 XG M5_1 VSS sg13_lv_nmos w=0.6u l=16u
XM5_01 N4 XG M5_1 VSS sg13_lv_nmos w=0.6u l=16u
XM5_02 N4 XG M5_1 VSS sg13_lv_nmos w=0.6u l=16u
XM5_10 M5_1 XG M5_2 VSS sg13_lv_nmos w=0.6u l=16u
XM5_11 M5_1 XG M5_2 VSS sg13_lv_nmos w=0.6u l=16u
XM5_12 M5_1 XG M5_2 VSS sg13_lv_nmos w=0.6u l=16u
XM5_20 M5_2 XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XM5_21 M5_2 XG VSS VSS sg13_lv_nmos w=0.6u l=16u
XM5_22 M5_2 XG VSS VSS sg13_lv_nmos w=0.6u l=16u
* bit 4 (8 nA): 2x2 units a position
XL4A_00 T4 XG L4A_1 VSS sg13_lv_nmos w=0.6u l=16u
XL4A_01 T4 XG L4A_1 VSS sg13_lv_nmos w=0.6u l=16u
XL4A_10 L4A_1 XG L4 VSS sg13_lv_nmos w=0.6u l=16u
XL4A_11 L4A_1 XG L4 VSS sg13_lv_nmos w=0.6u l=16u
XL4B_00 L4 XG L4B_1 VSS sg13_lv_nmos w=0.6u l=16u
XL4B_01 L4 XG L4B_1 VSS sg13_lv_nmos w=0.6u l=16u
XL4B_10 L4B_1 XG N4 VSS sg13_lv_nmos w=0.6u l=16u
XL4B_11 L4B_1 XG N4 VSS sg13_lv_nmos w=0.6u l=16u
XM4_00 N3 XG M4_1 VSS sg13_lv_nmos w=0.6u l=16u
XM4_01 N3 XG M4_1 VSS sg13_lv_nmos w=0.6u l=16u
XM4_10 M4_1 XG N4 VSS sg13_lv_nmos w=0.6u l=16u
XM4_11 M4_1 XG N4 VSS sg13_lv_nmos w=0.6u l=16u
* bit 3 (4 nA): 2x2 units a position
XL3A_00 T3 XG L3A_1 VSS sg13_lv_nmos w=0.6u l=16u
XL3A_01 T3 XG L3A_1 VSS sg13_lv_nmos w=0.6u l=16u
XL3A_10 L3A_1 XG L3 VSS sg13_lv_nmos w=0.6u l=16u
XL3A_11 L3A_1 XG L3 VSS sg13_lv_nmos w=0.6u l=16u
XL3B_00 L3 XG L3B_1 VSS sg13_lv_nmos w=0.6u l=16u
XL3B_01 L3 XG L3B_1 VSS sg13_lv_nmos w=0.6u l=16u
XL3B_10 L3B_1 XG N3 VSS sg13_lv_nmos w=0.6u l=16u
XL3B_11 L3B_1 XG N3 VSS sg13_lv_nmos w=0.6u l=16u
XM3_00 N2 XG M3_1 VSS sg13_lv_nmos w=0.6u l=16u
XM3_01 N2 XG M3_1 VSS sg13_lv_nmos w=0.6u l=16u
XM3_10 M3_1 XG N3 VSS sg13_lv_nmos w=0.6u l=16u
XM3_11 M3_1 XG N3 VSS sg13_lv_nmos w=0.6u l=16u
* bit 2 (2 nA): 1x1 units a position
XL2A_00 T2 XG L2 VSS sg13_lv_nmos w=0.6u l=16u
XL2B_00 L2 XG N2 VSS sg13_lv_nmos w=0.6u l=16u
XM2_00 N1 XG N2 VSS sg13_lv_nmos w=0.6u l=16u
* bit 1 (1 nA): 1x1 units a position
XL1A_00 T1 XG L1 VSS sg13_lv_nmos w=0.6u l=16u
XL1B_00 L1 XG N1 VSS sg13_lv_nmos w=0.6u l=16u
XM1_00 N0 XG N1 VSS sg13_lv_nmos w=0.6u l=16u
* bit 0 (0.5 nA): 1x1 units a position
XL0A_00 T0 XG L0 VSS sg13_lv_nmos w=0.6u l=16u
XL0B_00 L0 XG N0 VSS sg13_lv_nmos w=0.6u l=16u
* termination 2M (0.5 nA), always from INTP
XLTA_00 TT XG LT VSS sg13_lv_nmos w=0.6u l=16u
XLTB_00 LT XG N0 VSS sg13_lv_nmos w=0.6u l=16u


* leg cascodes: w=0.6u l=4u (the ladder unit's width, so the same narrow-width threshold,
* and a quarter of its length: W/L four times the unit's, so its source sits close to the
* ladder's pinch-off; with 0.3u x 8u units w=1u l=2u, w=1u l=4u, w=0.3u l=1u and l=4u were
* tried and the unit's width at a quarter length gave the lowest DNL at tt and ff_hot; their
* area does not move the carries' spread: 0.3u x 2u and 0.6u x 4u gave the same sigma);
* 2^b for bit b, one for the termination: equal current density, equal leg-top voltage.
* One m=2^b group a bit: the same nodes as 2^b instances and one device to evaluate; the kit
* draws an m group's threshold once at m times the area, and a cascode's draw does not move
* its leg's current (the area note above). The ladder keeps separate units: the kit draws W
* and L offsets (4 nm, 2 nm) once for a whole m group, 0.7 % of a 0.6 um unit, and merging
* the composites' parallel units widened the carries' spread (doc/design-notes.md).
XC5 S5 XG T5 VSS sg13_lv_nmos w=0.6u l=4u m=32
XC4 S4 XG T4 VSS sg13_lv_nmos w=0.6u l=4u m=16
XC3 S3 XG T3 VSS sg13_lv_nmos w=0.6u l=4u m=8
XC2 S2 XG T2 VSS sg13_lv_nmos w=0.6u l=4u m=4
XC1 S1 XG T1 VSS sg13_lv_nmos w=0.6u l=4u m=2
XC0_0 S0 XG T0 VSS sg13_lv_nmos w=0.6u l=4u
XCT_0 INTP XG TT VSS sg13_lv_nmos w=0.6u l=4u

* steering: bit high -> its current from INTN, low -> from INTP. w=0.3u l=0.5u: nA
* currents need no width; l above minimum keeps the off device's leakage far below 0.5 nA
XS5N INTN OS5  S5 VSS sg13_lv_nmos w=0.3u l=0.5u
XS5P INTP OS5B S5 VSS sg13_lv_nmos w=0.3u l=0.5u
XS4N INTN OS4  S4 VSS sg13_lv_nmos w=0.3u l=0.5u
XS4P INTP OS4B S4 VSS sg13_lv_nmos w=0.3u l=0.5u
XS3N INTN OS3  S3 VSS sg13_lv_nmos w=0.3u l=0.5u
XS3P INTP OS3B S3 VSS sg13_lv_nmos w=0.3u l=0.5u
XS2N INTN OS2  S2 VSS sg13_lv_nmos w=0.3u l=0.5u
XS2P INTP OS2B S2 VSS sg13_lv_nmos w=0.3u l=0.5u
XS1N INTN OS1  S1 VSS sg13_lv_nmos w=0.3u l=0.5u
XS1P INTP OS1B S1 VSS sg13_lv_nmos w=0.3u l=0.5u
XS0N INTN OS0  S0 VSS sg13_lv_nmos w=0.3u l=0.5u
XS0P INTP OS0B S0 VSS sg13_lv_nmos w=0.3u l=0.5u

* code inverters (static pins), no static current. NMOS w=0.15u l=4u: with a low input its
* output sits at VDD and its off-state leakage is VDD current; at ff_hot (105 C, 1.32 V)
* six at w=0.3u l=0.5u took 63 nA at code 0 (0.323 uA against the block's 0.3 uA),
* at 0.15u x 4u about 30 nA (0.290 uA). PMOS l=0.5u: its leakage (input high) is small
XI5N OS5B OS5 VSS VSS sg13_lv_nmos w=0.15u l=4u
XI5P OS5B OS5 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI4N OS4B OS4 VSS VSS sg13_lv_nmos w=0.15u l=4u
XI4P OS4B OS4 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI3N OS3B OS3 VSS VSS sg13_lv_nmos w=0.15u l=4u
XI3P OS3B OS3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI2N OS2B OS2 VSS VSS sg13_lv_nmos w=0.15u l=4u
XI2P OS2B OS2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI1N OS1B OS1 VSS VSS sg13_lv_nmos w=0.15u l=4u
XI1P OS1B OS1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI0N OS0B OS0 VSS VSS sg13_lv_nmos w=0.15u l=4u
XI0P OS0B OS0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
.ends lufsd_osdac
