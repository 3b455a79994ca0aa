* lufsd_cmp: hysteretic comparator. NMOS pair with diode + cross-coupled PMOS load;
* the cross-coupled pair's common source is fed by the hysteresis current I_H at IH
* (from lufsd_ftdac), so the pair must steer more than I_H before the latch flips:
* thresholds at +-epsilon, epsilon set by I_H (40 mV at about 0.36 uA, FT = 8).
* Second stage compares the two diode currents; X -> three inverters -> node N, which
* drives Q, QB and OUT at equal depth (two stages each) so the DAC-to-OUT skew is small.
* EN low: tail and I_H are off with the bias lines, X is pulled low: Q, OUT low, QB high.
.subckt lufsd_cmp VDD VSS INP INN IH Q QB OUT NBE PBE ENI ENIB
* tail: one NMOS unit on NBE, 0.5 uA; needs Vds >= 0.22 V, the pair leaves ~0.27 V
XMT t NBE VSS VSS sg13_lv_nmos w=0.3u l=16u
* input pair: short-ish, low Vgs (~0.33 V at 0.25 uA) for headroom at V_CMI
XM1 A INP s1 VSS sg13_lv_nmos w=0.3u l=1u
XM2 B INN s2 VSS sg13_lv_nmos w=0.3u l=1u
* source degeneration, 100 kOhm each: widens the pair's linear range so epsilon keeps
* growing with I_H up to ~68 mV (code 0); without it the fed node rises to VDD and
* epsilon saturates near 40 mV
XRS1 s1 t VSS rppd w=0.5u l=190u
XRS2 s2 t VSS rppd w=0.5u l=190u
* diode loads: small (low node capacitance, keeps t_d < 50 ns), strong inversion
XD1 A A VDD VDD sg13_lv_pmos w=0.15u l=0.75u
XD2 B B VDD VDD sg13_lv_pmos w=0.15u l=0.75u
* cross-coupled pair fed by I_H: wide enough to steer I_H fully, small for speed
XX1 A B IH VDD sg13_lv_pmos w=0.5u l=0.25u
XX2 B A IH VDD sg13_lv_pmos w=0.5u l=0.25u
* second stage: replicas of the diodes; X high when I(D1) > I(D2), i.e. latched high
XM6 X A VDD VDD sg13_lv_pmos w=0.15u l=0.75u
XM7 Y B VDD VDD sg13_lv_pmos w=0.15u l=0.75u
XM8 Y Y VSS VSS sg13_lv_nmos w=0.3u l=1u
XM9 X Y VSS VSS sg13_lv_nmos w=0.3u l=1u
* EN low: park X low
XMR X ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* inverter chain; first one long to bound crowbar current while X crosses mid-rail
XI1N N1 X VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XI1P N1 X VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XI2N N2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XI2P N2 N1 VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XI3N N N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI3P N N2 VDD VDD sg13_lv_pmos w=1u l=0.13u
* split at N: inverter to NB, always-on transmission gate to ND (same delay)
XSN NB N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSP NB N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XTN N VDD ND VSS sg13_lv_nmos w=0.3u l=0.13u
XTP N VSS ND VDD sg13_lv_pmos w=0.6u l=0.13u
* final drivers: Q and QB for the fbdac steering gates, OUT sized for 50 fF
XQN Q ND VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQP Q ND VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XQBN QB NB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQBP QB NB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XON OUT ND VSS VSS sg13_lv_nmos w=1u l=0.13u
XOP OUT ND VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends lufsd_cmp
