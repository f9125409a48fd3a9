.subckt wairx_gain VDD VSS INP INN OUTP OUTN VBN BIAS_OFF
+ wpair=37.5u ngpair=10 wtail=130u ngtail=26 lload=3.47u wcross=5.5u

* HEADER
* Sized by the 0.3 uA leakage budget rather than by drop, because sg13_lv_pmos needs about 5 kohm um here.
XHEAD VDDL BIAS_OFF VDD VDD sg13_lv_pmos w=480u l=0.26u ng=48 ; 0.28 uA off at ff_hot, 34 mV at 3 mA at ss_hot

* LOADS
XRLP VDDL OUTP VSS rppd w=6u l={lload} ; 167 ohm, 0.25 V at 1.5 mA a side
XRLN VDDL OUTN VSS rppd w=6u l={lload} ; matched to XRLP

* PAIR
* At 40 uA/um the lower gm/ID is made up by the larger drop, and the halved
* input capacitance raises the gain-bandwidth by about 40% over 20 uA/um.
XINP OUTN INP TAIL VSS sg13_lv_nmos w={wpair} l=0.13u ng={ngpair} ; 40 uA/um at the balanced side current
XINN OUTP INN TAIL VSS sg13_lv_nmos w={wpair} l=0.13u ng={ngpair} ; matched to XINP

* CROSS-COUPLED CAPACITORS
* About three times Cgd. A lone stage loses bandwidth with caps this large, but in
* the chain each stage's caps unload the stage ahead, and the four stages gain
* 0.6 GHz overall with no peaking.
XCCP OUTP INP cap_cmim w={wcross} l={wcross} ; 45 fF
XCCN OUTN INN cap_cmim w={wcross} l={wcross} ; matched to XCCP

* OUTPUT CLAMPS
* Pull both outputs low in power-down, so that the next stage and the buffer sit as off stacks.
XPDP OUTP BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the header leakage, 1 fF on the output
XPDN OUTN BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XPDP

* TAIL
XTAIL TAIL VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; 3 mA from VBN at a 0.4 V drain

.ends wairx_gain
