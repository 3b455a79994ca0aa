* lufsd: top of the converter macro

.subckt lufsd_core VDD_BIAS VDD_VI VDD_INT VDD_CMP VDD_FT VDD_FB VDD_OS VSS
+ VINP VINN IBIAS EN OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT
* bias: IBIAS -> NBE, PBE unit lines; EN -> ENI, ENIB; EN low parks every block
Xbias VDD_BIAS VSS IBIAS EN ENI ENIB NBE PBE lufsd_bias
* V-I: current G (VINP - VINN) into INTP against INTN
Xvi VDD_VI VSS VINP VINN INTP INTN NBE PBE lufsd_vi
* integrator: 2 x 2.5 pF, common mode held at V(IBIAS); parked at it with EN low;
* HLD (EN low or start-up hold) parks the comparator
Xint VDD_INT VSS INTP INTN IBIAS NBE PBE ENI ENIB HLD lufsd_int
* comparator: +-epsilon = I_H * R; Q, QB to the fbdac and OUT from one node; OUT low while HLD
Xcmp VDD_CMP VSS INTP INTN IH Q QB OUT NBE HLD lufsd_cmp
* ftdac: I_H from FT[3:0]
Xft VDD_FT VSS FT3 FT2 FT1 FT0 IH PBE lufsd_ftdac
* fbdac: I_fb out of INTP while Q is high, out of INTN while QB is high
Xfb VDD_FB VSS INTP INTN Q QB NBE lufsd_fbdac
* osdac: (code - 32) x 1 nA into INTP against INTN
Xos VDD_OS VSS OS5 OS4 OS3 OS2 OS1 OS0 INTP INTN NBE PBE lufsd_osdac
.ends lufsd_core

.subckt lufsd VDD VSS VINP VINN IBIAS EN OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT
Xcore VDD VDD VDD VDD VDD VDD VDD VSS VINP VINN IBIAS EN
+ OS5 OS4 OS3 OS2 OS1 OS0 FT3 FT2 FT1 FT0 OUT lufsd_core
.ends lufsd
