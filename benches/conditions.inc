* lufsd test conditions (specification, section 3)

* bias: 1.00 uA into IBIAS from an ideal source, in parallel with 10 MOhm and 1 pF
IBIAS_SRC 0 IBIAS 1u
RIBIAS IBIAS 0 10Meg
CIBIAS IBIAS 0 1p

* enable: 0-to-VDD source, 1 ns edges, through 10 kOhm, 0.2 pF at the pin
VEN_SRC EN_SRC 0 PULSE(0 {vdd} {ten} 1n 1n 1 2)
REN EN_SRC EN 10k
CEN EN 0 0.2p

* input: VINP = vcm + vd/2, VINN = vcm - vd/2, each through 1 kOhm
BINP INP_SRC 0 V = {vcm} + v(VDN)/2
BINN INN_SRC 0 V = {vcm} - v(VDN)/2
RINP INP_SRC VINP 1k
RINN INN_SRC VINN 1k

* output load
COUT OUT 0 50f

* static codes: OS[5:0] and FT[3:0] at VSS or VDD
VOS5 OS5 0 {vdd * (floor(os/32) - 2*floor(os/64))}
VOS4 OS4 0 {vdd * (floor(os/16) - 2*floor(os/32))}
VOS3 OS3 0 {vdd * (floor(os/8) - 2*floor(os/16))}
VOS2 OS2 0 {vdd * (floor(os/4) - 2*floor(os/8))}
VOS1 OS1 0 {vdd * (floor(os/2) - 2*floor(os/4))}
VOS0 OS0 0 {vdd * (os - 2*floor(os/2))}
VFT3 FT3 0 {vdd * (floor(ft/8) - 2*floor(ft/16))}
VFT2 FT2 0 {vdd * (floor(ft/4) - 2*floor(ft/8))}
VFT1 FT1 0 {vdd * (floor(ft/2) - 2*floor(ft/4))}
VFT0 FT0 0 {vdd * (ft - 2*floor(ft/2))}
