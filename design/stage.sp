gain2 with gain3 and gain4 as load
.option method=gear

* SUPPLIES
VDD2 VDD2 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0
VOFF BIAS_OFF 0 0

* BIAS
IREF VDDL VBN 100u
XREF VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1

* SOURCE
* The drive comes through gain1's load resistance at gain1's output common mode.
VCM CM 0 {vdd-0.3}
EP SP CM DIFF 0 0.5
EN SN CM DIFF 0 -0.5
VDIFF DIFF 0 0 ac 1
RSP SP IN2P 530
RSN SN IN2N 530

* CHAIN
X2 VDD2 VSS IN2P IN2N O2P O2N VBN BIAS_OFF wairx_gain2
X3 VDDL VSS O2P O2N O3P O3N VBN BIAS_OFF wairx_gain3
X4 VDDL VSS O3P O3N O4P O4N VBN BIAS_OFF wairx_gain4

* REPLICA TAIL
* A copy of the tail held at a large Vds shows how far the real tail has left saturation.
VREP REP 0 0.6
XREP REP VBN VSS VSS sg13_lv_nmos w=95u l=0.26u ng=19

.control
op
let idd_ma = -i(vdd2)*1e3
let drop_mv = (v(x2.vddl) - (v(o2p)+v(o2n))/2)*1e3
let header_mv = (v(vdd2) - v(x2.vddl))*1e3
let tail_vds_mv = v(x2.tail)*1e3
let tail_ratio = -i(vdd2)/(-i(vrep))
let vbn_v = v(vbn)
let tail_vdsat_mv = @n.x2.xtail.nsg13_lv_nmos[vdss]*1e3
print idd_ma drop_mv header_mv tail_vds_mv tail_vdsat_mv tail_ratio vbn_v

ac dec 40 1e8 50e9
let h = (v(o2p)-v(o2n))/(v(in2p)-v(in2n))
let hdb = db(h)
let hmag = mag(h)
meas ac gain find hmag at=1e8
meas ac g0db find hdb at=1e8
let g3 = g0db - 3
meas ac bw3 when hdb=g3 fall=1
meas ac peak max hdb
let bw_ghz = bw3/1e9
let peak_db = peak - g0db
print gain bw_ghz peak_db
.endc
.end
