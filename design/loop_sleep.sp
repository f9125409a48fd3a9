wairx offset loop: wake from the power-down state after a short and a long sleep

.include bench/fixtures.spice
.include ip/wairx_amp.spice
.include design/det_level.spice
.option method=gear reltol=1e-4

.param step=0.052
.param bitrate=5e9
.param tbit={1/bitrate}
.param tdata=0.2n
.param sleep=12n
.param hold=48n
.param t_sleep=100n
.param t_wake={t_sleep+sleep}
.param t_stop={t_wake+130n}
.csparam t_data={tdata}
.csparam t_bit={tbit}
.csparam t_sleep={t_sleep}
.csparam t_wake={t_wake}
.csparam t_stop={t_stop}

* SUPPLIES AND BIAS
VVDD vdd 0 {vdd}
VVTERM vterm 0 {vterm}
VBENCH vbench 0 {vdd}
XIBIAS vdd vbench ibias bench_ibias

* BIAS_ON AND FAST AS THE SEQUENCER DRIVES THEM
* Both rise together and FAST falls one hold later; a first wake centres the
* loop, then the part sleeps and wakes again.
VBIASON bias_in 0 pwl(0 0 2n 0 2.05n {vdd} {t_sleep} {vdd} {t_sleep+50p} 0 {t_wake} 0 {t_wake+50p} {vdd})
RBIASON bias_in bias_on 1k
VFAST fastin 0 pwl(0 0 2n 0 2.05n {vdd} {2n+hold} {vdd} {2n+hold+50p} 0 {t_wake} 0 {t_wake+50p} {vdd} {t_wake+hold} {vdd} {t_wake+hold+50p} 0)
RFAST fastin fast 100
XBIAS vdd 0 ibias bias_on bias_off vbn vbp wairx_bias

* PRBS7 DATA, x^7 + x^6 + 1, from the all-ones state
VBIT bitclk 0 pulse(0 1 {tdata} 2p 2p {0.5*tbit-2p} {tbit})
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
.model bench_dac dac_bridge(out_low=0 out_high=1 t_rise={0.2*tbit} t_fall={0.2*tbit})

* DETECTOR STAND-IN
BDOUT dsrc 0 v={vdd - det_drop - step*v(data)}
RDOUT dsrc dout 1.9k
VDREF rsrc 0 {vdd - det_drop}
RDREF rsrc dref 1.9k

* AMPLIFIER WITH ITS LOOP CLOSED
XAMP vdd 0 dref dout outp outn o4p o4n o4p o4n fast vbn vbp bias_on bias_off wairx_amp
XLOAD vterm outp outn bench_load

.control
save v(outp) v(outn) v(data) v(xamp.xdcoc.fp) v(xamp.xdcoc.fn) v(vbn) v(vbp)
tran 5p $&t_stop 0 5p

* STATE AT THE END OF THE SLEEP
meas tran fp_end find v(xamp.xdcoc.fp) at=$&t_wake
meas tran fn_end find v(xamp.xdcoc.fn) at=$&t_wake
meas tran vbn_end find v(vbn) at=$&t_wake
meas tran vbp_end find v(vbp) at=$&t_wake
let sleep_filter_mv = 1e3*(fp_end - fn_end)
let sleep_filter_cm_v = 0.5*(fp_end + fn_end)
let sleep_vbn_mv = 1e3*vbn_end
let sleep_vbp_v = vbp_end
echo "sleep_filter_mv = $&sleep_filter_mv"
echo "sleep_filter_cm_v = $&sleep_filter_cm_v"
echo "sleep_vbn_mv = $&sleep_vbn_mv"
echo "sleep_vbp_v = $&sleep_vbp_v"

linearize v(outp) v(outn) v(data)
let vd = v(outp) - v(outn)
let sent = v(data)
let dt = time[1] - time[0]
let nbits = floor((t_stop - t_data)/t_bit) - 3

* SENT BITS FROM THE SECOND WAKE
let first = floor((t_wake - t_data)/t_bit)
let count = nbits - first
let bits = vector(count)
let k = 0
while k < count
  let index = floor((t_data + (first + k + 0.5)*t_bit)/dt + 0.5)
  let bits[k] = sent[index] gt 0.5
  let k = k + 1
end

* LATENCY BY CORRELATION OVER THE LAST 127 BITS
let best = -1e9
let latency = 0
let delay = 0
while delay le 0.6e-9
  let score = 0
  let k = count - 130
  while k < count - 3
    let index = floor((t_data + (first + k + 0.5)*t_bit + delay)/dt + 0.5)
    let score = score + vd[index]*(2*bits[k] - 1)
    let k = k + 1
  end
  if score > best
    let best = score
    let latency = delay
  end
  let delay = delay + 25e-12
end

let samples = vector(count)
let k = 0
while k < count - 3
  let index = floor((t_data + (first + k + 0.5)*t_bit + latency)/dt + 0.5)
  let samples[k] = vd[index]
  let k = k + 1
end
let usable = count - 3

* WAKE: FIRST BIT AFTER WHICH EVERY BIT IS RIGHT AND EVERY WINDOW CENTRED
let good = usable
let k = usable - 1
let stop_scan = 0
while k ge 0
  if stop_scan = 0
    let wrong = (samples[k] gt 0) ne bits[k]
    if wrong
      let stop_scan = 1
    end
    if stop_scan = 0
      if k le usable - 32
        let high = 0
        let nhigh = 0
        let low = 0
        let nlow = 0
        let j = k
        while j < k + 32
          if bits[j] > 0.5
            let high = high + samples[j]
            let nhigh = nhigh + 1
          else
            let low = low + samples[j]
            let nlow = nlow + 1
          end
          let j = j + 1
        end
        let high = high/nhigh
        let low = low/nlow
        if abs(0.5*(high + low)) > 0.1*(high - low)
          let stop_scan = 1
        end
      end
    end
    if stop_scan = 0
      let good = k
    end
  end
  let k = k - 1
end
let wake_ns = ((first + good + 0.5)*t_bit + t_data + latency - t_wake)*1e9
echo "wake_ns = $&wake_ns"
.endc
.end
