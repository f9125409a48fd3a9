wairx amplifier alone: gain1's input, the loop's range, and every tail at full signal

.include ip/wairx_amp.spice
.include design/det_level.spice
.param vdet={vdd-det_drop} vsen={vdd-0.27}

* SUPPLIES
VSUP vdd 0 {vdd}
VTERM vterm 0 {vterm}
VON bias_on_src 0 {vdd}
RON bias_on_src bias_on 100
VSLOW fast 0 0

* BIAS
IREF pgate 0 100u
XPDIODE pgate pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XPSRC ibias pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XBIAS vdd 0 ibias bias_on bias_off vbn vbp wairx_bias

* GAIN1 INPUT, DREF HELD
* The loop is closed on the copy's own output, so its DC point is the balanced one.
VREFC refc 0 {vdet}
VDRV drvc 0 {vdet} ac 1
XCAP vdd 0 refc drvc cop con c4p c4n c4p c4n fast vbn vbp bias_on bias_off wairx_amp
RCTP vterm cop 50
RCTN vterm con 50

* LOOP RANGE, LOOP OPEN
* The sense inputs are forced apart far enough to drive the feedback pair to its limit.
VINR inr 0 {vdet}
VOFFR inpr inr 0
VSENCM sencm 0 {vsen}
VSENP senpr sencm 0
VSENN sencm sennr 0
XRNG vdd 0 inpr inr rop ron r4p r4n senpr sennr fast vbn vbp bias_on bias_off wairx_amp
RRTP vterm rop 50
RRTN vterm ron 50

* FULL SIGNAL, LOOP OPEN
VINF inf 0 {vdet}
VOFFF inpf inf 0
VSENF senf 0 {vsen}
XFUL vdd 0 inpf inf fop fon f4p f4n senf senf fast vbn vbp bias_on bias_off wairx_amp
RFTP vterm fop 50
RFTN vterm fon 50
CFTP fop 0 60f
CFTN fon 0 60f

* LOOP'S LOAD ON GAIN1'S OUTPUT
VINJCM injcm 0 {vdd-0.32}
VINJP injp injcm 0 ac 1
XLD vdd 0 senf senf injp injcm fast vbn vbp bias_on bias_off wairx_dcoc

* SATURATED COPIES OF THE TAILS
VSAT sat 0 0.6
XSAT1 sat vbn 0 0 sg13_lv_nmos w=42u l=0.26u ng=8
XSAT2 sat vbn 0 0 sg13_lv_nmos w=95u l=0.26u ng=19
XSAT3 sat vbn 0 0 sg13_lv_nmos w=125u l=0.26u ng=25
XSAT4 sat vbn 0 0 sg13_lv_nmos w=215u l=0.26u ng=43
XSATB sat vbn 0 0 sg13_lv_nmos w=480u l=0.26u ng=96

.control
op

* LOOP RANGE
let o1 = v(xrng.o1p)-v(xrng.o1n)
set o1_mid = "$&o1"
alter vsenp dc = 0.15
alter vsenn dc = 0.15
op
let o1 = v(xrng.o1p)-v(xrng.o1n)
set o1_pos = "$&o1"
alter vsenp dc = -0.15
alter vsenn dc = -0.15
op
let o1 = v(xrng.o1p)-v(xrng.o1n)
set o1_neg = "$&o1"
alter vsenp dc = 0
alter vsenn dc = 0
alter voffr dc = 0.005
op
let gain1_dc = (v(xrng.o1p)-v(xrng.o1n)- $o1_mid)/0.005
let range_pos_mv = abs($o1_pos - $o1_mid)/gain1_dc*1e3
let range_neg_mv = abs($o1_neg - $o1_mid)/gain1_dc*1e3
let loop_range_mv = min(range_pos_mv, range_neg_mv)
echo "gain1_dc = $&gain1_dc"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "loop_range_mv = $&loop_range_mv"

* TAILS AT FULL SIGNAL
* A 90 mV input, the largest detector step, switches gain2 to gain4 and the buffer.
alter vofff dc = 0.09
op
let gain1_tail_full_mv = v(xful.xg1.tail)*1e3
let gain2_tail_full_mv = v(xful.xg2.tail)*1e3
let gain3_tail_full_mv = v(xful.xg3.tail)*1e3
let gain4_tail_full_mv = v(xful.xg4.tail)*1e3
let buffer_tail_full_mv = min(v(xful.xbuf.srca), v(xful.xbuf.srcb))*1e3
let gain1_tail_ratio = @n.xful.xg1.xtail.nsg13_lv_nmos[ids]/@n.xsat1.nsg13_lv_nmos[ids]
let gain2_tail_ratio = @n.xful.xg2.xtail.nsg13_lv_nmos[ids]/@n.xsat2.nsg13_lv_nmos[ids]
let gain3_tail_ratio = @n.xful.xg3.xtail.nsg13_lv_nmos[ids]/@n.xsat3.nsg13_lv_nmos[ids]
let gain4_tail_ratio = @n.xful.xg4.xtail.nsg13_lv_nmos[ids]/@n.xsat4.nsg13_lv_nmos[ids]
let buffer_tail_ratio = min(@n.xful.xbuf.xtla.nsg13_lv_nmos[ids], @n.xful.xbuf.xtlb.nsg13_lv_nmos[ids])/@n.xsatb.nsg13_lv_nmos[ids]
let tail_vdsat_mv = @n.xful.xg2.xtail.nsg13_lv_nmos[vdss]*1e3
let limit_dc_mv = (v(f4p)-v(f4n))*1e3
echo "gain1_tail_full_mv = $&gain1_tail_full_mv"
echo "gain2_tail_full_mv = $&gain2_tail_full_mv"
echo "gain3_tail_full_mv = $&gain3_tail_full_mv"
echo "gain4_tail_full_mv = $&gain4_tail_full_mv"
echo "buffer_tail_full_mv = $&buffer_tail_full_mv"
echo "gain1_tail_ratio = $&gain1_tail_ratio"
echo "gain2_tail_ratio = $&gain2_tail_ratio"
echo "gain3_tail_ratio = $&gain3_tail_ratio"
echo "gain4_tail_ratio = $&gain4_tail_ratio"
echo "buffer_tail_ratio = $&buffer_tail_ratio"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "limit_dc_mv = $&limit_dc_mv"

* GAIN1 INPUT CAPACITANCE
ac lin 1 1e9 1e9
let gain1_cin_ff = imag(-i(vdrv))/(2*pi*1e9)*1e15
let loop_cap_ff = imag(-i(vinjp))/(2*pi*1e9)*1e15
echo "gain1_cin_ff = $&gain1_cin_ff"
echo "loop_cap_ff = $&loop_cap_ff"
.endc
.end
