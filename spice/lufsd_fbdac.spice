* lufsd_fbdac: feedback DAC

.subckt lufsd_fbdac VDD VSS INTP INTN Q QB NBE

* I_fb sink: one NMOS unit (w=0.3u l=16u, strong inversion, low gm/I_D: low noise; high rout,
* and its drain swings alike in both states, so up and down still match)
XSNK TAIL NBE VSS VSS sg13_lv_nmos w=0.3u l=16u

* steering pair: Q high -> from INTP, QB high -> from INTN. w=0.3u l=0.3u: small gate and
* overlap charge (glitch), l above minimum for off leakage at ff_hot; at ss_cold the on
* device may run saturated (its source at Q - Vgs), which only cascodes the sink
XSWP INTP Q  TAIL VSS sg13_lv_nmos w=0.3u l=0.3u
XSWN INTN QB TAIL VSS sg13_lv_nmos w=0.3u l=0.3u
.ends lufsd_fbdac
