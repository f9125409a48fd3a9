wairx loop: offset-loop gain in both modes, broken at the sense inputs

.include bench/fixtures.spice
.include ip/wairx_amp.spice

* SUPPLIES AND BIAS
VVDD vdd 0 {vdd}
VVTERM vterm 0 {vterm}
VBENCH vbench 0 {vdd}
XIBIAS vdd vbench ibias bench_ibias
VHIGH high 0 {vdd}
RBIASON high bias_on 1k
XBIAS vdd 0 ibias bias_on bias_off vbn vbp wairx_bias

* DETECTOR, NO CARRIER
RDL0 0 dl0 1k
RDL1 0 dl1 1k
RDL2 0 dl2 1k
XBALUN rfp rfn bench_balun_quiet
XDET vdd 0 rfp rfn dout dref dl0 dl1 dl2 vbn vbp bias_on bias_off wairx_det

* AMPLIFIER WITH THE LOOP OPEN FOR AC
* The sense input is the filter's 85 kohm against gain4's output of about
* 120 ohm, so a voltage break there is exact; the inductors close the loop at DC.
VFAST fastin 0 0
RFAST fastin fast 1k
XAMP vdd 0 dref dout outp outn o4p o4n senp senn fast vbn vbp bias_on bias_off wairx_amp
LBRKP o4p senp 1k
LBRKN o4n senn 1k
CINJP acp senp 1
CINJN acn senn 1
VACP acp 0 dc 0 ac 0.5
VACN acn 0 dc 0 ac 0.5 180

* OUTPUT TERMINATIONS AND PADS
XLOAD vterm outp outn bench_load

.control
* LOOP GAIN FILES
* One a mode, for the datasheet: frequency, gain in dB and phase in degrees
set wr_singlescale
set wr_vecnames

op
let vdd_level = v(vdd)

* FAST MODE
alter vfast dc = $&vdd_level
ac dec 40 100 10g
let t = -(v(o4p)-v(o4n))/(v(senp)-v(senn))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac gain_fast find tmag at=100
meas ac ugf_fast when tmag=1 fall=1
meas ac phase_fast find tph when tmag=1 fall=1
let pm_fast_deg = 180 + phase_fast
let ugf_fast_mhz = ugf_fast/1e6
echo "pm_fast_deg = $&pm_fast_deg"
echo "ugf_fast_mhz = $&ugf_fast_mhz"
echo "loop_gain_fast = $&gain_fast"
let loop_db = db(t)
let loop_deg = tph
wrdata loop_fast.dat loop_db loop_deg

* SLOW MODE
alter vfast dc = 0
ac dec 40 100 10g
let t = -(v(o4p)-v(o4n))/(v(senp)-v(senn))
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac gain_slow find tmag at=100
meas ac ugf_slow when tmag=1 fall=1
meas ac phase_slow find tph when tmag=1 fall=1
let corner_level = gain_slow/sqrt(2)
meas ac slow_pole when tmag=corner_level fall=1
let pm_slow_deg = 180 + phase_slow
let ugf_slow_mhz = ugf_slow/1e6
let slow_pole_khz = slow_pole/1e3
echo "pm_slow_deg = $&pm_slow_deg"
echo "ugf_slow_mhz = $&ugf_slow_mhz"
echo "loop_gain_slow = $&gain_slow"
echo "slow_pole_khz = $&slow_pole_khz"
let loop_db = db(t)
let loop_deg = tph
wrdata loop_slow.dat loop_db loop_deg
.endc

.end
