* lufsd_int: integrating pair, CM loop and start-up hold

.subckt lufsd_int VDD VSS INTP INTN IBIAS NBE PBE ENI ENIB HLD

* --- integrating capacitors: 40.8 x 40.8 um cap_cmim = 2.50 pF (1665 um2) each
XCP INTP VSS cap_cmim w=40.8u l=40.8u
XCN INTN VSS cap_cmim w=40.8u l=40.8u

* --- CM sense pair: sense half = MA (INTP) + MB (INTN), drains on a PMOS diode (DS ~0.7 V,
* --- nearer Z than VDD: less systematic CM offset from unequal drain voltages) and an ENIB
* --- switch; reference half = MR1 + MR2 (IBIAS), drains at Z. W/L = 1/16 (0.5/8 um): Vgs high
* --- enough (~0.3 V at 0.12 uA) that the tail node T sits ~0.3 V below V_CMI and the
* --- reference half keeps Vds > Vdsat to Z at every corner (with 4/4 um, Vgs 0.2 V, it fell
* --- into triode at ff_hot and V_CMI moved 30 mV); lower gm also keeps the loop's
* --- bandwidth where Z's pole leaves 78 deg. A mismatch here is common mode only.
XMA DS INTP T VSS sg13_lv_nmos w=0.5u l=8u
XMB DS INTN T VSS sg13_lv_nmos w=0.5u l=8u
XMR1 Z IBIAS T VSS sg13_lv_nmos w=0.5u l=8u
XMR2 Z IBIAS T VSS sg13_lv_nmos w=0.5u l=8u
XDSS DD ENIB VDD VDD sg13_lv_pmos w=1u l=0.5u
XDL1 DS DS DD VDD sg13_lv_pmos w=1u l=4u
XDL2 DS DS DD VDD sg13_lv_pmos w=1u l=4u

* --- tail: one NMOS unit on NBE (0.47 uA) through an ENI switch. Tail = I_P: when the CM is
* --- far below V(IBIAS), I_R takes all of I_P and the sinks turn off.
XTL T NBE TS VSS sg13_lv_nmos w=0.3u l=16u
XTS TS ENI VSS VSS sg13_lv_nmos w=1u l=0.5u

* --- I_P: one PBE unit (0.47 uA) into Z through an ENIB switch.
XPI ZP PBE VDD VDD sg13_lv_pmos w=1u l=4u
XPS Z ENIB ZP VDD sg13_lv_pmos w=1u l=0.5u

* --- NMOS diode and sinks: W/L 1/60 and 1/42 at L = 30 um (sinks 1.44 x the diode):
* --- strong inversion (Z ~0.5 V at tt, high enough for the reference half, and low gm/I for
* --- noise and matching); 15 and 22 um2, so Z (~0.4 pF) leaves the loop 78 deg of phase.
* --- The sinks' mismatch is differential: 2.4 mV of input offset sigma (30 samples; the
* --- previous 0.5/32 um sinks at 0.27 uA gave 2.2 mV).
XNZ Z Z VSS VSS sg13_lv_nmos w=0.5u l=30u
XSP INTP Z VSS VSS sg13_lv_nmos w=0.72u l=30u
XSN INTN Z VSS VSS sg13_lv_nmos w=0.72u l=30u
XZOFF Z ENIB VSS VSS sg13_lv_nmos w=1u l=0.5u

* --- EN low: INTP, INTN shorted and parked at IBIAS (long-channel switches: little leakage
* --- and charge when open).
XSW1 INTP ENIB INTN VSS sg13_lv_nmos w=1u l=1u
XSW2 INTP ENIB IBIAS VSS sg13_lv_nmos w=1u l=1u

* --- start-up hold: window timer. TM is held at VSS while EN is low (XTR) and charged after
* --- EN, once PBE is up, by four PBE units in series (~0.12 uA, about constant over the
* --- corners) on 0.3 pF of cap_cmim: it crosses the inverter's threshold (~VDD/2) about
* --- 1.7 us after EN at every corner. (A discharge through a long NMOS stack gated by ENI
* --- varied 1.7 times between tt and ss_hot.) cap_cmim, not a MOS gate: a thin-oxide gate
* --- with VDD across it while EN is low leaked 4 nA at tt.
XTR TM  ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XTF1 TF1 PBE VDD VDD sg13_lv_pmos w=1u l=4u
XTF2 TF2 PBE TF1 VDD sg13_lv_pmos w=1u l=4u
XTF3 TF3 PBE TF2 VDD sg13_lv_pmos w=1u l=4u
XTF4 TM  PBE TF3 VDD sg13_lv_pmos w=1u l=4u
XTC TM VSS cap_cmim w=14.5u l=14.5u
* A = NOT TM (l=1u: TM crosses slowly, this bounds the crowbar current), AB = NOT A
XI1N A  TM VSS VSS sg13_lv_nmos w=0.3u l=1u
XI1P A  TM VDD VDD sg13_lv_pmos w=0.6u l=1u
XI2N AB A  VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XI2P AB A  VDD VDD sg13_lv_pmos w=0.6u l=0.5u
* PRE = NOR(ENIB, AB): high from EN's edge until TM crosses; PREB = NOT PRE
XP1N PRE ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XP2N PRE AB   VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XP1P PX  ENIB VDD VDD sg13_lv_pmos w=1u l=0.5u
XP2P PRE AB   PX  VDD sg13_lv_pmos w=1u l=0.5u
XP3N PREB PRE VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XP3P PREB PRE VDD VDD sg13_lv_pmos w=1u l=0.5u
* HLD = ENIB OR PRE = NAND(ENI, AB): high with EN low and through the hold; it parks
* lufsd_cmp (OUT low) so that OUT's first edge is the loop's first decision (review F3)
XHD1 HLD ENI HDN VSS sg13_lv_nmos w=0.3u l=0.5u
XHD2 HDN AB  VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHD3 HLD ENI VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XHD4 HLD AB  VDD VDD sg13_lv_pmos w=0.3u l=0.5u

* --- hold amplifier: NMOS pair, the reference side on IBIAS (2/2 um), the sensing side split
* --- between INTP and INTN (1/2 um each), PMOS mirror output HK, which the transmission gates
* --- connect to both nodes while PRE is high. Tail: one long device whose gate is PRE
* --- (6 to 15 uA over the corners; NBE units as tail, switched, kicked the bias lines by 6 mV).
* --- The mirror's sources hang on a PREB switch: with PRE low the stage has no path from VDD.
* --- Small pair: its offset (a few mV) is what the nodes start from at the release.
XHS  HPS PREB  VDD VDD sg13_lv_pmos w=2u l=0.5u
XH1  HM  IBIAS HT  VSS sg13_lv_nmos w=2u l=2u
XH2A HK  INTP  HT  VSS sg13_lv_nmos w=1u l=2u
XH2B HK  INTN  HT  VSS sg13_lv_nmos w=1u l=2u
XHP1 HM  HM    HPS VDD sg13_lv_pmos w=2u l=2u
XHP2 HK  HM    HPS VDD sg13_lv_pmos w=2u l=2u
XHT  HT  PRE   VSS VSS sg13_lv_nmos w=1u l=8u
* --- hold switches: transmission gates (near 0.6 V at 1.08 V an NMOS alone is barely on);
* --- their charge mostly cancels at the release.
XSH1 INTP PRE  HK VSS sg13_lv_nmos w=2u l=0.5u
XSH2 INTN PRE  HK VSS sg13_lv_nmos w=2u l=0.5u
XSH3 INTP PREB HK VDD sg13_lv_pmos w=4u l=0.5u
XSH4 INTN PREB HK VDD sg13_lv_pmos w=4u l=0.5u

.ends lufsd_int
