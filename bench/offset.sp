wairx offset: output offset with the loop closed, slow mode, no carrier

.include bench/fixtures.spice
.include ip/wairx_amp.spice
.include ip/wairx_core.spice

* SUPPLIES AND STATIC PINS
VVDD vdd 0 {vdd}
VVTERM vterm 0 {vterm}
VBENCH vbench 0 {vdd}
XIBIAS vdd vbench ibias bench_ibias
VHIGH high 0 {vdd}
REN high en 1k
RCLK 0 clk 1k
RDL0 0 dl0 1k
RDL1 0 dl1 1k
RDL2 0 dl2 1k
RSEQB high seq_bias 1k
RSEQF 0 seq_fast 1k
RSEQR high seq_ready 1k

* INPUT BALUN, NO CARRIER
XBALUN rfp rfn bench_balun_quiet

* OUTPUT TERMINATIONS AND PADS
XLOAD vterm outp outn bench_load

XDUT vdd 0 rfp rfn outp outn en clk dl0 dl1 dl2 ibias ready
+ clkg seq_bias seq_fast seq_ready wairx_core

.control
op
let offset_mv = 1000*(v(outp)-v(outn))
let sense_mv = 1000*(v(xdut.o4p)-v(xdut.o4n))
let detector_mv = 1000*(v(xdut.dref)-v(xdut.dout))
echo "offset_mv = $&offset_mv"
echo "buffer_input_offset_mv = $&sense_mv"
echo "detector_offset_mv = $&detector_mv"
.endc

.end
