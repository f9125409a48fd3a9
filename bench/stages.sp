wairx gain stages in place: each stage's gain-bandwidth with its next stage as load

.include bench/fixtures.spice
.include ip/wairx_det.spice
.include ip/wairx_gain1.spice
.include ip/wairx_gain2.spice
.include ip/wairx_gain3.spice
.include ip/wairx_gain4.spice
.include ip/wairx_buf.spice
.include ip/wairx_dcoc.spice
.include ip/wairx_bias.spice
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

* SEQUENCER HELD: BIASED, SLOW POLE
RSEQB high seq_bias 1k
RSEQF 0 seq_fast 1k
RSEQR high seq_ready 1k

XBALUN rfp rfn bench_balun_quiet
XLOAD vterm outp outn bench_load

XDUT vdd 0 rfp rfn outp outn en clk dl0 dl1 dl2 ibias ready
+ clkg seq_bias seq_fast seq_ready wairx_core

* AC INJECTION AT THE DETECTOR OUTPUTS
IINJP 0 xdut.dref dc 0 ac 10u
IINJN xdut.dout 0 dc 0 ac 10u

.control
ac dec 40 10meg 30g

* STAGE RESPONSES
* Each stage's response is the ratio of its output to its input in place, so
* the next stage loads it and the stage ahead only drives it.
let v0 = v(xdut.dref)-v(xdut.dout)
let v1 = v(xdut.xamp.o1p)-v(xdut.xamp.o1n)
let v2 = v(xdut.xamp.o2p)-v(xdut.xamp.o2n)
let v3 = v(xdut.xamp.o3p)-v(xdut.xamp.o3n)
let v4 = v(xdut.o4p)-v(xdut.o4n)
let m1 = db(abs(v1/v0))
let m2 = db(abs(v2/v1))
let m3 = db(abs(v3/v2))
let m4 = db(abs(v4/v3))
meas ac db1 find m1 at=100meg
meas ac db2 find m2 at=100meg
meas ac db3 find m3 at=100meg
meas ac db4 find m4 at=100meg
let t1 = db1 - 3
let t2 = db2 - 3
let t3 = db3 - 3
let t4 = db4 - 3
meas ac f1 when m1=t1 fall=last
meas ac f2 when m2=t2 fall=last
meas ac f3 when m3=t3 fall=last
meas ac f4 when m4=t4 fall=last

* GAIN-BANDWIDTH
let gbw1_ghz = 10^(db1/20)*f1/1e9
let gbw2_ghz = 10^(db2/20)*f2/1e9
let gbw3_ghz = 10^(db3/20)*f3/1e9
let gbw4_ghz = 10^(db4/20)*f4/1e9
echo "gbw1_ghz = $&gbw1_ghz"
echo "gbw2_ghz = $&gbw2_ghz"
echo "gbw3_ghz = $&gbw3_ghz"
echo "gbw4_ghz = $&gbw4_ghz"
.endc
.end
