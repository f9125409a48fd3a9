wairx chain: 50 GHz OOK PRBS7 through the whole receiver

.include bench/fixtures.spice
.include ip/wairx_amp.spice
.include ip/wairx_core.spice
.include ip/wairx.spice

.param bitrate=5e9
.csparam bit_rate={bitrate}

* TIMELINE
* EN wakes the part for the carrier calibration, sleeps it at 41.4 ns and wakes
* it again at 53.4 ns for the measured run, which ends 126 ns later, so that a
* whole PRBS period of decisions follows EN + 100 ns. The second wake keeps its
* phase to CLK (0.7 ns after a rising edge), so the synchroniser sees it as
* before.
.param t_sleep=41.4n
.param t_wake=53.4n
.param t_end={t_wake+126n}
.param t_window=6.4n                  ; calibration window before the sleep
.param t_key={t_sleep-t_window-2.5n}
.csparam t_sleep={t_sleep}
.csparam t_window={t_window}
.csparam t_wake={t_wake}
.csparam t_end={t_end}
.param t_ones={t_wake+53.4n}          ; first of the run of seven ones
.param t_pattern={t_ones-(126+127*floor((t_ones-126/bitrate-2n)*bitrate/127))/bitrate}

* SUPPLIES
* The supply reaches VDD through 10 mohm (0.3 mV at 30 mA): with the drawn
* stages' extracted netlists an ideal source straight on the core stalled the
* trapezoidal rule in its first femtoseconds at most corners.
VVDD vddsrc 0 {vdd}
RVDD vddsrc vdd 10m
VVTERM vterm 0 {vterm}
VBENCH vbsrc 0 {vdd}
RBENCH vbsrc vbench 10

XIBIAS vdd vbench ibias bench_ibias

* CLOCK, ENABLE AND STATIC PINS
VCLK clkin 0 pulse(0 {vdd} 0.7n 50p 50p 1.95n 4n)
RCLK clkin clk 50
VEN enin 0 pwl(0 0 2n 0 2.05n {vdd} {t_sleep} {vdd} {t_sleep+50p} 0 {t_wake} 0 {t_wake+50p} {vdd})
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
* The pattern starts from all ones at t_pattern, whole PRBS periods before its
* run of seven ones at t_ones and as early after 2 ns as that allows: 5.4 ns at
* 5 Gb/s. The ones then last from 106.8 to 108.2 ns, and FAST, which falls at
* 107.9 ns after the second wake, leaves the fast pole in the sixth of them.
* The bit clock is a NAND ring in the event domain, started once by VGO, so
* that no analog clock edge breaks the time step every half bit. Its first
* rising edge falls 2 ps after t_pattern, as the bridged pulse source's did.
VGO go 0 pwl(0 0 {t_pattern-1/bitrate} 0 {t_pattern-1/bitrate+2p} 1)
AGO [go] [dgo] bench_adc
ACLK [dgo dbitclk] dbitclk bench_ring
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
.model bench_ring d_nand(rise_delay={0.5/bitrate} fall_delay={0.5/bitrate})
.model bench_xor d_xor(rise_delay=1p fall_delay=1p)
.model bench_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model bench_dac dac_bridge(out_low=0 out_high=1 t_rise={0.2/bitrate} t_fall={0.2/bitrate})

* GENERATOR AND BALUN
* VAMP is set from the calibration. The carrier is keyed on 2.5 ns before the
* calibration's window and 4 ns after the second wake, each time over 0.5 ns,
* because a carrier switched on at once stops the transient. It is off in the
* first bias settling, in the sleep and until about 2 ns before the supply
* current rises (6.6 ns after EN at tt), where nothing is measured and a 50 GHz
* carrier costs ten times the time points.
VAMP amp 0 dc 0.16
VKEY key 0 pwl(0 0 {t_key} 0 {t_key+0.5n} 1 {t_sleep} 1 {t_sleep+0.5n} 0 {t_wake+4n} 0 {t_wake+4.5n} 1)
BGEN gen 0 v=v(amp)*v(key)*v(data)*sin(2*pi*50e9*time)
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
save v(outp) v(outn) v(en) v(data) v(prim) i(vprobe) v(vdd) v(vterm) i(vvdd) i(vvterm)
+ v(xdut.xcore.fast) v(xdut.xcore.xamp.xdcoc.fp) v(xdut.xcore.xamp.xdcoc.fn)
+ v(xdut.xcore.vbn) v(xdut.xcore.vbp)

* TIME STEP
* The trapezoidal rule takes 40% fewer iterations than gear for the same eye.
* Any XSPICE device makes ngspice cut trtol to 1 for the whole circuit; at
* 7 the swing and the delivered power stay within 0.9% and 0.06 dB of gear at
* 2, while at 15 the swing moved 2.3% and the delivered power 0.18 dB. The
* ceiling binds only while the carrier is off.
option method=trap
set xtrtol=7

* 1 pA/V from every node to ground, which the start needed on some netlists
option rshunt=1e12

* CALIBRATION, BIASED
* The run stops at t_sleep to set the generator from the power over the middle
* half of the "1" bits of the t_window that ends there, the measure the post
* script applies to the last whole period. That window starts at 35 ns, about
* 33 ns after EN, when the bias lines (about 24 ns after EN at every corner)
* and the detector's input behind them have settled, and 2.5 ns after the
* carrier's key. The power of a "1" hardly depends on the bits around it,
* because the balun's time constants are a few picoseconds. The power is
* formed on the simulator's own points before it goes onto the grid, as the
* post script's waveform is, because the product of two interpolated waves
* differs by about 0.1 dB at these steps. A reset would reload the
* sequencer's co-simulation, which cannot run twice in one process.
stop when time > $&t_sleep
tran 1p $&t_end 0 10p
let pin = v(prim)*i(vprobe)
linearize pin v(data)
let bit_phase = time*bit_rate - floor(time*bit_rate)
let in_period = (time ge t_sleep - t_window)*(time le t_sleep)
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

* POWER-DOWN STATE AT THE END OF THE SLEEP
* The post script refuses the figures unless the sleep has reached the state
* that a long sleep leaves.
meas tran sleep_fp find v(xdut.xcore.xamp.xdcoc.fp) at=$&t_wake
meas tran sleep_fn find v(xdut.xcore.xamp.xdcoc.fn) at=$&t_wake
meas tran sleep_vbn find v(xdut.xcore.vbn) at=$&t_wake
meas tran sleep_vbp find v(xdut.xcore.vbp) at=$&t_wake
let sleep_filter_mv = (sleep_fp - sleep_fn)*1e3
let sleep_filter_cm_v = (sleep_fp + sleep_fn)/2
let sleep_vbn_mv = sleep_vbn*1e3
let sleep_vbp_v = sleep_vbp
echo "sleep_filter_mv = $&sleep_filter_mv"
echo "sleep_filter_cm_v = $&sleep_filter_cm_v"
echo "sleep_vbn_mv = $&sleep_vbn_mv"
echo "sleep_vbp_v = $&sleep_vbp_v"

* FIGURES FROM THE SECOND WAKE
meas tran fast_fall when v(xdut.xcore.fast)=0.6 fall=last
let fast_fall_ns = fast_fall*1e9
echo "fast_fall_ns = $&fast_fall_ns"
* The analysis starts in the sleep, where EN is low.
let t_start = t_wake - t_window
echo "t_start=$&t_start sleep_filter_mv=$&sleep_filter_mv sleep_filter_cm_v=$&sleep_filter_cm_v sleep_vbn_mv=$&sleep_vbn_mv sleep_vbp_v=$&sleep_vbp_v" > chain.par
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

* CPU TIME
* This ngspice's rusage reports wall time only, so the figure is read from ps.
set cpu_seconds = `ps --no-headers -o times -p $$`
let cpu_min = $cpu_seconds/60
echo "cpu_min = $&cpu_min"
rusage all
.endc

.end
