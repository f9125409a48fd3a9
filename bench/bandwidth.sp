wairx bandwidth: detector output to buffer output, slow mode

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

* Sequencer outputs held static: biased, slow pole in force
RSEQB high seq_bias 1k
RSEQF 0 seq_fast 1k
RSEQR high seq_ready 1k

* INPUT BALUN, NO CARRIER
XBALUN rfp rfn bench_balun_quiet

* OUTPUT TERMINATIONS AND PADS
XLOAD vterm outp outn bench_load

XDUT vdd 0 rfp rfn outp outn en clk dl0 dl1 dl2 ibias ready
+ clkg seq_bias seq_fast seq_ready wairx_core

* AC INJECTION AT THE DETECTOR OUTPUTS
* Opposite currents into DOUT and DREF; the figure is a ratio of node voltages,
* so the detector's own output impedance stays in place as the source.
IINJP 0 xdut.dref dc 0 ac 10u
IINJN xdut.dout 0 dc 0 ac 10u

.control
ac dec 40 10meg 30g
let gain = abs((v(outp)-v(outn))/(v(xdut.dref)-v(xdut.dout)))
let gain_db = db(gain)
meas ac gain_ref_db find gain_db at=100meg
let target = gain_ref_db - 3
meas ac bw_hz when gain_db=target fall=last
let bw_ghz = bw_hz/1e9
let gain_buf = abs((v(xdut.o4p)-v(xdut.o4n))/(v(xdut.dref)-v(xdut.dout)))
meas ac gain_buf_ref find gain_buf at=100meg
echo "bw_ghz = $&bw_ghz"
echo "gain_ref_db = $&gain_ref_db"
echo "gain_to_buffer_input = $&gain_buf_ref"
.endc

.end
