wairx offset loop: residue when FAST falls after a run of seven ones

.include bench/fixtures.spice
.include ip/wairx_amp.spice
.include design/det_level.spice
.option method=gear reltol=1e-4

.param step=0.052
.param bitrate=5e9
.param tbit={1/bitrate}
.param tdata=0.2n
* FAST falls one latency after the third run of seven ones ends
.param tfall={tdata + 2*127*tbit + 7*tbit + 0.15n}
.param tstop={tfall + 60n}
.csparam t_data={tdata}
.csparam t_bit={tbit}
.csparam t_fall={tfall}
.csparam t_stop={tstop}

* SUPPLIES AND BIAS
VVDD vdd 0 {vdd}
VVTERM vterm 0 {vterm}
VBENCH vbench 0 {vdd}
XIBIAS vdd vbench ibias bench_ibias
* BIAS_ON rises at 2 ns from power-down, as the sequencer raises it a few
* nanoseconds after EN, so that the filter starts empty as in the part.
VBIASON bias_in 0 pwl(0 0 2n 0 2.05n {vdd})
RBIASON bias_in bias_on 1k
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
* The detected envelope through the detector's output resistance; a "1" pulls
* DOUT below DREF by the step.
BDOUT dsrc 0 v={vdd - det_drop - step*v(data)}
RDOUT dsrc dout 1.9k
VDREF rsrc 0 {vdd - det_drop}
RDREF rsrc dref 1.9k

* AMPLIFIER WITH ITS LOOP CLOSED
VFAST fastin 0 pwl(0 {vdd} {tfall} {vdd} {tfall+30p} 0)
RFAST fastin fast 100
XAMP vdd 0 dref dout outp outn o4p o4n o4p o4n fast vbn vbp bias_on bias_off wairx_amp
XLOAD vterm outp outn bench_load

.control
save v(outp) v(outn) v(data)
tran 5p $&t_stop 0 5p
linearize v(outp) v(outn) v(data)
let vd = v(outp) - v(outn)
let sent = v(data)
let dt = time[1] - time[0]
let nbits = floor((t_stop - t_data)/t_bit) - 3

* SENT BITS
let bits = vector(nbits)
let k = 0
while k < nbits
  let index = floor((t_data + (k + 0.5)*t_bit)/dt + 0.5)
  let bits[k] = sent[index] gt 0.5
  let k = k + 1
end

* LATENCY BY CORRELATION
let best = -1e9
let latency = 0
let delay = 0
while delay le 0.6e-9
  let score = 0
  let k = 20
  while k < 147
    let index = floor((t_data + (k + 0.5)*t_bit + delay)/dt + 0.5)
    let score = score + vd[index]*(2*bits[k] - 1)
    let k = k + 1
  end
  if score > best
    let best = score
    let latency = delay
  end
  let delay = delay + 25e-12
end

* SAMPLES AT THE EYE CENTRE
let samples = vector(nbits)
let k = 0
while k < nbits
  let index = floor((t_data + (k + 0.5)*t_bit + latency)/dt + 0.5)
  let samples[k] = vd[index]
  let k = k + 1
end

* 32-BIT WINDOWS FROM ONE WINDOW BEFORE THE SWITCH ON
let first = floor((t_fall - latency - t_data)/t_bit)
let worst = 0
let worst_at = 0
let at_switch = 0
* The window that ends at the switch shows how far the fast mode has settled.
let start = first - 32
while start + 32 le nbits
  let high = 0
  let nhigh = 0
  let low = 0
  let nlow = 0
  let k = start
  while k < start + 32
    if bits[k] > 0.5
      let high = high + samples[k]
      let nhigh = nhigh + 1
    else
      let low = low + samples[k]
      let nlow = nlow + 1
    end
    let k = k + 1
  end
  let high = high/nhigh
  let low = low/nlow
  let ratio = 0.5*(high + low)/(high - low)
  if start = first - 32
    let before = ratio
  end
  if start = first
    let at_switch = ratio
  end
  if start ge first & abs(ratio) > abs(worst)
    let worst = ratio
    let worst_at = start
  end
  let start = start + 1
end
let residue_pct = 100*at_switch
let before_pct = 100*before
let worst_pct = 100*worst
let worst_after_ns = (worst_at - first)*t_bit*1e9
let latency_ps = latency*1e12
echo "before_switch_pct = $&before_pct"
echo "residue_pct = $&residue_pct"
echo "worst_window_pct = $&worst_pct"
echo "worst_after_ns = $&worst_after_ns"
echo "latency_ps = $&latency_ps"
.endc
.end
