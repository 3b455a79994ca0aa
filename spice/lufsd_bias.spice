* lufsd_bias: bias lines, enable and start-up one-shot

.subckt lufsd_bias VDD VSS IBIAS EN ENI ENIB NBE PBE

* master diode: two NMOS units as separate instances (each its own mismatch draw)
XMD1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.3u l=16u
XMD2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.3u l=16u

* enable buffer: two inverters; they drive the switches of every block, so W is a few
* times minimum; l=0.3u (not 0.13u) cuts their off leakage at ff_hot several times, and
* EN's own edge (10 kOhm, 0.2 pF) is slower than they are; static current is leakage only
XI1N ENIB EN   VSS VSS sg13_lv_nmos w=0.5u l=0.3u
XI1P ENIB EN   VDD VDD sg13_lv_pmos w=1u   l=0.3u
XI2N ENI  ENIB VSS VSS sg13_lv_nmos w=1u   l=0.3u
XI2P ENI  ENIB VDD VDD sg13_lv_pmos w=2u   l=0.3u

* --- one-shot timer: TB is held at VDD while EN is low (no current: its discharge stack is
* --- gated by ENI, off) and falls after EN at ~0.33 uA (two 0.3/40 um devices in series, gate
* --- ENI: 0.2 to 0.45 uA over the corners, the least at ss_hot where NBE comes up slowest)
* --- on 0.25 pF of cap_cmim: it crosses the inverter's threshold (~VDD/2) 0.3 to 0.7 us after
* --- EN. Not NBE units: as TB reached VSS they went into triode and drew ~20 fC from NBE and
* --- IBIAS, a 3 to 5 mV dip that lasted 1 us. cap_cmim, not a MOS gate: a thin-oxide gate
* --- held at VDD while EN is low leaked 10 nA at tt.
XBP TB  ENI VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XBU1 TB ENI BU  VSS sg13_lv_nmos w=0.3u l=40u
XBU2 BU ENI VSS VSS sg13_lv_nmos w=0.3u l=40u
XBC TB VSS cap_cmim w=13u l=13u
* TBB = NOT TB (l=1u: TB crosses slowly, this bounds the crowbar current), TBH = NOT TBB
XT1N TBB TB  VSS VSS sg13_lv_nmos w=0.3u l=1u
XT1P TBB TB  VDD VDD sg13_lv_pmos w=0.6u l=1u
XT2N TBH TBB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XT2P TBH TBB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
* BST = NOR(ENIB, TBB): high from EN's edge until TB falls
XB1N BST ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XB2N BST TBB  VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XB1P BX  ENIB VDD VDD sg13_lv_pmos w=1u l=0.5u
XB2P BST TBB  BX  VDD sg13_lv_pmos w=1u l=0.5u
* NSW = NOR(ENIB, TBH): high once TB has fallen. TBH falls one inverter after TBB rises, so
* BST ends before NSW starts (break before make), and at EN's edge NSW cannot pulse: TBH is
* high while ENIB falls
XS1N NSW ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XS2N NSW TBH  VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XS1P SX  ENIB VDD VDD sg13_lv_pmos w=1u l=0.5u
XS2P NSW TBH  SX  VDD sg13_lv_pmos w=1u l=0.5u
XS3N NSWB NSW VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XS3P NSWB NSW VDD VDD sg13_lv_pmos w=1u l=0.5u

* IBIAS -> NBE switch: transmission gate, NBE sits near 0.5 V where an NMOS switch alone
* has little overdrive at 1.08 V; no DC current flows, l=0.5u keeps the off leakage low
XSWN IBIAS NSW  NBE VSS sg13_lv_nmos w=1u l=0.5u
XSWP IBIAS NSWB NBE VDD sg13_lv_pmos w=1u l=0.5u
* NBE park: pulled to VSS with EN low; l=1u for low leakage out of NBE when running
XNPK NBE ENIB VSS VSS sg13_lv_nmos w=0.5u l=1u

* --- NBE pre-charge follower, on during BST only: a 5-transistor amplifier in unity gain
* --- (IBIAS in, NBE out and fed back). Its tail is one long device whose gate is BST itself
* --- (2 to 4 uA over the corners, not a unit: a tail on IBIAS, switched, kicked IBIAS by 4 to
* --- 16 mV at each edge of BST). 1/1 um pair: small channel charge to return to IBIAS and
* --- NBE when the tail turns off (a 2/2 um pair kicked them by 6 mV); its offset of a few mV
* --- is shared with IBIAS's 1.2 pF when the switch closes (< 1 mV). The PMOS mirror's sources
* --- hang on a switch (gate BSTB): with BST low the stage has no path from VDD at all (with a
* --- floating mirror it kept 3 uA flowing for 1 us after BST at ss_hot; with the mirror held
* --- off but its sources on VDD, the pair leaked 15 nA into NBE at ff_hot with EN low).
XBIN BSTB BST VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XBIP BSTB BST VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XAS  APS BSTB  VDD VDD sg13_lv_pmos w=1u l=0.5u
XA1  AM  IBIAS AT  VSS sg13_lv_nmos w=1u l=1u
XA2  NBE NBE   AT  VSS sg13_lv_nmos w=1u l=1u
XAP1 AM  AM    APS VDD sg13_lv_pmos w=1u l=1u
XAP2 NBE AM    APS VDD sg13_lv_pmos w=1u l=1u
XAT  AT  BST   VSS VSS sg13_lv_nmos w=0.3u l=8u

* PBE branch: two NMOS units on NBE feed a diode of two PMOS units (1 uA, 0.5 uA a unit)
XNF1 PBE NBE VSS VSS sg13_lv_nmos w=0.3u l=16u
XNF2 PBE NBE VSS VSS sg13_lv_nmos w=0.3u l=16u
XPD1 PBE PBE VDD VDD sg13_lv_pmos w=1u l=4u
XPD2 PBE PBE VDD VDD sg13_lv_pmos w=1u l=4u
* PBE park: pulled to VDD with EN low; l=1u for low leakage into PBE when running
XPPK PBE ENI VDD VDD sg13_lv_pmos w=1u l=1u
.ends lufsd_bias
