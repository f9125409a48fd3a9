wairx offset loop range under a forced offset

.include ip/wairx_amp.spice
.include design/det_level.spice
.option method=gear reltol=1e-4

* SUPPLIES
vsup vdd 0 {vdd}
vterm vterm 0 {vterm}
von bias_on_src 0 {vdd}
ron bias_on_src bias_on 100

* BIAS
iref pgate 0 100u
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xpsrc ibias pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xbias vdd 0 ibias bias_on bias_off vbn vbp wairx_bias

* FORCED OFFSET
vdet det 0 {vdd-det_drop}
voffp detp det 0
voffn det detn 0
rdref detp dref 250
rdout detn dout 250

* AMPLIFIER WITH ITS OFFSET LOOP
vfast fast_src 0 0
rfast fast_src fast 100
xamp vdd 0 dref dout outp outn o4p o4n o4p o4n fast vbn vbp bias_on bias_off wairx_amp
rtp vterm outp 50
rtn vterm outn 50
ctp outp 0 60f
ctn outn 0 60f

.control
op
let resid_zero_mv = (v(o4p)-v(o4n))*1e3
echo "resid_zero_mv = $&resid_zero_mv"

* PLUS 60 MV
alter voffp dc = 0.03
alter voffn dc = 0.03
op
let resid_pos_mv = (v(o4p)-v(o4n))*1e3
let drive_pos_mv = (v(xamp.xdcoc.gop)-v(xamp.xdcoc.gon))*1e3
let o1_pos_mv = (v(xamp.o1p)-v(xamp.o1n))*1e3
echo "resid_pos_mv = $&resid_pos_mv"
echo "drive_pos_mv = $&drive_pos_mv"
echo "o1_pos_mv = $&o1_pos_mv"

* MINUS 60 MV
alter voffp dc = -0.03
alter voffn dc = -0.03
op
let resid_neg_mv = (v(o4p)-v(o4n))*1e3
let drive_neg_mv = (v(xamp.xdcoc.gop)-v(xamp.xdcoc.gon))*1e3
let o1_neg_mv = (v(xamp.o1p)-v(xamp.o1n))*1e3
echo "resid_neg_mv = $&resid_neg_mv"
echo "drive_neg_mv = $&drive_neg_mv"
echo "o1_neg_mv = $&o1_neg_mv"
.endc
.end
