.subckt wairx_gain3 VDD VSS INP INN OUTP OUTN VBN BIAS_OFF

* HEADER
XHEAD VDDL BIAS_OFF VDD VDD sg13_lv_pmos w=780u l=0.26u ng=78 ; 300 um a milliampere, about 15 mV of drop, 0.5 nA/um off at ff_hot

* LOADS
XRLP VDDL OUTP VSS rppd w=6u l=3.52u ; about 0.25 V of drop at tt
XRLN VDDL OUTN VSS rppd w=6u l=3.52u ; matched to XRLP

* PAIR
XINP OUTN INP TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=6 ; about 40 uA/um at tt, 1.43 times gain2, 10 um fingers
XINN OUTP INN TAIL VSS sg13_lv_nmos w=60u l=0.13u ng=6 ; matched to XINP

* CROSS-COUPLED CAPACITORS
XCCP OUTP INP cap_cmim w=6.8u l=6.8u mm_ok=1 ; about 1.15 fF per um of pair, below the peaking limit at ss_cold
XCCN OUTN INN cap_cmim w=6.8u l=6.8u mm_ok=1 ; matched to XCCP

* OUTPUT CLAMPS
XPDP OUTP BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the header leakage, 1 fF on the output
XPDN OUTN BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XPDP

* TAIL
XTAIL TAIL VBN VSS VSS sg13_lv_nmos w=125u l=0.26u ng=25 ; 23 uA/um from VBN at tt, 5 um fingers as in the VBN line

.ends wairx_gain3
