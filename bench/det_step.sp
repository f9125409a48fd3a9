wairx_det step and one-bit fraction with gain1 as load, -18 dBm into the bench balun

.include ip/wairx_gain1.spice
.include ip/wairx_gain2.spice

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

* GENERATOR AND BALUN
* An isolated "1" at 0.6 ns, then carrier from 1.5 ns to 4 ns, 10 ps edges.
* CW adds a steady carrier for the calibration run only.
Vamp AMP 0 dc 0.1
Vcw CW 0 dc 0
Venv ENV 0 PWL(0 0 0.6n 0 0.61n 1 0.8n 1 0.81n 0 1.5n 0 1.51n 1 4n 1 4.01n 0)
Bgen GEN 0 V = v(amp)*(v(env)+v(cw))*sin(2*pi*50e9*time)
Rgen GEN PRI1 50
Vpin PRI1 PRI 0
L1 PRI PRIM 150p
R1 PRIM 0 3.93
L2 RFP SECM 150p
R2 SECM RFN 3.93
K1 L1 L2 0.82

XDUT VDD 0 RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF wairx_det

* GAIN1 AS LOAD, GAIN2 BEHIND IT
* DOUT and DREF run between cells, so they keep their wire-load estimates.
XG1 VDD 0 DREF DOUT O1P O1N VBN BIAS_OFF wairx_gain1
XG2 VDD 0 O1P O1N O2P O2N VBN BIAS_OFF wairx_gain2
XWDOUT DOUT 0 cparasitic c=6f
XWDREF DREF 0 cparasitic c=6f

.save v(pri) i(vpin) v(dout) v(dref)

.control
* CW CALIBRATION
alter vcw dc = 1
tran 0.5p 0.6n 0 0.5p
let pri_power = v(pri)*i(vpin)
meas tran pcal avg pri_power from=0.35n to=0.6n
let amp_new = 0.1*sqrt(1e-3*10^(-1.8)/pcal)
alter vamp dc = amp_new
alter vcw dc = 0

* ISOLATED ONE AND STEADY CARRIER
tran 0.5p 4n 0 0.5p
let pri_power = v(pri)*i(vpin)
let vdiff = v(dout)-v(dref)
meas tran pin avg pri_power from=3.5n to=4n
meas tran off_level avg vdiff from=0.4n to=0.6n
meas tran on_level avg vdiff from=3.6n to=4n
meas tran one_level avg vdiff from=0.795n to=0.805n
let pin_dbm = 10*log10(pin/1e-3)
let step_mv = (off_level-on_level)*1e3
let k_one = (off_level-one_level)/(off_level-on_level)
let sk_mv = step_mv*k_one
echo "pin_dbm = $&pin_dbm"
echo "step_mv = $&step_mv"
echo "k_one = $&k_one"
echo "sk_mv = $&sk_mv"
rusage all
.endc
.end
