.subckt wairx_gain3 VDD VSS INP INN OUTP OUTN VBN BIAS_OFF

* HEADER
XHEAD VDDL BIAS_OFF VDD VDD sg13_lv_pmos w=780u l=0.26u ng=26 ; 30 um fingers, few devices to simulate; about 20 mV of drop, 0.5 nA/um off at ff_hot

* LOADS
XRLP VDDL OUTP VSS rppd w=3u l=1.343u ; 0.14 kohm, 3 um wide for less capacitance on the output
XRLN VDDL OUTN VSS rppd w=3u l=1.343u ; matched to XRLP

* PAIR
XINP OUTN INP TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=6 ; 1.43 times gain2, 10 um fingers
XINN OUTP INN TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=6 ; matched to XINP

* CROSS-COUPLED CAPACITORS
XCCP OUTP INP cap_cmim w=7.292u l=7.292u mm_ok=1 ; about 1.3 fF per um of pair
XCCN OUTN INN cap_cmim w=7.292u l=7.292u mm_ok=1 ; matched to XCCP

* OUTPUT CLAMPS
XPDP OUTP BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the header leakage, 1 fF on the output
XPDN OUTN BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XPDP

* TAIL
XTAIL TAIL VBN VSS VSS sg13_lv_nmos w=150u l=0.26u ng=15 ; 10 um fingers, about 10% denser than the VBN line's 5 um ones

.ends wairx_gain3
