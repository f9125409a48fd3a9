.subckt wairx_gain4 VDD VSS INP INN OUTP OUTN VBN BIAS_OFF

* HEADER
XHEAD VDDL BIAS_OFF VDD VDD sg13_lv_pmos w=1890u l=0.26u ng=63 ; 30 um fingers, few devices to simulate; about 20 mV of drop, 0.5 nA/um off at ff_hot

* LOADS
XRLP VDDL OUTP VSS rppd w=4u l=0.734u ; 65 ohm, limits at about 0.6 V differential when switched; 4 um wide, the narrowest at the length rule
XRLN VDDL OUTN VSS rppd w=4u l=0.734u ; matched to XRLP

* PAIR
* gain4 is the fastest stage, so its pair runs at a lower density than gain3's
* for the extra gain, which costs least here.
XINP OUTN INP TAIL VSS sg13_lv_nmos w=140u l=0.13u ng=14 ; 10 um fingers
XINN OUTP INN TAIL VSS sg13_lv_nmos w=140u l=0.13u ng=14 ; matched to XINP

* CROSS-COUPLED CAPACITORS
XCCP OUTP INP cap_cmim w=11.689u l=11.689u mm_ok=1 ; about 1.5 fF per um of pair
XCCN OUTN INN cap_cmim w=11.689u l=11.689u mm_ok=1 ; matched to XCCP

* OUTPUT CLAMPS
* Pull both outputs low in power-down, so that the buffer sits as an off stack.
XPDP OUTP BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the header leakage, 1 fF on the output
XPDN OUTN BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XPDP

* TAIL
XTAIL TAIL VBN VSS VSS sg13_lv_nmos w=350u l=0.26u ng=35 ; 2.3 times gain3's tail, for the buffer's 172 fF input; 10 um fingers

.ends wairx_gain4
