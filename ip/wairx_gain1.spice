.subckt wairx_gain1 VDD VSS INP INN OUTP OUTN VBN BIAS_OFF

* HEADER
XHEAD VDDL BIAS_OFF VDD VDD sg13_lv_pmos w=390u l=0.26u ng=13 ; 30 um fingers, few devices to simulate; about 20 mV of drop, 0.5 nA/um off at ff_hot

* LOADS
XRLP VDDL OUTP VSS rppd w=3u l=4.267u ; 0.39 kohm at 3 um wide; the narrow load puts less of its own capacitance on the slowest node
XRLN VDDL OUTN VSS rppd w=3u l=4.267u ; matched to XRLP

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
XTAIL TAIL VBN VSS VSS sg13_lv_nmos w=60u l=0.26u ng=6 ; 10 um fingers, which run about 10% denser than the VBN line's 5 um ones

.ends wairx_gain1
