* lufsd_cmp: hysteretic comparator

.subckt lufsd_cmp VDD VSS INP INN IH Q QB OUT NBE HLD

* --- tail: two NMOS units on NBE (0.94 uA), separate instances. I_T must exceed I_H at
* --- code 0 (0.32 uA) with room: at the threshold each side carries (I_T - I_H)/2.
XT1 T NBE VSS VSS sg13_lv_nmos w=0.3u l=16u
XT2 T NBE VSS VSS sg13_lv_nmos w=0.3u l=16u
* --- input pair: wide, l=1u: weak inversion, low Vgs (headroom for the tail at
* --- V_CMI = 0.515 V, ff_cold) and 1/gm (~100 kOhm) small beside R
XM1 A INP S1 VSS sg13_lv_nmos w=2u l=1u
XM2 B INN S2 VSS sg13_lv_nmos w=2u l=1u
* --- degeneration R: rppd 0.5 x 333 um, about 171 kOhm each: eps = n * I_H * R = 40 mV at
* --- I_H = 0.21 uA (FT = 8), n about 1.14 (the pair's body effect). Two instances, one each
* --- side, drawn as 9 segments each, common-centroid with a dummy segment at each end
XR1 S1 T VSS rppd w=0.5u l=333u
XR2 S2 T VSS rppd w=0.5u l=333u
* --- I_H steering: Q low -> into S1 (threshold +eps), QB low -> into S2 (threshold -eps).
* --- Minimum size: the channel and overlap charge each switch dumps into S1/S2 as it turns
* --- off opposes the decision just made (Q rising lifts S1); at 0.5/0.5 um it was ~1 fC,
* --- tens of mV on S1, and OUT chattered at the loop's slowest slope (-200 mV, 4e4 V/s)
XS1 S1 Q  IH VDD sg13_lv_pmos w=0.15u l=0.13u
XS2 S2 QB IH VDD sg13_lv_pmos w=0.15u l=0.13u
* --- loads: diode 0.5/0.5 um, cross-coupled 0.35/0.5 um (ratio 0.7: gain about x3, stays
* --- below 1 with mismatch and corners)
XD1 A A VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XD2 B B VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XX1 A B VDD VDD sg13_lv_pmos w=0.35u l=0.5u
XX2 B A VDD VDD sg13_lv_pmos w=0.35u l=0.5u
* --- dummies of the cross pair, one at each end of its diffusion (layout), gate and source
* --- on VDD: off, each adds the same junction and leakage to A and to B
XDM1 A VDD VDD VDD sg13_lv_pmos w=0.35u l=0.5u
XDM2 B VDD VDD VDD sg13_lv_pmos w=0.35u l=0.5u

* --- stage 2: replicas of the diodes (same W/L: same current as each diode, ~0.21 uA);
* --- NMOS mirror 0.5/1 um. X high when I(M6) > I(M9), i.e. I(M1) > I(M2)
XM6 X A VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XM7 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XM8 Y Y VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XM9 X Y VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* --- park: HLD high holds X low (Q, OUT low, QB high); l=0.5u: little leakage out of X
XMH X HLD VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* --- inverter chain; the first one small (0.15/0.3 um: little load on X, the delay-critical
* --- node) and longer than minimum to bound the crowbar current while X crosses
XI1N N1 X VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XI1P N1 X VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XI2N N2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u
XI2P N2 N1 VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XI3N N N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI3P N N2 VDD VDD sg13_lv_pmos w=1u l=0.13u
* --- split at N: inverter to NB, always-on transmission gate to ND (same delay)
XSN NB N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSP NB N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XTN N VDD ND VSS sg13_lv_nmos w=0.3u l=0.13u
XTP N VSS ND VDD sg13_lv_pmos w=0.6u l=0.13u
* --- final drivers: Q and QB for the fbdac and the I_H steering, OUT sized for 50 fF
XQN Q ND VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQP Q ND VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XQBN QB NB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQBP QB NB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XON OUT ND VSS VSS sg13_lv_nmos w=1u l=0.13u
XOP OUT ND VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends lufsd_cmp
