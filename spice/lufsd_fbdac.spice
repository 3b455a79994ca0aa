* lufsd_fbdac: the feedback DAC. One I_fb sink (one NMOS unit on NBE, 0.5 uA; 0.47 uA with
* the bench source's 10 MOhm loss) steered by an NMOS pair: out of INTP while Q is high,
* out of INTN while QB is high. One source both ways, so the up and down currents match by
* construction. Ports: VDD VSS INTP INTN Q QB NBE. VDD is unused (no static current).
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
