wairx startup: supply ramp, then EN, until every bias line settles

.include bench/fixtures.spice
.include ip/wairx_amp.spice
.include ip/wairx_core.spice
.include ip/wairx.spice

* SUPPLIES RAMP FROM ZERO
VVDD vdd 0 pwl(0 0 1n 0 21n {vdd})
VVTERM vterm 0 pwl(0 0 1n 0 21n {vterm})
VBENCH vbench 0 pwl(0 0 1n 0 21n {vdd})

XIBIAS vdd vbench ibias bench_ibias

* CLOCK, ENABLE AND STATIC PINS
VCLK clkin 0 pulse(0 {vdd} 30.7n 50p 50p 1.95n 4n)
RCLK clkin clk 50
VEN enin 0 pwl(0 0 40n 0 40.05n {vdd})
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

.control
save v(en) v(xdut.xcore.vbn) v(xdut.xcore.vbp) i(vvdd) i(vvterm)
tran 20p 300n
let idd = -i(vvdd)-i(vvterm)
linearize v(en) v(xdut.xcore.vbn) v(xdut.xcore.vbp) idd
meas tran t_en when v(en)=0.6 rise=1
let n = length(time)
let vbn = v(xdut.xcore.vbn)
let vbp = v(xdut.xcore.vbp)
let vbn_end = vbn[n-1]
let vbp_end = vbp[n-1]
let idd_end = idd[n-1]

* Last instant at which any line lies outside 5% of its final value
let outside = (abs(vbn - vbn_end) gt 0.05*abs(vbn_end)) + (abs(vbp - vbp_end) gt 0.05*abs(vbp_end)) + (abs(idd - idd_end) gt 0.05*abs(idd_end))
let last_out = vecmax((outside gt 0) * time)
let settle_ns = (last_out - t_en)*1e9
echo "settle_ns = $&settle_ns"
echo "vbn_v = $&vbn_end"
echo "vbp_v = $&vbp_end"
let idd_ma = idd_end*1e3
echo "idd_ma = $&idd_ma"
.endc

.end
