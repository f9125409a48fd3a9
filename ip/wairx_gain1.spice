.subckt wairx_gain1 VDD VSS INP INN OUTP OUTN VBN BIAS_OFF

* HEADER
XHEAD VDDL BIAS_OFF VDD VDD sg13_lv_pmos w=380u l=0.26u ng=38 ; 300 um a milliampere, about 15 mV of drop, 0.5 nA/um off at ff_hot

* LOADS
XRLP VDDL OUTP VSS rppd w=6u l=10.4u ; 0.45 kohm, the slowest node of the chain, and the loop's feedback gain
XRLN VDDL OUTN VSS rppd w=6u l=10.4u ; matched to XRLP

* PAIR
* gain1 is the detector's load, so its pair is small and runs at 52 uA/um.
XINP OUTN INP TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=4 ; 19 fF from DOUT
XINN OUTP INN TAIL VSS sg13_lv_nmos w=12u l=0.13u ng=4 ; matched to XINP

* CROSS-COUPLED CAPACITORS
XCCP OUTP INP cap_cmim w=1.55u l=1.55u mm_ok=1 ; about 0.3 fF per um of pair, light on DOUT
XCCN OUTN INN cap_cmim w=1.55u l=1.55u mm_ok=1 ; matched to XCCP

* OUTPUT CLAMPS
* Pull both outputs low in power-down, so that the next stage sits as an off stack.
XPDP OUTP BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the header leakage, 1 fF on the output
XPDN OUTN BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XPDP

* TAIL
XTAIL TAIL VBN VSS VSS sg13_lv_nmos w=50u l=0.26u ng=10 ; 5 um fingers as in the VBN line

.ends wairx_gain1
