wairx model reference: a short transistor run of the receiver at 5 Gb/s

.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/fixtures.spice
.include @ROOT@/ip/wairx_amp.spice

* SUPPLIES AND BIAS
VVDD vddsrc 0 {vdd}
RVDD vddsrc vdd 10m
VVTERM vterm 0 {vterm}
VBENCH vbench 0 {vdd}
XIBIAS vdd vbench ibias bench_ibias
VHIGH high 0 {vdd}
RBIASON high bias_on 1k

* FAST FROM THE START, FALLING AT @TFAST@ S
VFAST fastin 0 pwl(0 {vdd} @TFAST@ {vdd} {@TFAST@+30p} 0)
RFAST fastin fast 1k

* DATA AND GENERATOR
* The carrier is keyed on over 0.5 ns ahead of the first bit, because a carrier
* switched on at once stops the transient.
VDATA data 0 pwl(@DATA@)
VKEY key 0 pwl(0 0 @TKEY@ 0 {@TKEY@+0.5n} 1)
VAMP amp 0 dc 0.16
BGEN gen 0 v=v(amp)*v(key)*v(data)*sin(2*pi*50e9*time)
VCAL gen gencal dc 0 ac 1
RGEN gencal primin 50
VPROBE primin prim 0
LPRI prim pri_r 150p
RPRI pri_r 0 3.93
LSEC rfp sec_r 150p
RSEC sec_r rfn 3.93
KBALUN LPRI LSEC 0.82

* CENTRING AHEAD OF THE CARRIER
* The operating point is found with the carrier's mean already at the
* amplifier's input, so that the loop starts centred; the shift falls as the
* carrier rises and is zero from the first bit on.
VSHIFT shifted dref pwl(0 @SHIFT@ @TKEY@ @SHIFT@ {@TKEY@+0.5n} 0)

* RECEIVER, AS IN THE CORE
RDL0 0 dl0 1k
RDL1 0 dl1 1k
RDL2 0 dl2 1k
XBIAS vdd 0 ibias bias_on bias_off vbn vbp wairx_bias
XDET vdd 0 rfp rfn dout dref dl0 dl1 dl2 vbn vbp bias_on bias_off wairx_det
XAMP vdd 0 shifted dout outp outn o4p o4n o4p o4n fast vbn vbp bias_on bias_off wairx_amp
XWDOUT dout 0 cparasitic c=1f
XWDREF dref 0 cparasitic c=1f
XWVBN vbn 0 cparasitic c=40f
XWVBP vbp 0 cparasitic c=10f
XWFAST fast 0 cparasitic c=10f
XWBIASON bias_on 0 cparasitic c=20f
XWBIASOFF bias_off 0 cparasitic c=20f

XLOAD vterm outp outn bench_load

* 1 pA/V from every node to ground, which the operating point needed at ss_cold
.option rshunt=1e12

.control
* GENERATOR LEVEL
* The delivered power is set from the small-signal input admittance at 50 GHz;
* the transient's own delivered power is measured as well and reported.
ac lin 1 50g 50g
let p_unit = real(v(prim)*conj(i(vprobe)))/2
let amp_set = sqrt(@POWER@/p_unit)
alter vamp dc = $&amp_set
alter vcal ac = 0
echo "amp_set = $&amp_set"

save v(outp) v(outn) v(dout) v(dref) v(prim) i(vprobe) v(data)
option method=trap
set xtrtol=7
tran 1p @TEND@ 0 10p
let pin = v(prim)*i(vprobe)
let det = v(dref)-v(dout)
let outp = v(outp)
let outn = v(outn)
let data = v(data)
linearize outp outn det data pin
set wr_singlescale
set wr_vecnames
wrdata short.dat outp outn det data pin
set cpu_seconds = `ps --no-headers -o times -p $$`
let cpu_min = $cpu_seconds/60
echo "short_cpu_min = $&cpu_min"
rusage all
.endc

.end
