wairx chain: 50 GHz OOK PRBS7 through the whole receiver

.include bench/fixtures.spice
.include ip/wairx_amp.spice
.include ip/wairx_core.spice
.include ip/wairx.spice

.param bitrate=5e9
.param tdata={155/bitrate}
.csparam bit_rate={bitrate}

* SUPPLIES
VVDD vdd 0 {vdd}
VVTERM vterm 0 {vterm}
VBENCH vbench 0 {vdd}

XIBIAS vdd vbench ibias bench_ibias

* CLOCK, ENABLE AND STATIC PINS
VCLK clkin 0 pulse(0 {vdd} 0.7n 50p 50p 1.95n 4n)
RCLK clkin clk 50
* EN wakes the part once for the carrier calibration, sleeps it at 67.4 ns and
* wakes it again at 77.4 ns for the measured run.
VEN enin 0 pwl(0 0 2n 0 2.05n {vdd} 67.4n {vdd} 67.45n 0 77.4n 0 77.45n {vdd})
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

* PRBS7 DATA, x^7 + x^6 + 1
* Starting 155 bits late puts a run of seven ones at 132.4 to 133.8 ns at
* 5 Gb/s, where FAST falls after the second wake, the worst moment for the
* switch to the slow pole.
VBIT bitclk 0 pulse(0 1 {tdata} 2p 2p {0.5/bitrate-2p} {1/bitrate})
ABIT [bitclk] [dbitclk] bench_adc
AFB [dq6 dq7] dfb bench_xor
AQ1 dfb dbitclk null null dq1 null bench_dff
AQ2 dq1 dbitclk null null dq2 null bench_dff
AQ3 dq2 dbitclk null null dq3 null bench_dff
AQ4 dq3 dbitclk null null dq4 null bench_dff
AQ5 dq4 dbitclk null null dq5 null bench_dff
AQ6 dq5 dbitclk null null dq6 null bench_dff
AQ7 dq6 dbitclk null null dq7 null bench_dff
ADATA [dq7] [data] bench_dac
.model bench_adc adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bench_xor d_xor(rise_delay=1p fall_delay=1p)
.model bench_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model bench_dac dac_bridge(out_low=0 out_high=1 t_rise={0.2/bitrate} t_fall={0.2/bitrate})

* GENERATOR AND BALUN
* VAMP is set from the calibration. VRAMP brings the carrier up over 0.5 ns,
* because a full carrier at the first time point stops the transient.
VAMP amp 0 dc 0.16
VRAMP ramp 0 pwl(0 0 0.5n 0 1n 1)
BGEN gen 0 v=v(amp)*v(ramp)*v(data)*sin(2*pi*50e9*time)
RGEN gen primin 50
VPROBE primin prim 0
LPRI prim pri_r 150p
RPRI pri_r 0 3.93
LSEC rfp sec_r 150p
RSEC sec_r rfn 3.93
KBALUN LPRI LSEC 0.82

* OUTPUT TERMINATIONS AND PADS
XLOAD vterm outp outn bench_load

* DEVICE UNDER TEST
XDUT vdd 0 rfp rfn outp outn en clk dl0 dl1 dl2 ibias ready
+ hold4 hold3 hold2 hold1 hold0 wairx

.control
save v(outp) v(outn) v(en) v(data) v(prim) i(vprobe) v(vdd) v(vterm) i(vvdd) i(vvterm) v(ready)
+ v(xdut.xcore.dout) v(xdut.xcore.dref) v(xdut.xcore.o4p) v(xdut.xcore.o4n)
+ v(xdut.xcore.fast) v(xdut.xcore.bias_on)

* CALIBRATION, BIASED
* The run stops at 67.4 ns to set the generator from the power over the middle
* half of the "1" bits of one whole PRBS period from 42 ns, the measure the
* post script applies to the last period. The detector's input settles within
* about 35 ns of EN at ss_cold, so the period starts 40 ns after EN. A reset would reload the
* sequencer's co-simulation, which cannot run twice in one process.
stop when time > 67.4n
tran 1p 212.4n
linearize v(prim) i(vprobe) v(data)
let pin = v(prim)*i(vprobe)
let bit_phase = time*bit_rate - floor(time*bit_rate)
let in_period = (time ge 42e-9)*(time le 42e-9 + 127/bit_rate)
let in_window = in_period*(bit_phase ge 0.25)*(bit_phase le 0.75)*(v(data) gt 0.99)
let pcal = mean(pin*in_window)/mean(in_window)
if pcal <= 0
  echo "chain: calibration run delivered no power"
  quit 1
end
let amp_cal = 0.16*sqrt(1.5849e-5/pcal)
echo "amp_cal = $&amp_cal"
alter vamp dc = $&amp_cal
setplot tran1
delete all
resume

* FIGURES FROM THE SECOND WAKE
meas tran fast_fall when v(xdut.xcore.fast)=0.6 fall=last
let fast_fall_ns = fast_fall*1e9
echo "fast_fall_ns = $&fast_fall_ns"
echo "t_start=72e-9" > chain.par
let pin = v(prim)*i(vprobe)
let psup = -v(vdd)*i(vvdd)-v(vterm)*i(vvterm)
linearize v(outp) v(outn) v(en) v(data) pin psup
let outp = v(outp)
let outn = v(outn)
let en = v(en)
let data = v(data)
set wr_singlescale
set wr_vecnames
wrdata chain.dat outp outn en data pin psup
.endc

.end
