wairx powerdown: supply current with EN low and the clock running

.include bench/fixtures.spice
.include ip/wairx_amp.spice
.include ip/wairx_core.spice
.include build/flow/wairx_seq.spice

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

* RECEIVER
* The sequencer is the flow's routed gate-level netlist in kit cells, so that
* their leakage counts. make flow builds it.
XCORE vdd 0 rfp rfn outp outn en clk dl0 dl1 dl2 ibias ready
+ clkg seq_bias seq_fast seq_ready wairx_core
XSEQ clkg en hold4 hold3 hold2 hold1 hold0 seq_bias seq_fast seq_ready vdd 0 wairx_seq

.control
save i(vvdd) i(vvterm) v(ibias) v(ready) v(clkg) v(seq_bias) v(seq_fast) v(seq_ready)
* Steps of up to 100 ps: the gate-level sequencer's transistors made 10 ps
* steps cost four times the CPU for 0.5% of the figure.
tran 100p 200n
let idd = -i(vvdd)-i(vvterm)
meas tran idd_avg avg idd from=100n to=200n
meas tran ibias_min min v(ibias) from=100n to=200n
meas tran ibias_max max v(ibias) from=100n to=200n
meas tran ready_max max v(ready) from=10n to=200n
meas tran clkg_min min v(clkg) from=10n to=200n
meas tran seq_bias_max max v(seq_bias) from=10n to=200n
meas tran seq_fast_max max v(seq_fast) from=10n to=200n
meas tran seq_ready_max max v(seq_ready) from=10n to=200n
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"
echo "ibias_min_v = $&ibias_min"
echo "ibias_max_v = $&ibias_max"
echo "ready_max_v = $&ready_max"
echo "clkg_min_v = $&clkg_min"
echo "seq_bias_max_v = $&seq_bias_max"
echo "seq_fast_max_v = $&seq_fast_max"
echo "seq_ready_max_v = $&seq_ready_max"
rusage all
.endc

.end
