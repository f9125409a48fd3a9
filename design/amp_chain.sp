wairx amplifier in the core: stage gains, bandwidths, tail headroom and power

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

* SEQUENCER HELD: BIASED, SLOW POLE
RSEQB high seq_bias 1k
RSEQF 0 seq_fast 1k
RSEQR high seq_ready 1k

XBALUN rfp rfn bench_balun_quiet
XLOAD vterm outp outn bench_load

XDUT vdd 0 rfp rfn outp outn en clk dl0 dl1 dl2 ibias ready
+ clkg seq_bias seq_fast seq_ready wairx_core

* AC INJECTION AT THE DETECTOR OUTPUTS
* As in bench/bandwidth.sp: every figure is a ratio of node voltages.
IINJP 0 xdut.dref dc 0 ac 10u
IINJN xdut.dout 0 dc 0 ac 10u

.control
op

* TAILS AT BALANCE
let gain1_tail_vds_mv = v(xdut.xamp.xg1.tail)*1e3
let gain2_tail_vds_mv = v(xdut.xamp.xg2.tail)*1e3
let gain3_tail_vds_mv = v(xdut.xamp.xg3.tail)*1e3
let gain4_tail_vds_mv = v(xdut.xamp.xg4.tail)*1e3
let buffer_tail_vds_mv = v(xdut.xamp.xbuf.srca)*1e3
let gain1_tail_vdsat_mv = @n.xdut.xamp.xg1.xtail.nsg13_lv_nmos[vdss]*1e3
let gain2_tail_vdsat_mv = @n.xdut.xamp.xg2.xtail.nsg13_lv_nmos[vdss]*1e3
let gain3_tail_vdsat_mv = @n.xdut.xamp.xg3.xtail.nsg13_lv_nmos[vdss]*1e3
let gain4_tail_vdsat_mv = @n.xdut.xamp.xg4.xtail.nsg13_lv_nmos[vdss]*1e3
let buffer_tail_vdsat_mv = @n.xdut.xamp.xbuf.xtla.nsg13_lv_nmos[vdss]*1e3
echo "gain1_tail_vds_mv = $&gain1_tail_vds_mv"
echo "gain2_tail_vds_mv = $&gain2_tail_vds_mv"
echo "gain3_tail_vds_mv = $&gain3_tail_vds_mv"
echo "gain4_tail_vds_mv = $&gain4_tail_vds_mv"
echo "buffer_tail_vds_mv = $&buffer_tail_vds_mv"
echo "gain1_tail_vdsat_mv = $&gain1_tail_vdsat_mv"
echo "gain2_tail_vdsat_mv = $&gain2_tail_vdsat_mv"
echo "gain3_tail_vdsat_mv = $&gain3_tail_vdsat_mv"
echo "gain4_tail_vdsat_mv = $&gain4_tail_vdsat_mv"
echo "buffer_tail_vdsat_mv = $&buffer_tail_vdsat_mv"

* OUTPUT COMMON MODE BELOW VDD
let gain1_drop_mv = (v(vdd) - (v(xdut.xamp.o1p)+v(xdut.xamp.o1n))/2)*1e3
let gain2_drop_mv = (v(vdd) - (v(xdut.xamp.o2p)+v(xdut.xamp.o2n))/2)*1e3
let gain3_drop_mv = (v(vdd) - (v(xdut.xamp.o3p)+v(xdut.xamp.o3n))/2)*1e3
let gain4_drop_mv = (v(vdd) - (v(xdut.o4p)+v(xdut.o4n))/2)*1e3
let dout_drop_mv = (v(vdd) - v(xdut.dout))*1e3
echo "gain1_drop_mv = $&gain1_drop_mv"
echo "gain2_drop_mv = $&gain2_drop_mv"
echo "gain3_drop_mv = $&gain3_drop_mv"
echo "gain4_drop_mv = $&gain4_drop_mv"
echo "dout_drop_mv = $&dout_drop_mv"

* POWER OF THE FOUR STAGES AND THE BUFFER
* Each stage's supply current is its header's.
let gain1_ma = abs(@n.xdut.xamp.xg1.xhead.nsg13_lv_pmos[ids])*1e3
let gain2_ma = abs(@n.xdut.xamp.xg2.xhead.nsg13_lv_pmos[ids])*1e3
let gain3_ma = abs(@n.xdut.xamp.xg3.xhead.nsg13_lv_pmos[ids])*1e3
let gain4_ma = abs(@n.xdut.xamp.xg4.xhead.nsg13_lv_pmos[ids])*1e3
let buffer_ma = -i(vvterm)*1e3
let stages_ma = gain1_ma + gain2_ma + gain3_ma + gain4_ma
let amp_power_mw = v(vdd)*stages_ma + v(vterm)*buffer_ma
let part_power_mw = -v(vdd)*i(vvdd)*1e3 + v(vterm)*buffer_ma
echo "gain1_ma = $&gain1_ma"
echo "gain2_ma = $&gain2_ma"
echo "gain3_ma = $&gain3_ma"
echo "gain4_ma = $&gain4_ma"
echo "buffer_ma = $&buffer_ma"
echo "amp_power_mw = $&amp_power_mw"
echo "part_power_mw = $&part_power_mw"

ac dec 40 10meg 30g

* STAGE RESPONSES
let vin = v(xdut.dref)-v(xdut.dout)
let v1 = v(xdut.xamp.o1p)-v(xdut.xamp.o1n)
let v2 = v(xdut.xamp.o2p)-v(xdut.xamp.o2n)
let v3 = v(xdut.xamp.o3p)-v(xdut.xamp.o3n)
let v4 = v(xdut.o4p)-v(xdut.o4n)
let vout = v(outp)-v(outn)
let m1 = db(abs(v1/vin))
let m2 = db(abs(v2/v1))
let m3 = db(abs(v3/v2))
let m4 = db(abs(v4/v3))
let mbuf = db(abs(vout/v4))
let ma = db(abs(v4/vin))
let mall = db(abs(vout/vin))
meas ac db1 find m1 at=100meg
meas ac db2 find m2 at=100meg
meas ac db3 find m3 at=100meg
meas ac db4 find m4 at=100meg
meas ac dbbuf find mbuf at=100meg
meas ac dba find ma at=100meg
meas ac dball find mall at=100meg
let t1 = db1 - 3
let t2 = db2 - 3
let t3 = db3 - 3
let t4 = db4 - 3
let tall = dball - 3
meas ac f1 when m1=t1 fall=last
meas ac f2 when m2=t2 fall=last
meas ac f3 when m3=t3 fall=last
meas ac f4 when m4=t4 fall=last
meas ac fall when mall=tall fall=last
meas ac pall max mall

let gain1_gain = 10^(db1/20)
let gain2_gain = 10^(db2/20)
let gain3_gain = 10^(db3/20)
let gain4_gain = 10^(db4/20)
let a_gain = 10^(dba/20)
let g234 = gain2_gain*gain3_gain*gain4_gain
let buffer_gain_chain = 10^(dbbuf/20)/2
let gain1_bw_ghz = f1/1e9
let gain2_bw_ghz = f2/1e9
let gain3_bw_ghz = f3/1e9
let gain4_bw_ghz = f4/1e9
let chain_bw_ghz = fall/1e9
let chain_peak_db = pall - dball
echo "a_gain = $&a_gain"
echo "gain1_gain = $&gain1_gain"
echo "gain2_gain = $&gain2_gain"
echo "gain3_gain = $&gain3_gain"
echo "gain4_gain = $&gain4_gain"
echo "g234 = $&g234"
echo "buffer_gain_chain = $&buffer_gain_chain"
echo "gain1_bw_ghz = $&gain1_bw_ghz"
echo "gain2_bw_ghz = $&gain2_bw_ghz"
echo "gain3_bw_ghz = $&gain3_bw_ghz"
echo "gain4_bw_ghz = $&gain4_bw_ghz"
echo "chain_bw_ghz = $&chain_bw_ghz"
echo "chain_peak_db = $&chain_peak_db"
.endc
.end
