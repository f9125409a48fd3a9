.subckt wairx_dcoc VDD VSS SENP SENN INJP INJN FAST VBN VBP BIAS_ON BIAS_OFF

* SENSE ISOLATION
XRISP SENP SGP VSS rppd w=0.5u l=5u ; 2.7 kohm keeps the sense gates off gain4's 7 GHz node
XRISN SENN SGN VSS rppd w=0.5u l=5u ; matched to XRISP

* SENSE STAGE
* PMOS sources from VBP carry most of each side's 50 uA, so the resistors that
* set the output common mode can be 30 kohm and the stage gain about 9.
XSHEAD SVDD BIAS_OFF VDD VDD sg13_lv_pmos w=4u l=0.26u ; 0.2 nA off, 5 mV drop at 40 uA
XRSP SVDD SOP VSS rppd w=0.5u l=57u ; 30 kohm, 0.35 V drop at 12 uA
XRSN SVDD SON VSS rppd w=0.5u l=57u ; matched to XRSP
XSLP SOP VBP VDD VDD sg13_lv_pmos w=11u l=0.5u ng=2 ; about 38 uA from VBP, long for output resistance
XSLN SON VBP VDD VDD sg13_lv_pmos w=11u l=0.5u ng=2 ; matched to XSLP
XRDP SSP STAIL VSS rppd w=0.5u l=1.9u ; 1 kohm
XRDN SSN STAIL VSS rppd w=0.5u l=1.9u ; 1 kohm
XSENP SON SGP SSP VSS sg13_lv_nmos w=16u l=0.6u ng=4 ; weak inversion, area for 1.4 mV offset sigma, 250 fF with the 2.7 kohm gives 240 MHz
XSENN SOP SGN SSN VSS sg13_lv_nmos w=16u l=0.6u ng=4 ; matched to XSENP
XSTAIL STAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.26u ; 100 uA from VBN

* FILTER
* The sense stage's output resistance is part of the pole's resistance, so FAST
* shorts the whole series resistor and the fast pole is set by that stage alone.
XRFP SOP FP VSS rppd w=0.5u l=343u ; 210 kohm, 14 times the fast-mode resistance
XRFN SON FN VSS rppd w=0.5u l=343u ; matched to XRFP
XCF FP FN cap_cmim w=58u l=58u ; 5 pF differential, 84 kHz slow pole at tt
XFSWNP SOP FAST FP VSS sg13_lv_nmos w=4u l=0.13u ; transmission gate across XRFP
XFSWPP SOP FASTB FP VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; carries the switch at ss_cold
XFSWNN SON FAST FN VSS sg13_lv_nmos w=4u l=0.13u ; matched to XFSWNP
XFSWPN SON FASTB FN VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; matched to XFSWPP
XFINVP FASTB FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ; small inverter
XFINVN FASTB FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; small inverter

* FEEDBACK PAIR
* Small PMOS sources carry 60% of the pair's standing current, because through
* gain1's loads all of it would take 65 mV of gain2's headroom. Larger sources
* would pass the 15 fF allowed on each of gain1's outputs.
XFBP INJP FP FTAIL VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; one strip, small drain on gain1's output
XFBN INJN FN FTAIL VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; matched to XFBP
XFTAIL FTAIL VBN VSS VSS sg13_lv_nmos w=10u l=0.26u ng=2 ; 0.25 mA from VBN, at least +-58 mV at gain1's input
XFSRCP INJP VBP VDD VDD sg13_lv_pmos w=12u l=0.26u ng=2 ; 75 uA from VBP, 8 fF on gain1's output
XFSRCN INJN VBP VDD VDD sg13_lv_pmos w=12u l=0.26u ng=2 ; matched to XFSRCP

.ends wairx_dcoc
