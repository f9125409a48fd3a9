wairx powerdown: supply current with EN low and the clock running

.include bench/fixtures.spice
.include ip/wairx_amp.spice
.include ip/wairx_core.spice
.include ip/wairx.spice

* SUPPLIES
VVDD vdd 0 {vdd}
VVTERM vterm 0 {vterm}
VBENCH vbench 0 {vdd}

XIBIAS vdd vbench ibias bench_ibias

* CLOCK RUNNING, EN LOW, NO CARRIER
VCLK clkin 0 pulse(0 {vdd} 0.7n 50p 50p 1.95n 4n)
RCLK clkin clk 50
VEN enin 0 0
REN enin en 50
VHIGH high 0 {vdd}
RDL0 0 dl0 1k
RDL1 0 dl1 1k
RDL2 0 dl2 1k
RH4 0 hold4 1k
RH3 high hold3 1k
RH2 high hold2 1k
RH1 0 hold1 1k
RH0 0 hold0 1k
XBALUN rfp rfn bench_balun_quiet

* OUTPUT TERMINATIONS AND PADS
XLOAD vterm outp outn bench_load

XDUT vdd 0 rfp rfn outp outn en clk dl0 dl1 dl2 ibias ready
+ hold4 hold3 hold2 hold1 hold0 wairx

.control
save i(vvdd) i(vvterm) v(ibias) v(ready)
tran 10p 200n
let idd = -i(vvdd)-i(vvterm)
meas tran idd_avg avg idd from=100n to=200n
meas tran ibias_min min v(ibias) from=100n to=200n
meas tran ibias_max max v(ibias) from=100n to=200n
meas tran ready_max max v(ready) from=10n to=200n
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"
echo "ibias_min_v = $&ibias_min"
echo "ibias_max_v = $&ibias_max"
echo "ready_max_v = $&ready_max"
.endc

.end
