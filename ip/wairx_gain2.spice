.subckt wairx_gain2 VDD VSS INP INN OUTP OUTN VBN BIAS_OFF

* HEADER
XHEAD VDDL BIAS_OFF VDD VDD sg13_lv_pmos w=600u l=0.26u ng=20 ; 30 um fingers, few devices to simulate; about 20 mV of drop, 0.5 nA/um off at ff_hot

* LOADS
XRLP VDDL OUTP VSS rppd w=3u l=1.87u ; 0.19 kohm, 3 um wide for less capacitance on the output
XRLN VDDL OUTN VSS rppd w=3u l=1.87u ; matched to XRLP

* PAIR
* Fingers about 10 um wide, because narrow fingers raise the threshold by
* 30 to 40 mV at ss_cold and the tail below has no headroom to spare.
XINP OUTN INP TAIL VSS sg13_lv_nmos w=42u l=0.13u ng=4 ; gain3's width over 1.43
XINN OUTP INN TAIL VSS sg13_lv_nmos w=42u l=0.13u ng=4 ; matched to XINP

* CROSS-COUPLED CAPACITORS
* Sized with the drawn stages, for the bandwidth row at ss_hot and ff_hot;
* their negative input capacitance peaks the chain by about 2 dB at ss_cold.
XCCP OUTP INP cap_cmim w=5.791u l=5.791u mm_ok=1 ; about 1.2 fF per um of pair
XCCN OUTN INN cap_cmim w=5.791u l=5.791u mm_ok=1 ; matched to XCCP

* OUTPUT CLAMPS
XPDP OUTP BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the header leakage, 1 fF on the output
XPDN OUTN BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XPDP

* TAIL
XTAIL TAIL VBN VSS VSS sg13_lv_nmos w=110u l=0.26u ng=11 ; 10 um fingers, about 10% denser than the VBN line's 5 um ones

.ends wairx_gain2
