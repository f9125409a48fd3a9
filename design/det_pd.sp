wairx_det power-down leakage

* SUPPLY AND BIAS LINES
Vdd VDD 0 {vdd}
Vcell VDD VDDCELL 0
Rbn VBN 0 1k
Rbp VDD VBP 1k

* CONTROLS
Voff OFFDRV 0 {vdd}
Roff OFFDRV BIAS_OFF 100
Ron BIAS_ON 0 100
Vdl0 DL0 0 0
Vdl1 DL1 0 0
Vdl2 DL2 0 0

XDUT VDDCELL 0 RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF wairx_det

* GAIN1 AS LOAD, GAIN2 BEHIND IT, WIRE LOADS
XG1 VDD 0 DREF DOUT O1P O1N VBN BIAS_OFF wairx_gain1
XG2 VDD 0 O1P O1N O2P O2N VBN BIAS_OFF wairx_gain2
XWDOUT DOUT 0 cparasitic c=6f
XWDREF DREF 0 cparasitic c=6f

.control
op
let leak_ua = i(vcell)*1e6
echo "leak_ua = $&leak_ua"
echo "dout_pd_v = $&v(dout)"
.endc
.end
