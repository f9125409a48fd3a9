wairx startup: supply ramp, wake, sleep and wake again, every bias line against its operating point

.include bench/fixtures.spice
.include ip/wairx_amp.spice
.include ip/wairx_core.spice
.include ip/wairx.spice

* TIMELINE
* EN rises 19 ns after the supply, falls 120 ns later, and rises again after a
* 40 ns sleep, each time 1.35 ns after a rising clock edge. The sleep is kept
* short because the sleeping core took about five iterations a time point at
* ss_cold, and the lines are held in power-down rather than left to decay.
.param t_en1=40.05n
.param t_sleep=160.05n
.param t_en2=200.05n
.param t_end=330n
.csparam t_en1={t_en1}
.csparam t_sleep={t_sleep}
.csparam t_en2={t_en2}
.csparam t_end={t_end}
.csparam vdd_op={vdd}

* SUPPLIES RAMP FROM ZERO
VVDD vdd 0 pwl(0 0 1n 0 21n {vdd})
VVTERM vterm 0 pwl(0 0 1n 0 21n {vterm})
VBENCH vbench 0 pwl(0 0 1n 0 21n {vdd})

XIBIAS vdd vbench ibias bench_ibias

* CLOCK, ENABLE AND STATIC PINS
VCLK clkin 0 pulse(0 {vdd} 30.7n 50p 50p 1.95n 4n)
RCLK clkin clk 50
VEN enin 0 pwl(0 0 {t_en1} 0 {t_en1+50p} {vdd} {t_sleep} {vdd} {t_sleep+50p} 0 {t_en2} 0 {t_en2+50p} {vdd})
REN enin en 50
RDL0 0 dl0 1k
RDL1 0 dl1 1k
RDL2 0 dl2 1k
RH4 0 hold4 1k
RH3 vdd hold3 1k
RH2 vdd hold2 1k
RH1 0 hold1 1k
RH0 0 hold0 1k
XBALUN rfp rfn bench_balun_quiet

* OUTPUT TERMINATIONS AND PADS
XLOAD vterm outp outn bench_load

XDUT vdd 0 rfp rfn outp outn en clk dl0 dl1 dl2 ibias ready
+ hold4 hold3 hold2 hold1 hold0 wairx

* OPERATING POINT REFERENCE
* A second bias block, always on from a steady supply, holds the lines at
* their operating point; it draws no current from the part's supplies.
VREFSUP refsup 0 {vdd}
VREFBENCH refbench 0 {vdd}
XIBIASREF refsup refbench ibias_ref bench_ibias
XBIASREF refsup 0 ibias_ref refsup bias_off_ref vbn_ref vbp_ref wairx_bias

* TAIL CURRENT SENSORS
* One 10 um finger of a stage tail, at a tail's drain voltage, on the part's
* VBN line and on the reference line.
BVBNCOPY vbn_copy 0 v=v(xdut.xcore.vbn)
VTAIL tail_drain 0 0.3
VTAILREF tail_drain_ref 0 0.3
XTAIL tail_drain vbn_copy 0 0 sg13_lv_nmos w=10u l=0.26u
XTAILREF tail_drain_ref vbn_ref 0 0 sg13_lv_nmos w=10u l=0.26u

.control
save v(en) v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(vbn_ref) v(vbp_ref) i(vtail) i(vtailref) i(vvdd) i(vvterm)
tran 20p $&t_end
linearize v(en) v(vdd) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(vbn_ref) v(vbp_ref) i(vtail) i(vtailref) i(vvdd) i(vvterm)
meas tran t_rise1 when v(en)=0.6 rise=1
meas tran t_rise2 when v(en)=0.6 rise=2
let n = length(time)
let vbn = v(xdut.xcore.vbn)
let vbp = v(xdut.xcore.vbp)
let vbn_op = v(vbn_ref)[n-1]
let vbp_op = v(vbp_ref)[n-1]
let tail_op = i(vtailref)[n-1]

* ERROR OF EACH LINE AGAINST ITS OPERATING POINT
* VBP is judged by its gate drive below VDD, as its PMOS copies see it.
let error_vbn = abs(vbn/vbn_op - 1)
let error_vbp = abs((v(vdd) - vbp)/(vdd_op - vbp_op) - 1)
let error_tail = abs(i(vtail)/tail_op - 1)
let outside = (error_vbn gt 0.05) + (error_vbp gt 0.05) + (error_tail gt 0.05)

* LAST INSTANT OUTSIDE 5% AFTER EACH WAKE
let awake1 = (time ge t_rise1)*(time lt t_sleep)
let awake2 = time ge t_rise2
let last1 = vecmax((outside gt 0)*awake1*time)
let last2 = vecmax((outside gt 0)*awake2*time)
let settle_supply_ns = (last1 - t_rise1)*1e9
let settle_sleep_ns = (last2 - t_rise2)*1e9
let settle_ns = max(settle_supply_ns, settle_sleep_ns)
echo "settle_ns = $&settle_ns"
echo "settle_supply_ns = $&settle_supply_ns"
echo "settle_sleep_ns = $&settle_sleep_ns"

* STATE AT THE END OF THE SLEEP AND AT THE END
meas tran sleep_vbn find v(xdut.xcore.vbn) at=$&t_rise2
meas tran sleep_vbp find v(xdut.xcore.vbp) at=$&t_rise2
let sleep_vbn_mv = sleep_vbn*1e3
echo "sleep_vbn_mv = $&sleep_vbn_mv"
echo "sleep_vbp_v = $&sleep_vbp"
let vbn_end = vbn[n-1]
let vbp_end = vbp[n-1]
let tail_ua = i(vtail)[n-1]*1e6
let tail_op_ua = tail_op*1e6
let idd_ma = (-i(vvdd)[n-1] - i(vvterm)[n-1])*1e3
echo "vbn_v = $&vbn_end"
echo "vbn_op_v = $&vbn_op"
echo "vbp_v = $&vbp_end"
echo "vbp_op_v = $&vbp_op"
echo "tail_ua = $&tail_ua"
echo "tail_op_ua = $&tail_op_ua"
echo "idd_ma = $&idd_ma"
rusage all
.endc

.end
