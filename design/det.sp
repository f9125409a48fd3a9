wairx_det with the bench balun at -18 dBm

* SUPPLY AND BIAS LINES
Vdd VDD 0 {vdd}
Vcell VDD VDDCELL 0
Ibn VDD VBN 100u
XMbn VBN VBN 0 0 sg13_lv_nmos w=4u l=0.26u ng=1
Ibp VBP 0 50u
XMbp VBP VBP VDD VDD sg13_lv_pmos w=8u l=0.26u ng=2

* CONTROLS
Von ONDRV 0 {vdd}
Ron ONDRV BIAS_ON 100
Roff BIAS_OFF 0 100
Rdl0 DL0 0 100
Rdl1 DL1 0 100
Rdl2 DL2 0 100

* GENERATOR AND BALUN
Vamp AMP 0 dc 0.1
Venv ENV 0 PWL(0 0 1n 0 1.01n 1 5n 1 5.01n 0)
Bgen GEN 0 V = v(amp)*v(env)*sin(2*pi*50e9*time)
Rgen GEN PRI1 50
Vpin PRI1 PRI 0
L1 PRI PRIM 150p
R1 PRIM 0 3.93
L2 RFP SECM 150p
R2 SECM RFN 3.93
K1 L1 L2 0.82

XDUT VDDCELL 0 RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF wairx_det

* GAIN1 AS LOAD, GAIN2 BEHIND IT
XG1 VDD 0 DREF DOUT O1P O1N VBN BIAS_OFF wairx_gain wpair=45u ngpair=12 wtail=78u ngtail=16 wcross=3.1u lload=4.03u
XG2 VDD 0 O1P O1N O2P O2N VBN BIAS_OFF wairx_gain

.option method=gear reltol=1e-4
.save v(vdd) v(pri) i(vpin) v(rfp) v(rfn) v(dout) v(dref) i(vcell)

.control
* CW CALIBRATION
tran 0.5p 2n 0 0.5p
let pri_power = v(pri)*i(vpin)
meas tran pcal avg pri_power from=1.5n to=2n
let target_w = 1e-3*10^(-18/10)
let scale = sqrt(target_w/pcal)
let amp_new = 0.1*scale
alter vamp dc = amp_new
echo "amp_cal_v = $&amp_new"

* OOK RUN, CARRIER FROM 1 NS TO 5 NS
tran 0.5p 7n 0 0.5p
let pri_power = v(pri)*i(vpin)
let vdiff = v(dout)-v(dref)
let vgate = v(rfp)-v(rfn)
let icell = i(vcell)
meas tran pin avg pri_power from=4n to=5n
meas tran off_level avg vdiff from=0.5n to=1n
meas tran on_level avg vdiff from=4n to=5n
meas tran dout_off avg v(dout) from=0.5n to=1n
meas tran dref_off avg v(dref) from=0.5n to=1n
meas tran dout_on avg v(dout) from=4n to=5n
meas tran gate_max max vgate from=4n to=5n
meas tran gate_min min vgate from=4n to=5n
meas tran idd_off avg icell from=0.5n to=1n
meas tran idd_on avg icell from=4n to=5n
let pin_dbm = 10*log10(pin/1e-3)
let step_mv = (off_level-on_level)*1e3
let gate_mv = (gate_max-gate_min)/2*1e3
meas tran vdd_level avg v(vdd) from=0.5n to=1n
let drop_mv = (vdd_level-dout_off)*1e3
let idd_ma = idd_off*1e3
let idd_on_ma = idd_on*1e3
let x10 = off_level-0.1*(off_level-on_level)
let x90 = off_level-0.9*(off_level-on_level)
meas tran t10 when vdiff = x10 fall=1 from=1n
meas tran t90 when vdiff = x90 fall=1 from=1n
let rise_ps = (t90-t10)*1e12
echo "pin_dbm = $&pin_dbm"
echo "gate_mv = $&gate_mv"
echo "step_mv = $&step_mv"
echo "drop_mv = $&drop_mv"
echo "dout_v = $&dout_off"
echo "dref_v = $&dref_off"
echo "dout_on_v = $&dout_on"
echo "rise_ps = $&rise_ps"
echo "idd_ma = $&idd_ma"
echo "idd_on_ma = $&idd_on_ma"
wrdata det_wave vdiff vgate
.endc
.end
