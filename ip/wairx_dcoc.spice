.subckt wairx_dcoc VDD VSS SENP SENN INJP INJN FAST VBN VBP BIAS_ON BIAS_OFF

* FILTER
* The filter sits ahead of the sense stages, so that they see only the mean of
* gain4's output. Behind a stage that limits on the data, the mean of its output
* would follow the sign of the data rather than its level, and the loop would
* set the threshold by the time spent above and below it. The filter is passive,
* so it adds no offset, and it carries gain4's common mode to the sense gates.
* FAST shorts only XRFP; both poles are set by the resistors and the capacitor.
* The common mode reaches the sense gates through XRAP alone, so their area is
* held to what the offset row needs.
XRAP SENP SFP VSS rppd w=0.5u l=163u ; 85 kohm, fast pole 94 kHz: a crossover near 17 MHz at tt leaves about 5% of the swing after a run of seven
XRAN SENN SFN VSS rppd w=0.5u l=163u ; matched to XRAP
XRFP SFP FP VSS rppd w=0.5u l=542u ; 282 kohm, slow pole near 22 kHz at tt
XRFN SFN FN VSS rppd w=0.5u l=542u ; matched to XRFP
XCF FP FN cap_cmim w=82u l=82u ; 10 pF differential
XFSWNP SFP FAST FP VSS sg13_lv_nmos w=4u l=0.13u ; transmission gate across XRFP
XFSWPP SFP FASTB FP VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; carries the switch at ss_cold
XFSWNN SFN FAST FN VSS sg13_lv_nmos w=4u l=0.13u ; matched to XFSWNP
XFSWPN SFN FASTB FN VDD sg13_lv_pmos w=10u l=0.13u ng=2 ; matched to XFSWPP
XFINVP FASTB FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ; small inverter
XFINVN FASTB FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; small inverter

* POWER-DOWN STATE
* In power-down the filter is cleared and both plates are held at VSS, where
* gain4's clamped outputs would leave them after a long sleep, so that every
* wake starts from one state. The holds are small because their leakage
* flows through the filter while the part runs (about 3 nA at ff_hot, 1 mV of
* common mode); the clear pair sees almost no drain voltage.
XCLRN FP BIAS_OFF FN VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; about 0.15 kohm across the 10 pF once the plates are low
XCLRP FP BIAS_ON FN VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; carries the clear while the plates are still high
XHOLDP FP BIAS_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ; takes the common mode down within 2 ns
XHOLDN FN BIAS_OFF VSS VSS sg13_lv_nmos w=1u l=0.13u ; matched to XHOLDP

* SENSE STAGE
* The PMOS loads carry the whole tail current, with their gates at the mid-point
* of the output resistors: current sources to the data, diodes to the common
* mode. Loads that carried a fixed current against the tail would set the output
* common mode by the difference of two currents times 50 kohm, and one mismatch
* sample in 60 put the pair in triode that way.
XSHEAD SVDD BIAS_OFF VDD VDD sg13_lv_pmos w=12u l=0.26u ng=2 ; 6 nA off, about 20 mV at the second stage's 50 uA
XRSP SOP SCM VSS rppd w=0.5u l=96u ; 50 kohm, sets the stage's gain with the devices' output resistance
XRSN SON SCM VSS rppd w=0.5u l=96u ; matched to XRSP
XSLP SOP SCM VDD VDD sg13_lv_pmos w=88u l=1u ng=16 ; 50 uA in weak inversion: output common mode 0.45 to 0.51 V below VDD
XSLN SON SCM VDD VDD sg13_lv_pmos w=88u l=1u ng=16 ; matched to XSLP
XSENP SON FP SSP VSS sg13_lv_nmos w=32u l=2u ng=8 ; near weak inversion; its offset stands at gain4's output, so it has area
XSENN SOP FN SSN VSS sg13_lv_nmos w=32u l=2u ng=8 ; matched to XSENP
XRDP SSP STAIL VSS rppd w=2u l=1.92u ; 0.25 kohm of degeneration, flattens the gain over temperature; wide, because its mismatch times 50 uA stands at gain4's output
XRDN SSN STAIL VSS rppd w=2u l=1.92u ; matched to XRDP
XSTAIL STAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.26u ; 100 uA from VBN

* SECOND STAGE
* It raises the loop gain, and with it the suppression of every offset ahead of
* gain1. Its input is the first stage's output of the filtered mean, so neither
* stage limits on the data.
XRGP SVDD GOP VSS rppd w=0.5u l=19.2u ; 10 kohm, 0.25 V drop
XRGN SVDD GON VSS rppd w=0.5u l=19.2u ; matched to XRGP
XGAP GON SOP GTAIL VSS sg13_lv_nmos w=8u l=0.26u ng=2 ; wide for a low gate drive: its tail keeps 0.13 V at ss_cold
XGAN GOP SON GTAIL VSS sg13_lv_nmos w=8u l=0.26u ng=2 ; matched to XGAP
XGTAIL GTAIL VBN VSS VSS sg13_lv_nmos w=2u l=0.26u ; 50 uA from VBN

* FEEDBACK PAIR GATES
* The feedback pair's gates sit on the second stage's 10 kohm loads. Through the
* pair's Cgd, gain1's output moved that node at gigahertz and the pair fed it
* back onto gain1's output: the bandwidth row fell from 3.17 to 2.86 GHz at ff_hot.
XCGP GOP VSS cap_cmim w=5u l=5u mm_ok=1 ; about 40 fF holds the gate: 3.14 GHz at ff_hot; 96 fF cost 4 deg more of fast phase margin at ff_cold
XCGN GON VSS cap_cmim w=5u l=5u mm_ok=1 ; matched to XCGP

* FEEDBACK PAIR
* Small PMOS sources carry 40% of the pair's standing current, because through
* gain1's loads all of it would take 65 mV of gain2's headroom. At 12 um they
* carried 60% but put 15.8 to 17.5 fF of loop devices on each of gain1's outputs,
* against the 15 fF allowed; at 8 um it is 13.1 to 14.9 fF.
XFBP INJP GOP FTAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; two fingers on one shared drain, small on gain1's output
XFBN INJN GON FTAIL VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; matched to XFBP
XFTAIL FTAIL VBN VSS VSS sg13_lv_nmos w=10u l=0.26u ng=2 ; 0.25 mA from VBN, at least +-61 mV at gain1's input
XFSRCP INJP VBP VDD VDD sg13_lv_pmos w=8u l=0.26u ng=2 ; 50 uA from VBP
XFSRCN INJN VBP VDD VDD sg13_lv_pmos w=8u l=0.26u ng=2 ; matched to XFSRCP

.ends wairx_dcoc
