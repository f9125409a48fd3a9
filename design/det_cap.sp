wairx_det output capacitance by part

.include design/det_level.spice

* SUPPLY AND BIAS LINES
Vdd VDD 0 {vdd}
Ibn VDD VBN 100u
XMbn VBN VBN 0 0 sg13_lv_nmos w=4u l=0.26u ng=1
Ibp VBP 0 50u
XMbp VBP VBP VDD VDD sg13_lv_pmos w=8u l=0.26u ng=2

* CONTROLS
Von ONDRV 0 {vdd}
Ron ONDRV BIAS_ON 100
Roff BIAS_OFF 0 100
Vdl0 DL0 0 0
Vdl1 DL1 0 0
Vdl2 DL2 0 0

* DETECTOR ALONE
XDUT VDD 0 RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF wairx_det
Iout 0 DOUT dc 0 ac 1

* GAIN1 AND GAIN2, INPUT HELD AT THE DETECTOR LEVEL
Vref REFIN 0 {vdd-det_drop}
Vin GIN REFIN dc 0 ac 1
XG1 VDD 0 REFIN GIN O1P O1N VBN BIAS_OFF wairx_gain1
XG2 VDD 0 O1P O1N O2P O2N VBN BIAS_OFF wairx_gain2

.control
op
ac lin 1 1e9 1e9
let ydet = 1/v(dout)
let cdet_ff = imag(ydet)/(2*pi*1e9)*1e15
let cg1_ff = imag(-i(vin))/(2*pi*1e9)*1e15
echo "cdet_ff = $&cdet_ff"
echo "cgain1_ff = $&cg1_ff"
.endc
.end
