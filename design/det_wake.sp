wairx_det wake from power-down

* SUPPLY AND BIAS LINES
Vdd VDD 0 {vdd}
Vcell VDD VDDCELL 0
Ibn VDD VBN 100u
XMbn VBN VBN 0 0 sg13_lv_nmos w=4u l=0.26u ng=1
Ibp VBP 0 50u
XMbp VBP VBP VDD VDD sg13_lv_pmos w=8u l=0.26u ng=2

* CONTROLS
* BIAS_ON rises at 1 ns. The bias lines come from the stand-in mirror, which is on throughout.
Von ONDRV 0 PWL(0 0 1n 0 1.05n {vdd})
Ron ONDRV BIAS_ON 100
Voff OFFDRV 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Roff OFFDRV BIAS_OFF 100
Vdl0 DL0 0 0
Vdl1 DL1 0 0
Vdl2 DL2 0 0

* BALUN SECONDARY, NO CARRIER
L2 RFP SECM 150p
R2 SECM RFN 3.93

XDUT VDDCELL 0 RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF wairx_det

* GAIN1 AS LOAD, GAIN2 BEHIND IT, WIRE LOADS
XG1 VDD 0 DREF DOUT O1P O1N VBN BIAS_OFF wairx_gain1
XG2 VDD 0 O1P O1N O2P O2N VBN BIAS_OFF wairx_gain2
XWDOUT DOUT 0 cparasitic c=6f
XWDREF DREF 0 cparasitic c=6f

.option method=gear reltol=1e-4
.save v(dout) v(dref) v(xdut.vgate) v(xdut.vcas) i(vcell)

.control
* Settled means DOUT, DREF and VGATE all within 1 mV of their values at 15 ns.
tran 5p 40n 0 5p
let n = length(time)
let err_out = abs(v(dout)-v(dout)[n-1])
let err_ref = abs(v(dref)-v(dref)[n-1])
let err_gate = abs(v(xdut.vgate)-v(xdut.vgate)[n-1])
let outside = (err_out gt 1e-3) + (err_ref gt 1e-3) + (err_gate gt 1e-3)
let settle_ns = vecmax((outside gt 0)*time)*1e9-1
let vgate_v = v(xdut.vgate)[n-1]
let vcas_v = v(xdut.vcas)[n-1]
let idd_ma = i(vcell)[n-1]*1e3
echo "settle_ns = $&settle_ns"
let dref_final = v(dref)[n-1]
meas tran dref_at10 find v(dref) at=11n
meas tran dout_at10 find v(dout) at=11n
let dref_err10_mv = (dref_at10 - dref_final)*1e3
let dout_err10_mv = (dout_at10 - v(dout)[n-1])*1e3
echo "dref_err10_mv = $&dref_err10_mv"
echo "dout_err10_mv = $&dout_err10_mv"
echo "vgate_v = $&vgate_v"
echo "vcas_v = $&vcas_v"
echo "idd_ma = $&idd_ma"
.endc
.end
