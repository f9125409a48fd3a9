.subckt wairx_det VDD VSS RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF

* GATE BIAS
XMsrc VGATE VBP VDD VDD sg13_lv_pmos w=3.2u l=0.26u ng=1 ; 20 uA from the VBP line, four pair units' share
XMrep VGATE VGATE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=4 rfmode=1 ; four pair units; 20 uA charges VGATE within 10 ns of wake
XCgate VGATE VSS cap_cmim w=12u l=12u ; quiet end for the gate resistors, small for a fast wake
XMoff VGATE BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; power-down pull-down, small for leakage

* CASCODE BIAS
* A diode stack puts TAP at VGATE, so the pair sees the replica's drain voltage. At ss_cold the
* stack runs out of headroom and VCAS rests near VDD, which only lowers the pair's drain a little.
XMcsrc VCAS VBP VDD VDD sg13_lv_pmos w=1.6u l=0.26u ng=1 ; 10 uA from the VBP line
XMcd VCAS VCAS CTAP VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ; 22 uA/um, the density of XMc
XMrd CTAP CTAP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; pair density, so CTAP sits at VGATE
XCcas VCAS VSS cap_cmim w=10u l=10u ; holds the cascode gate against the tap's 100 GHz ripple
XMcoff VCAS BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; power-down pull-down, small for leakage
XRgp RFP VGATE VSS rppd w=0.5u l=5u ; 2.7 kohm, far above the gate reactance at 50 GHz
XRgn RFN VGATE VSS rppd w=0.5u l=5u ; 2.7 kohm, far above the gate reactance at 50 GHz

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
* Each side is 25 RF units in parallel, because the kit's RF model adds a fixed 40 ohm gate
* resistance to every instance.
XM1 TAP RFP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=25 rfmode=1 ; 25 RF units of 2u, 2.7 uA/um, near threshold for a large push-push rise
XM2 TAP RFN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=25 rfmode=1 ; 25 RF units of 2u, 2.7 uA/um, near threshold for a large push-push rise
XMc DOUT VCAS TAP VSS sg13_lv_nmos w=12u l=0.13u ng=2 ; 22 uA/um, one shared drain strip for a small load
XL0 DOUT BIAS_OFF VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 ; always-on leg, sets the 3 GHz output pole at ss_hot
XL1 DOUT SEL0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ; binary leg 1x
XL2 DOUT SEL1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ; binary leg 2x
XL3 DOUT SEL2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ; binary leg 4x

* DUMMY
XD1 TAPREF VGATE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=25 rfmode=1 ; copy of XM1
XD2 TAPREF VGATE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=25 rfmode=1 ; copy of XM2
XDc DREF VCAS TAPREF VSS sg13_lv_nmos w=12u l=0.13u ng=2 ; copy of XMc
XDL0 DREF BIAS_OFF VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 ; copy of XL0
XDL1 DREF SEL0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ; copy of XL1
XDL2 DREF SEL1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ; copy of XL2
XDL3 DREF SEL2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ; copy of XL3
.ends
