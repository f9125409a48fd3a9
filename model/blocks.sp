wairx model blocks: open-loop stages, buffer and loop paths

.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/fixtures.spice
.include @ROOT@/ip/wairx_amp.spice

* SUPPLIES AND BIAS
VVDD vdd 0 {vdd}
VVTERM vterm 0 {vterm}
VBENCH vbench 0 {vdd}
XIBIAS vdd vbench ibias bench_ibias
VHIGH high 0 {vdd}
RBIASON high bias_on 1k
XBIAS vdd 0 ibias bias_on bias_off vbn vbp wairx_bias

* DETECTOR, NO CARRIER
RDL0 0 dl0 1k
RDL1 0 dl1 1k
RDL2 0 dl2 1k
XBALUN rfp rfn bench_balun_quiet
XDET vdd 0 rfp rfn dout dref dl0 dl1 dl2 vbn vbp bias_on bias_off wairx_det

* AMPLIFIER INPUT
* The test source sits in series with DREF, so the detector stays the source
* impedance of every fit and of the noise.
VTEST inp dref dc 0 ac 0
VFAST fastin 0 0
RFAST fastin fast 1k
XAMP vdd 0 inp dout outp outn o4p o4n senp senn fast vbn vbp bias_on bias_off wairx_amp

* LOOP OPEN FOR THE DIFFERENCE
* The sense inputs sit on gain4's output common mode, so the loop carries its
* standing currents but no differential feedback.
RCMP o4p o4cm 1meg
RCMN o4n o4cm 1meg
VSENP senp o4cm dc 0 ac 0
VSENN senn o4cm dc 0 ac 0

* WIRE LOADS, AS IN THE CORE
XWDOUT dout 0 cparasitic c=1f
XWDREF dref 0 cparasitic c=1f
XWVBN vbn 0 cparasitic c=40f
XWVBP vbp 0 cparasitic c=10f
XWFAST fast 0 cparasitic c=10f

XLOAD vterm outp outn bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* OPERATING POINT
op
let out_cm = (v(outp)+v(outn))/2
print out_cm > op.txt

* DC TRANSFER OF EVERY STAGE, EACH WITH ITS NEXT AS LOAD
dc vtest -0.15 0.15 0.5m
let in = v(inp)-v(dref)
let o1 = v(xamp.o1p)-v(xamp.o1n)
let o2 = v(xamp.o2p)-v(xamp.o2n)
let o3 = v(xamp.o3p)-v(xamp.o3n)
let o4 = v(o4p)-v(o4n)
let out = v(outp)-v(outn)
wrdata dc.dat in o1 o2 o3 o4 out

* SMALL-SIGNAL RESPONSE
* Referred to the pair's input, as the bandwidth row is, because the test
* source moves DREF too at gigahertz.
alter vtest ac = 1
ac dec 20 10meg 100g
let in = v(inp)-v(dout)
let o1 = v(xamp.o1p)-v(xamp.o1n)
let o2 = v(xamp.o2p)-v(xamp.o2n)
let o3 = v(xamp.o3p)-v(xamp.o3n)
let o4 = v(o4p)-v(o4n)
let out = v(outp)-v(outn)
let h1 = abs(o1/in)
let h2 = abs(o2/o1)
let h3 = abs(o3/o2)
let h4 = abs(o4/o3)
let hb = abs(out/o4)
let ht = abs(out/in)
wrdata ac.dat h1 h2 h3 h4 hb ht
alter vtest ac = 0

* LOOP PATH, FEEDBACK PAIR'S RESPONSE AT GAIN1'S OUTPUT
alter vsenp ac = 0.5
alter vsenn acmag = 0.5
alter vsenn acphase = 180
alter vfast dc = @VDD@
ac dec 20 100 1g
let fb = (v(xamp.o1p)-v(xamp.o1n))/(v(senp)-v(senn))
let fb_mag = abs(fb)
let fb_phase = 180/pi*cph(fb)
wrdata loop_fast.dat fb_mag fb_phase
alter vfast dc = 0
ac dec 20 100 1g
let fb = (v(xamp.o1p)-v(xamp.o1n))/(v(senp)-v(senn))
let fb_mag = abs(fb)
let fb_phase = 180/pi*cph(fb)
wrdata loop_slow.dat fb_mag fb_phase
echo "blocks = done"
.endc

.end
