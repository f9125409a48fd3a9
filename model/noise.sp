wairx model noise: output noise of the closed chain in slow mode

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
XAMP vdd 0 inp dout outp outn o4p o4n o4p o4n fast vbn vbp bias_on bias_off wairx_amp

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

* GAIN FROM THE PAIR'S INPUT, LOOP CLOSED
alter vtest ac = 1
ac dec 20 100k 50g
let gain = abs((v(outp)-v(outn))/(v(inp)-v(dout)))
wrdata gain.dat gain

* NOISE AT THE OUTPUT
* The same sweep as the gain, so that the two share their frequencies.
noise v(outp,outn) vtest dec 20 100k 50g
setplot noise1
wrdata noise.dat onoise_spectrum
echo "noise = done"
.endc

.end
