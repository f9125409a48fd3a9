.subckt wairx_gain2 VDD VSS INP INN OUTP OUTN VBN BIAS_OFF

* HEADER
XHEAD VDDL BIAS_OFF VDD VDD sg13_lv_pmos w=600u l=0.26u ng=60 ; 300 um a milliampere, about 15 mV of drop, 0.5 nA/um off at ff_hot

* LOADS
XRLP VDDL OUTP VSS rppd w=6u l=4.76u ; about 0.25 V of drop at tt
XRLN VDDL OUTN VSS rppd w=6u l=4.76u ; matched to XRLP

* PAIR
* Fingers about 10 um wide, because narrow fingers raise the threshold by
* 30 to 40 mV at ss_cold and the tail below has no headroom to spare.
XINP OUTN INP TAIL VSS sg13_lv_nmos w=42u l=0.13u ng=4 ; about 40 uA/um at tt, gain3's width over 1.43
XINN OUTP INN TAIL VSS sg13_lv_nmos w=42u l=0.13u ng=4 ; matched to XINP

* CROSS-COUPLED CAPACITORS
* With wcs caps at ss_cold their negative input capacitance peaks gain1's
* output by more than 1.5 dB above about 1.25 fF per um of pair.
XCCP OUTP INP cap_cmim w=5.4u l=5.4u mm_ok=1 ; about 1.0 fF per um of pair
XCCN OUTN INN cap_cmim w=5.4u l=5.4u mm_ok=1 ; matched to XCCP

* OUTPUT CLAMPS
XPDP OUTP BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the header leakage, 1 fF on the output
XPDN OUTN BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XPDP

* TAIL
XTAIL TAIL VBN VSS VSS sg13_lv_nmos w=95u l=0.26u ng=19 ; 23 uA/um from VBN at tt, 5 um fingers as in the VBN line

.ends wairx_gain2
