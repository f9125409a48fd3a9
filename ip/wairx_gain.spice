.subckt wairx_gain VDD VSS INP INN OUTP OUTN VBN BIAS_OFF
+ wpair=60u ngpair=6 wtail=125u ngtail=25 lload=3.52u wcross=7.1u whead=780u nghead=78

* HEADER
* Scaled at 300 um a milliampere, about 15 mV of drop; the four headers leak
* about 1.8 uA together at ff_hot, inside the power-down budget.
XHEAD VDDL BIAS_OFF VDD VDD sg13_lv_pmos w={whead} l=0.26u ng={nghead} ; 0.5 nA/um off at ff_hot

* LOADS
XRLP VDDL OUTP VSS rppd w=6u l={lload} ; about 0.24 V of drop at tt; in gain4, +-0.5 V when switched
XRLN VDDL OUTN VSS rppd w=6u l={lload} ; matched to XRLP

* PAIR
* Fingers about 10 um wide, because narrow fingers raise the threshold by
* 30 to 40 mV at ss_cold and the tail below has no headroom to spare.
XINP OUTN INP TAIL VSS sg13_lv_nmos w={wpair} l=0.13u ng={ngpair} ; 25 to 30 uA/um at tt in gain2 to gain4, gm/ID near 8.5 when hot
XINN OUTP INN TAIL VSS sg13_lv_nmos w={wpair} l=0.13u ng={ngpair} ; matched to XINP

* CROSS-COUPLED CAPACITORS
* The in-phase output drives each input, which cancels the Miller capacitance and
* part of Cgs seen by the stage ahead. At 1.0 to 1.3 fF per um of pair the chain
* peaks by 1.6 dB at ss_cold, where the stage gain is highest; larger caps would
* buy bandwidth at the hot corners only with more peaking there.
XCCP OUTP INP cap_cmim w={wcross} l={wcross} mm_ok=1 ; 1.0 to 1.3 fF per um of pair, set in wairx_amp
XCCN OUTN INN cap_cmim w={wcross} l={wcross} mm_ok=1 ; matched to XCCP

* OUTPUT CLAMPS
* Pull both outputs low in power-down, so that the next stage and the buffer sit as off stacks.
XPDP OUTP BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the header leakage, 1 fF on the output
XPDN OUTN BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XPDP

* TAIL
XTAIL TAIL VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; 23 uA/um from VBN at tt, 5 um fingers as in the VBN line

.ends wairx_gain
