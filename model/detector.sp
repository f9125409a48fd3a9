wairx model detector: step and pole with gain1 and gain2 as load

.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/fixtures.spice

* SUPPLIES AND BIAS
VVDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
XIBIAS vdd vbench ibias bench_ibias
VHIGH high 0 {vdd}
RBIASON high bias_on 1k
XBIAS vdd 0 ibias bias_on bias_off vbn vbp wairx_bias

* ENVELOPE AND GENERATOR
* An isolated "1", then steady carrier, each keyed over a fifth of a bit
VDATA data 0 pwl(@DATA@)
VAMP amp 0 dc 0.16
BGEN gen 0 v=v(amp)*v(data)*sin(2*pi*50e9*time)
VCAL gen gencal dc 0 ac 1
RGEN gencal primin 50
VPROBE primin prim 0
LPRI prim pri_r 150p
RPRI pri_r 0 3.93
LSEC rfp sec_r 150p
RSEC sec_r rfn 3.93
KBALUN LPRI LSEC 0.82

* DETECTOR WITH GAIN1 AS LOAD, GAIN2 BEHIND IT
RDL0 0 dl0 1k
RDL1 0 dl1 1k
RDL2 0 dl2 1k
XDET vdd 0 rfp rfn dout dref dl0 dl1 dl2 vbn vbp bias_on bias_off wairx_det
XG1 vdd 0 dref dout o1p o1n vbn bias_off wairx_gain1
XG2 vdd 0 o1p o1n o2p o2n vbn bias_off wairx_gain2
XWDOUT dout 0 cparasitic c=1f
XWDREF dref 0 cparasitic c=1f
XWO1P o1p 0 cparasitic c=8f
XWO1N o1n 0 cparasitic c=8f
XWVBN vbn 0 cparasitic c=40f
XWVBP vbp 0 cparasitic c=10f

.control
* GENERATOR LEVEL, AS IN THE SHORT RUN
ac lin 1 50g 50g
let p_unit = real(v(prim)*conj(i(vprobe)))/2
let amp_set = sqrt(@POWER@/p_unit)
alter vamp dc = $&amp_set
alter vcal ac = 0
echo "amp_set = $&amp_set"

save v(dout) v(dref) v(data) v(prim) i(vprobe)
tran 0.5p @TEND@ 0 5p
let pin = v(prim)*i(vprobe)
let det = v(dref)-v(dout)
let data = v(data)
linearize det data pin
set wr_singlescale
set wr_vecnames
wrdata detector.dat det data pin
set cpu_seconds = `ps --no-headers -o times -p $$`
let cpu_min = $cpu_seconds/60
echo "detector_cpu_min = $&cpu_min"
rusage all
.endc

.end
