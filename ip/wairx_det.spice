.subckt wairx_det VDD VSS RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF

* GATE BIAS
XMsrc VGATE VBP VDD VDD sg13_lv_pmos w=12u l=0.26u ng=1 ; 75 uA from the VBP line, the replica's current
* Replica units at the pair's density set VGATE, each its own instance like the pair. They
* and the dummy carry no carrier, so they take the quasi-static model: the step, k and DREF's
* movement agree with the RF model within 0.3% (design/det.sp at tt and ss_hot), and the
* chain runs about a third faster.
XMrep0 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep1 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep2 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep3 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep4 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep5 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep6 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep7 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep8 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep9 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XMrep10 VGATE VGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; pair unit, 1.7 uA/um like the pair
XCgate VGATE VSS cap_cmim w=10u l=10u ; 150 fF, steadies VGATE while the gates charge after BIAS_ON
XMoff VGATE BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; power-down pull-down, small for leakage
* The carrier's onset draws charge from the gates and pulls their common mode down for
* several bits. The dummy's gates therefore sit on the midpoint of their own resistor pair
* (DGATE), which follows the gates' common mode and carries no current from VGATE, so DREF
* moves with that error and more of the step arrives within the bit. The two pairs together
* load the balun like the single 0.7 kohm pair they replace.
XRgp RFP VGATE VSS rppd w=0.5u l=2.55u ; 1.4 kohm, the cell settles within 6.3 ns of BIAS_ON
XRgn RFN VGATE VSS rppd w=0.5u l=2.55u ; matched to XRgp
XRsp RFP DGATE VSS rppd w=0.5u l=2.55u ; 1.4 kohm, sets how fast DGATE follows the gates
XRsn RFN DGATE VSS rppd w=0.5u l=2.55u ; matched to XRsp

* CASCODE BIAS
XMcsrc VCAS VBP VDD VDD sg13_lv_pmos w=9.6u l=0.26u ng=1 ; 60 uA from the VBP line, so VCAS is up within 2.5 ns of BIAS_ON
XMcd VCAS VCAS CTAP VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 ; 25 uA/um, near the density of the cascodes
XMrd CTAP CTAP VSS VSS sg13_lv_nmos w=36u l=0.13u ng=12 ; pair density, so CTAP sits near VGATE
XCcas VCAS VSS cap_cmim w=5u l=5u ; 37 fF against the tap ripple, small for the wake
XMcoff VCAS BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; power-down pull-down, small for leakage

* LEG SELECT
XSp0a SEL0 DL0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSp0b SEL0 BIAS_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSn0a SEL0 DL0 SN0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSn0b SN0 BIAS_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSp1a SEL1 DL1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSp1b SEL1 BIAS_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSn1a SEL1 DL1 SN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSn1b SN1 BIAS_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSp2a SEL2 DL2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSp2b SEL2 BIAS_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSn2a SEL2 DL2 SN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static gate, minimum size
XSn2b SN2 BIAS_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static gate, minimum size

* DETECTOR
* Each side is 14 RF units of 4 um, each its own instance, so every unit draws its own
* mismatch and carries the RF model's 40 ohm gate resistance in parallel with the others.
XMp0 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp1 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp2 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp3 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp4 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp5 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp6 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp7 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp8 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp9 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp10 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp11 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp12 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMp13 TAP RFP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn0 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn1 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn2 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn3 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn4 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn5 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn6 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn7 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn8 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn9 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn10 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn11 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn12 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMn13 TAP RFN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; 1.7 uA/um, near weak inversion for a large push-push rise
XMc DOUT VCAS TAP VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; about 32 uA/um, narrow for a small DOUT node

* LOAD
* The base load is rppd, so the drop is the replica-set current times a resistor and holds over
* the corners without a servo. The DL bits switch triode PMOS legs across it, and code 000,
* every leg off, is the most sensitive. The step times the DOUT pole is fixed by the rectified
* current, but the chain does not limit, so its swing follows the part of the step reached
* within a bit: at 1.9 kohm the pole is 1.7 to 2.2 GHz (2.1 to 2.8 time constants a bit), S k
* is 31 to 36% above that of 1.2 kohm, and the isolated bits lie within 7% as far from the
* threshold (design/det.sp).
XMR0 VDD DOUT VSS rppd w=2u l=14.5u ; 1.9 kohm, 0.34 V at code 000 at tt, 2 um wide for matching
XL1 DOUT SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; binary leg 1x, about 8 kohm
XL2 DOUT SEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; binary leg 2x
XL3 DOUT SEL2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ; binary leg 4x

* DUMMY
XDp0 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp0
XDp1 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp1
XDp2 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp2
XDp3 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp3
XDp4 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp4
XDp5 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp5
XDp6 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp6
XDp7 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp7
XDp8 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp8
XDp9 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp9
XDp10 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp10
XDp11 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp11
XDp12 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp12
XDp13 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMp13
XDn0 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn0
XDn1 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn1
XDn2 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn2
XDn3 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn3
XDn4 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn4
XDn5 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn5
XDn6 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn6
XDn7 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn7
XDn8 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn8
XDn9 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn9
XDn10 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn10
XDn11 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn11
XDn12 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn12
XDn13 TAPREF DGATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=0 ; copy of XMn13
XDc DREF VCAS TAPREF VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; copy of XMc
XDR0 VDD DREF VSS rppd w=2u l=14.5u ; copy of XMR0
XDL1 DREF SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; copy of XL1
XDL2 DREF SEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; copy of XL2
XDL3 DREF SEL2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ; copy of XL3
.ends
