wairx_det with the bench balun at -18 dBm and isolated bits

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
Vdl0 DL0 0 0
Vdl1 DL1 0 0
Vdl2 DL2 0 0

* GENERATOR AND BALUN
* Pattern: an isolated "1" at 0.6 ns, carrier from 1.5 ns, an isolated "0" at
* 4 ns, 10 ps edges. CW adds a steady carrier for the calibration run only.
Vamp AMP 0 dc 0.1
Vcw CW 0 dc 0
Venv ENV 0 PWL(0 0 0.6n 0 0.61n 1 0.8n 1 0.81n 0 1.5n 0 1.51n 1 4n 1 4.01n 0 4.2n 0 4.21n 1)
Bgen GEN 0 V = v(amp)*(v(env)+v(cw))*sin(2*pi*50e9*time)
Rgen GEN PRI1 50
Vpin PRI1 PRI 0
L1 PRI PRIM 150p
R1 PRIM 0 3.93
L2 RFP SECM 150p
R2 SECM RFN 3.93
K1 L1 L2 0.82

XDUT VDDCELL 0 RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF wairx_det

* GAIN1 AS LOAD, GAIN2 BEHIND IT, WIRE LOADS
XG1 VDD 0 DREF DOUT O1P O1N VBN BIAS_OFF wairx_gain1
XG2 VDD 0 O1P O1N O2P O2N VBN BIAS_OFF wairx_gain2
XWDOUT DOUT 0 cparasitic c=6f
XWDREF DREF 0 cparasitic c=6f

* AC TEST CURRENTS
Iin RFN RFP dc 0 ac 0
Iout 0 DOUT dc 0 ac 0

.option method=gear reltol=1e-4
.save v(vdd) v(pri) i(vpin) v(rfp) v(rfn) v(dout) v(dref) i(vcell) v(xdut.vgate) v(xdut.vcas)

.control
* OPERATING POINT
op
let idd_ma = i(vcell)*1e3
let drop_mv = (v(vdd)-v(dout))*1e3
let dref_drop_mv = (v(vdd)-v(dref))*1e3
echo "idd_ma = $&idd_ma"
echo "drop_mv = $&drop_mv"
echo "dref_drop_mv = $&dref_drop_mv"

* INPUT CAPACITANCE
* The balun's secondary is in parallel with the gates, so its admittance is
* removed before the series form is read.
alter @iin[acmag] = 1
ac lin 1 50e9 50e9
let omega = 2*pi*50e9
let zsec = 3.93 + j(omega*150e-12) + (omega*0.82*150e-12)^2/(53.93 + j(omega*150e-12))
let zgate = 1/(1/(v(rfp)-v(rfn)) - 1/zsec)
let cin_ff = -1e15/(omega*imag(zgate))
let rin_ohm = real(zgate)
echo "cin_ff = $&cin_ff"
echo "rin_ohm = $&rin_ohm"

* DOUT POLE
alter @iin[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 10meg 100g
let zout = mag(v(dout))
meas ac zlow find zout at=10e6
let zcorner = zlow/sqrt(2)
meas ac pole_hz when zout = zcorner fall=1
let pole_ghz = pole_hz/1e9
echo "rout_ohm = $&zlow"
echo "pole_ghz = $&pole_ghz"
set pole_keep = "$&pole_ghz"
alter @iout[acmag] = 0

* CW CALIBRATION
alter vcw dc = 1
tran 0.5p 0.6n 0 0.5p
let pri_power = v(pri)*i(vpin)
meas tran pcal avg pri_power from=0.35n to=0.6n
let amp_new = 0.1*sqrt(1e-3*10^(-1.8)/pcal)
alter vamp dc = amp_new
alter vcw dc = 0
echo "amp_cal_v = $&amp_new"

* ISOLATED BITS
tran 0.5p 4.7n 0 0.5p
let pri_power = v(pri)*i(vpin)
let vdiff = v(dout)-v(dref)
let vgate = v(rfp)-v(rfn)
let vcm = (v(rfp)+v(rfn))/2
meas tran pin avg pri_power from=3.5n to=4n
meas tran off_level avg vdiff from=0.4n to=0.6n
meas tran on_level avg vdiff from=3.6n to=4n
meas tran dout_off avg v(dout) from=0.4n to=0.6n
meas tran one_level avg vdiff from=0.795n to=0.805n
meas tran zero_level avg vdiff from=4.195n to=4.205n
meas tran gate_max max vgate from=3.5n to=4n
meas tran gate_min min vgate from=3.5n to=4n
let pin_dbm = 10*log10(pin/1e-3)
let step_mv = (off_level-on_level)*1e3
let step_pole_mv_ghz = step_mv*$pole_keep
let k_one = (off_level-one_level)/(off_level-on_level)
let k_zero = (zero_level-on_level)/(off_level-on_level)
let gate_mv = (gate_max-gate_min)/2*1e3

* GATE COMMON MODE
* Averaged over one 100 GHz ripple period before the dip is read.
meas tran cm_base avg vcm from=0.4n to=0.6n
let cm_low = cm_base
let t_win = 1.5e-9
while t_win < 2.5e-9
  let t_end = t_win+10e-12
  meas tran cm_win avg vcm from=$&t_win to=$&t_end
  if cm_win < cm_low
    let cm_low = cm_win
  end
  let t_win = t_win+5e-12
end
meas tran cm_bit avg vcm from=1.695n to=1.705n
let cm_dip_mv = (cm_base-cm_low)*1e3
let cm_err_mv = (cm_base-cm_bit)*1e3

* DREF MOVEMENT
meas tran dref_base avg v(dref) from=0.4n to=0.6n
meas tran dref_max max v(dref) from=0.6n to=4.7n
meas tran dref_min min v(dref) from=0.6n to=4.7n
let dref_up = dref_max-dref_base
let dref_down = dref_base-dref_min
let dref_move_mv = 1e3*dref_up
if dref_down > dref_up
  let dref_move_mv = 1e3*dref_down
end

echo "pin_dbm = $&pin_dbm"
echo "gate_mv = $&gate_mv"
echo "step_mv = $&step_mv"
echo "step_pole_mv_ghz = $&step_pole_mv_ghz"
echo "k_one = $&k_one"
echo "k_zero = $&k_zero"
echo "cm_dip_mv = $&cm_dip_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "dref_move_mv = $&dref_move_mv"
wrdata det_wave vdiff vcm v(dref)
.endc
.end
