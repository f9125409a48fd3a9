gain3 into gain4 into the buffer, 50 ohm and 60 fF per pin
.option method=gear reltol=1e-4
.param amp=0.3

* SUPPLIES
VDD VDD 0 {vdd}
VTERM VTERM 0 {vterm}
VTERMC VTERMC 0 {vterm}
VSS VSS 0 0
VOFF BIAS_OFF 0 0

* BIAS
IREF VDD VBN 100u
XREF VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1

* SOURCE
* Runs of five bits and single bits at 200 ps, 40 ps edges, through gain2's load resistance.
* The first run drives gain4 into limiting, the second uses +-64 mV.
VCM CM 0 {vdd-0.26}
EP SP CM DIFF 0 0.5
EN SN CM DIFF 0 -0.5
VDIFF DIFF 0 pwl(0 {-amp} 1n {-amp} 1.04n {amp} 2n {amp} 2.04n {-amp} 3n {-amp} 3.04n {amp} 3.2n {amp} 3.24n {-amp} 3.4n {-amp} 3.44n {amp} 3.6n {amp} 3.64n {-amp} 3.8n {-amp} 3.84n {amp} 4.8n {amp})
RSP SP IN3P 220
RSN SN IN3N 220

* CHAIN
X3 VDD VSS IN3P IN3N O3P O3N VBN BIAS_OFF wairx_gain3
X4 VDD VSS O3P O3N BUFP BUFN VBN BIAS_OFF wairx_gain4
XB VSS BUFP BUFN OUTP OUTN VBN wairx_buf

* TERMINATION
RTP VTERM OUTP 50
RTN VTERM OUTN 50
CPP OUTP 0 60f
CPN OUTN 0 60f

* INPUT CAPACITANCE COPY
* A second buffer, driven through gain4's load resistance, gives its input capacitance from the source current.
VCMB CMB 0 {vdd-0.27}
EBP SBP CMB DB 0 0.5
EBN SBN CMB DB 0 -0.5
VDB DB 0 0 ac 1
RBP SBP CINP 111
RBN SBN CINN 111
XBC VSS CINP CINN COP CON VBN wairx_buf
RCP VTERMC COP 50
RCN VTERMC CON 50
CCP COP 0 60f
CCN CON 0 60f

* POWER-DOWN COPY
* Inputs at VDD are the worst case, met by gain1 if the detector leaves its outputs high.
VDDPD3 VDDPD3 0 {vdd}
VDDPD4 VDDPD4 0 {vdd}
VTERMPD VTERMPD 0 {vterm}
VBNPD VBNPD 0 0
VON BIAS_ON_PD 0 {vdd}
X3PD VDDPD3 VSS VDDPD3 VDDPD3 P3P P3N VBNPD BIAS_ON_PD wairx_gain3
X4PD VDDPD4 VSS P3P P3N P4P P4N VBNPD BIAS_ON_PD wairx_gain4
XBPD VSS P4P P4N PDP PDN VBNPD wairx_buf
RPP VTERMPD PDP 50
RPN VTERMPD PDN 50

.control
save v(outp) v(outn) v(bufp) v(bufn) i(vterm) v(xb.srca) v(xb.srcb) v(x4.tail) v(sbp) v(cinp) i(vddpd3) i(vddpd4) i(vtermpd)
tran 1p 4.8n
meas tran pin_p_high avg v(outp) from=1.8n to=2.0n
meas tran pin_p_low avg v(outp) from=2.8n to=3.0n
meas tran pin_n_high avg v(outn) from=2.8n to=3.0n
meas tran pin_n_low avg v(outn) from=1.8n to=2.0n
meas tran bit_p_high find v(outp) at=3.54n
meas tran bit_p_low find v(outp) at=3.74n
meas tran gain4_high avg v(bufp) from=1.8n to=2.0n
meas tran gain4_low avg v(bufn) from=1.8n to=2.0n
meas tran iterm avg i(vterm) from=1n to=3n
meas tran tail_a_min min v(xb.srca) from=1n to=3n
meas tran tail_b_min min v(xb.srcb) from=1n to=3n
meas tran tail4_min min v(x4.tail) from=1n to=3n
let swing_p_mv = (pin_p_high - pin_p_low)*1e3
let swing_n_mv = (pin_n_high - pin_n_low)*1e3
let swing_mv = min(swing_p_mv, swing_n_mv)
let bit_mv = (bit_p_high - bit_p_low)*1e3
let gain4_diff_mv = (gain4_high - gain4_low)*1e3
let iterm_ma = -iterm*1e3

let limit_mv = gain4_diff_mv
let buffer_swing_mv = swing_mv
let buffer_tail_full_mv = min(tail_a_min, tail_b_min)*1e3
let gain4_tail_full_mv = tail4_min*1e3
print swing_p_mv swing_n_mv bit_mv iterm_ma
print limit_mv buffer_swing_mv buffer_tail_full_mv gain4_tail_full_mv

alterparam amp=0.064
reset
tran 1p 4.8n
meas tran nom_high avg v(outp) from=1.8n to=2.0n
meas tran nom_low avg v(outp) from=2.8n to=3.0n
meas tran nom4_high avg v(bufp) from=1.8n to=2.0n
meas tran nom4_low avg v(bufn) from=1.8n to=2.0n
let swing_nominal_mv = (nom_high - nom_low)*1e3
let gain4_nominal_mv = (nom4_high - nom4_low)*1e3
print swing_nominal_mv gain4_nominal_mv

op
let leak_gain3_ua = -i(vddpd3)*1e6
let leak_gain4_ua = -i(vddpd4)*1e6
let leak_buf_ua = -i(vtermpd)*1e6
print leak_gain3_ua leak_gain4_ua leak_buf_ua

ac lin 1 1e9 1e9
let iin = (v(sbp)-v(cinp))/111
let buffer_cin_ff = imag(iin/v(cinp))/(2*pi*1e9)*1e15
let buffer_gain = abs(v(cop)/(v(cinp)-v(cinn)))
print buffer_cin_ff buffer_gain

* BUFFER AT BALANCE
op
let buffer_tail_ma = -i(vtermc)*1e3
let buffer_tail_vds_mv = v(xbc.srca)*1e3
let buffer_tail_vdsat_mv = @n.xbc.xtla.nsg13_lv_nmos[vdss]*1e3
print buffer_tail_ma buffer_tail_vds_mv buffer_tail_vdsat_mv
.endc
.end
