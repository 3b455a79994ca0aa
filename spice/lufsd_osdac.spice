* lufsd_osdac: 6-bit offset DAC. I(into INTP) - I(into INTN) = (code - 32) x 1 nA,
* code = OS[5:0] (design review R1): 64 units of 0.5 nA sunk from the two nodes, split
* k : 64 - k (k units from INTN, 64 - k from INTP), from an NMOS M-2M current divider.
* Ports: VDD VSS OS5 OS4 OS3 OS2 OS1 OS0 INTP INTN NBE PBE (NBE unused).
*
* Feed: two PMOS units in series on PBE source about 0.25 uA into node XG. XG is the gate of
* every ladder device and the drain of the dump leg (8 units in parallel from VSS), so
* the dump leg is diode-connected and takes the whole feed; the ladder beside it, whose
* input is VSS, carries feed/8 (about 31 nA). All ladder outputs (XG and the two
* integrator nodes, near 0.5-0.6 V) lie well above the pinch-off voltage of the ladder
* devices (about 0.1 V). Each leg ends in a cascode (gate XG, W/L 4x the unit's, binary-scaled
* so that every leg's cascode runs at the same current density): every leg top then sits at
* the same voltage, just below pinch-off, so the ladder is an exact M-2M network (MOS ladder
* divider) whatever the inversion level, and the saturated cascodes take the drain voltage:
* without them the legs' top units, saturated at 0.6 V, carry 14 % more than a pinched-off
* unit (channel-length modulation at 16 nA) and bit 5 came out 4.6 % heavy (DNL 1.35 LSB).
* Currents: about 0.25 uA from VDD plus 32 nA from INTP and INTN (16 nA common mode each).
.subckt lufsd_osdac VDD VSS OS5 OS4 OS3 OS2 OS1 OS0 INTP INTN NBE PBE

* feed: two PMOS units in series on PBE (half a unit current, >= 0.25 uA branch of R1)
XPF1 PF  PBE VDD VDD sg13_lv_pmos w=1u l=4u
XPF2 XG  PBE PF  VDD sg13_lv_pmos w=1u l=4u

* dump leg: 8 NMOS units in parallel, diode-connected (gate and drain XG). Against the
* ladder's input conductance of one unit it takes 8/9 of the VSS terminal current, so the
* ladder carries feed/8 = 31 nA: LSB 0.98 nA
XD1 XG XG VSS VSS sg13_lv_nmos w=0.3u l=8u
XD2 XG XG VSS VSS sg13_lv_nmos w=0.3u l=8u
XD3 XG XG VSS VSS sg13_lv_nmos w=0.3u l=8u
XD4 XG XG VSS VSS sg13_lv_nmos w=0.3u l=8u
XD5 XG XG VSS VSS sg13_lv_nmos w=0.3u l=8u
XD6 XG XG VSS VSS sg13_lv_nmos w=0.3u l=8u
XD7 XG XG VSS VSS sg13_lv_nmos w=0.3u l=8u
XD8 XG XG VSS VSS sg13_lv_nmos w=0.3u l=8u

* M-2M ladder, every device one ladder unit (w=0.3u l=8u; XG is the ladder's own diode, so
* this unit need not equal the NBE line's; the ladder's devices match among themselves),
* gates at XG. Series element M between nodes, each leg 2M (two units in series) from its
* node to its bit's steering pair, termination 2M to INTP. Input node N5 = VSS.
* bit 5 (16 nA)
XL5A T5 XG L5 VSS sg13_lv_nmos w=0.3u l=8u
XL5B L5 XG VSS VSS sg13_lv_nmos w=0.3u l=8u
XM5  N4 XG VSS VSS sg13_lv_nmos w=0.3u l=8u
* bit 4 (8 nA)
XL4A T4 XG L4 VSS sg13_lv_nmos w=0.3u l=8u
XL4B L4 XG N4 VSS sg13_lv_nmos w=0.3u l=8u
XM4  N3 XG N4 VSS sg13_lv_nmos w=0.3u l=8u
* bit 3 (4 nA)
XL3A T3 XG L3 VSS sg13_lv_nmos w=0.3u l=8u
XL3B L3 XG N3 VSS sg13_lv_nmos w=0.3u l=8u
XM3  N2 XG N3 VSS sg13_lv_nmos w=0.3u l=8u
* bit 2 (2 nA)
XL2A T2 XG L2 VSS sg13_lv_nmos w=0.3u l=8u
XL2B L2 XG N2 VSS sg13_lv_nmos w=0.3u l=8u
XM2  N1 XG N2 VSS sg13_lv_nmos w=0.3u l=8u
* bit 1 (1 nA)
XL1A T1 XG L1 VSS sg13_lv_nmos w=0.3u l=8u
XL1B L1 XG N1 VSS sg13_lv_nmos w=0.3u l=8u
XM1  N0 XG N1 VSS sg13_lv_nmos w=0.3u l=8u
* bit 0 (0.5 nA)
XL0A T0 XG L0 VSS sg13_lv_nmos w=0.3u l=8u
XL0B L0 XG N0 VSS sg13_lv_nmos w=0.3u l=8u
* termination 2M (0.5 nA), always from INTP
XLTA TT   XG LT VSS sg13_lv_nmos w=0.3u l=8u
XLTB LT   XG N0 VSS sg13_lv_nmos w=0.3u l=8u


* leg cascodes: w=0.3u l=2u (the ladder unit's width, so the same narrow-width threshold,
* and a quarter of its length: W/L four times the unit's, so its source sits close to the
* ladder's pinch-off; w=1u l=2u, w=1u l=4u, w=0.3u l=1u and l=4u were tried: this one gave
* the lowest DNL at tt and ff_hot); 2^b for bit b, one for the termination: equal current
* density, equal leg-top voltage. Separate instances (each its own mismatch draw).
XC5_0 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_1 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_2 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_3 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_4 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_5 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_6 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_7 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_8 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_9 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_10 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_11 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_12 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_13 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_14 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_15 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_16 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_17 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_18 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_19 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_20 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_21 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_22 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_23 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_24 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_25 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_26 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_27 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_28 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_29 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_30 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC5_31 S5 XG T5 VSS sg13_lv_nmos w=0.3u l=2u
XC4_0 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_1 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_2 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_3 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_4 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_5 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_6 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_7 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_8 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_9 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_10 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_11 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_12 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_13 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_14 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC4_15 S4 XG T4 VSS sg13_lv_nmos w=0.3u l=2u
XC3_0 S3 XG T3 VSS sg13_lv_nmos w=0.3u l=2u
XC3_1 S3 XG T3 VSS sg13_lv_nmos w=0.3u l=2u
XC3_2 S3 XG T3 VSS sg13_lv_nmos w=0.3u l=2u
XC3_3 S3 XG T3 VSS sg13_lv_nmos w=0.3u l=2u
XC3_4 S3 XG T3 VSS sg13_lv_nmos w=0.3u l=2u
XC3_5 S3 XG T3 VSS sg13_lv_nmos w=0.3u l=2u
XC3_6 S3 XG T3 VSS sg13_lv_nmos w=0.3u l=2u
XC3_7 S3 XG T3 VSS sg13_lv_nmos w=0.3u l=2u
XC2_0 S2 XG T2 VSS sg13_lv_nmos w=0.3u l=2u
XC2_1 S2 XG T2 VSS sg13_lv_nmos w=0.3u l=2u
XC2_2 S2 XG T2 VSS sg13_lv_nmos w=0.3u l=2u
XC2_3 S2 XG T2 VSS sg13_lv_nmos w=0.3u l=2u
XC1_0 S1 XG T1 VSS sg13_lv_nmos w=0.3u l=2u
XC1_1 S1 XG T1 VSS sg13_lv_nmos w=0.3u l=2u
XC0_0 S0 XG T0 VSS sg13_lv_nmos w=0.3u l=2u
XCT_0 INTP XG TT VSS sg13_lv_nmos w=0.3u l=2u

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

* code inverters (static pins): l=0.5u for low leakage, no static current
XI5N OS5B OS5 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XI5P OS5B OS5 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI4N OS4B OS4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XI4P OS4B OS4 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI3N OS3B OS3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XI3P OS3B OS3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI2N OS2B OS2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XI2P OS2B OS2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI1N OS1B OS1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XI1P OS1B OS1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XI0N OS0B OS0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XI0P OS0B OS0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
.ends lufsd_osdac
