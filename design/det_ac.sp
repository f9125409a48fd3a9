wairx_det operating point, input capacitance and output pole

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

XDUT VDDCELL 0 RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF wairx_det

* GAIN1 AS LOAD, GAIN2 BEHIND IT, WIRE LOADS
XG1 VDD 0 DREF DOUT O1P O1N VBN BIAS_OFF wairx_gain1
XG2 VDD 0 O1P O1N O2P O2N VBN BIAS_OFF wairx_gain2
XWDOUT DOUT 0 cparasitic c=6f
XWDREF DREF 0 cparasitic c=6f

* TEST CURRENTS
Iin RFN RFP dc 0 ac 1
Iout 0 DOUT dc 0 ac 0

.control
op
let idd_ma = i(vcell)*1e3
let drop_mv = (v(vddcell)-v(dout))*1e3
let dref_drop_mv = (v(vddcell)-v(dref))*1e3
let vtap = v(xdut.tap)
let vgate = v(xdut.vgate)
let vcas = v(xdut.vcas)
let side_ua = @n.xdut.xmc.nsg13_lv_nmos[ids]*1e6/2
let density = side_ua/56

echo "idd_ma = $&idd_ma"
echo "dout_v = $&v(dout)"
echo "dref_v = $&v(dref)"
echo "drop_mv = $&drop_mv"
echo "dref_drop_mv = $&dref_drop_mv"
let offset_mv = (v(dout)-v(dref))*1e3
echo "offset_mv = $&offset_mv"
echo "vgate_v = $&vgate"

echo "vtap_v = $&vtap"
echo "vcas_v = $&vcas"
echo "side_ua = $&side_ua"
echo "density_ua_um = $&density"

ac dec 20 100meg 200g
let zim = imag(v(rfp)-v(rfn))
let zre = real(v(rfp)-v(rfn))
meas ac zim50 find zim at=50e9
meas ac zre50 find zre at=50e9
let cin_ff = -1/(2*pi*50e9*zim50)*1e15
let rin_ohm = zre50
echo "cin_ff = $&cin_ff"
echo "rin_ohm = $&rin_ohm"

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

* GAIN1 ON ITS OWN
let g1 = mag((v(o1p)-v(o1n))/(v(dref)-v(dout)))
meas ac g1_low find g1 at=10e6
let g1_corner = g1_low/sqrt(2)
meas ac g1_pole_hz when g1 = g1_corner fall=1
let gain1_ghz = g1_pole_hz/1e9
echo "gain1_gain = $&g1_low"
echo "gain1_ghz = $&gain1_ghz"
.endc
.end
