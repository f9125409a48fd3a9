.subckt wairx_dcoc VDD VSS SENP SENN INJP INJN FAST VBN VBP BIAS_ON BIAS_OFF

* SENSE ISOLATION
XRISP SENP SGP VSS rppd w=0.5u l=5u ; 2.7 kohm keeps the sense gates off gain4's 7 GHz node
XRISN SENN SGN VSS rppd w=0.5u l=5u ; matched to XRISP

* SENSE STAGE
* The PMOS sources run close to triode, so their output resistance, and with it
* the stage gain, rises with temperature. That offsets part of the stages' gain
* loss when hot.
XSHEAD SVDD BIAS_OFF VDD VDD sg13_lv_pmos w=12u l=0.26u ng=2 ; 6 nA off, about 25 mV at both stages' 65 uA
XRSP SVDD SOP VSS rppd w=0.5u l=96u ; 50 kohm, sets the output common mode
XRSN SVDD SON VSS rppd w=0.5u l=96u ; matched to XRSP
XSLP SOP VBP VDD VDD sg13_lv_pmos w=22u l=1u ng=4 ; about 44 uA from VBP
XSLN SON VBP VDD VDD sg13_lv_pmos w=22u l=1u ng=4 ; matched to XSLP
XSENP SON SGP SSP VSS sg13_lv_nmos w=32u l=1.2u ng=8 ; weak inversion, area for offset; 300 fF with the 2.7 kohm puts its pole near 200 MHz
XSENN SOP SGN SSN VSS sg13_lv_nmos w=32u l=1.2u ng=8 ; matched to XSENP
XRDP SSP STAIL VSS rppd w=0.5u l=0.48u ; 0.25 kohm of degeneration, flattens the gain over temperature
XRDN SSN STAIL VSS rppd w=0.5u l=0.48u ; matched to XRDP
XSTAIL STAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.26u ; 100 uA from VBN

* SECOND STAGE
* It raises the loop gain, and with it the suppression of every offset ahead of gain1, while
* the filter resistors are scaled up by the same factor, so both crossovers stay in place.
XRGP SVDD GOP VSS rppd w=0.5u l=19.2u ; 10 kohm, 0.25 V drop
XRGN SVDD GON VSS rppd w=0.5u l=19.2u ; matched to XRGP
XGAP GON SOP GTAIL VSS sg13_lv_nmos w=4u l=0.26u ng=1 ; small gates keep the first stage's output pole near 600 MHz
XGAN GOP SON GTAIL VSS sg13_lv_nmos w=4u l=0.26u ng=1 ; matched to XGAP
XGTAIL GTAIL VBN VSS VSS sg13_lv_nmos w=2u l=0.26u ; 50 uA from VBN

* FILTER
* FAST shorts only XRFP, so the fast pole is set by the fixed 85 kohm in series
* with the sense output rather than by that output alone, which moves more
* over the corners.
XRAP GOP SFP VSS rppd w=0.5u l=163u ; 85 kohm, fast pole near 0.2 MHz at tt
XRAN GON SFN VSS rppd w=0.5u l=163u ; matched to XRAP
XRFP SFP FP VSS rppd w=0.5u l=1085u ; 565 kohm, slow pole near 25 kHz at tt
XRFN SFN FN VSS rppd w=0.5u l=1085u ; matched to XRFP
XCF FP FN cap_cmim w=58u l=58u ; 5 pF differential
XFSWNP SFP FAST FP VSS sg13_lv_nmos w=4u l=0.13u ; transmission gate across XRFP
XFSWPP SFP FASTB FP VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; carries the switch at ss_cold
XFSWNN SFN FAST FN VSS sg13_lv_nmos w=4u l=0.13u ; matched to XFSWNP
XFSWPN SFN FASTB FN VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; matched to XFSWPP
XFINVP FASTB FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ; small inverter
XFINVN FASTB FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; small inverter

* FEEDBACK PAIR
* Small PMOS sources carry 60% of the pair's standing current, because through
* gain1's loads all of it would take 65 mV of gain2's headroom. Larger sources
* would pass the 15 fF allowed on each of gain1's outputs.
XFBP INJP FP FTAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; two fingers on one shared drain, small on gain1's output
XFBN INJN FN FTAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; matched to XFBP
XFTAIL FTAIL VBN VSS VSS sg13_lv_nmos w=10u l=0.26u ng=2 ; 0.25 mA from VBN, at least +-58 mV at gain1's input
XFSRCP INJP VBP VDD VDD sg13_lv_pmos w=12u l=0.26u ng=2 ; 75 uA from VBP, 8 fF on gain1's output
XFSRCN INJN VBP VDD VDD sg13_lv_pmos w=12u l=0.26u ng=2 ; matched to XFSRCP

.ends wairx_dcoc
