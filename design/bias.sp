wairx_bias start-up and power-down
.option method=gear reltol=1e-4

* SUPPLY AND ENABLE
vsup vdd 0 pwl(0 0 20n {vdd})
vip vdd vdd_ip 0
von on_src 0 pwl(0 0 60n 0 60.1n {vdd})
ron on_src bias_on 100
xwon bias_on 0 cparasitic c=20f

* IBIAS SOURCE
iref pgate 0 100u
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xpsrc isrc pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=4
vib isrc ibias 0

xdut vdd_ip 0 ibias bias_on bias_off vbn vbp wairx_bias

* LOADS
xtails 0 vbn 0 0 sg13_lv_nmos w=2500u l=0.26u ng=250
xwvbn vbn 0 cparasitic c=300f
xpgates vdd vbp vdd vdd sg13_lv_pmos w=50u l=0.26u ng=10
xwvbp vbp 0 cparasitic c=50f
xheaders vdd bias_off vdd vdd sg13_lv_pmos w=1600u l=0.26u ng=160
xwoff bias_off 0 cparasitic c=50f

* TEST MIRRORS
vtn vdd dtn 0
xtn dtn vbn 0 0 sg13_lv_nmos w=4u l=0.26u
vtp dtp 0 0
xtp dtp vbp vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2

.control
tran 20p 160n
meas tran ton when v(bias_on)={vdd/2} rise=1
meas tran vbn_end avg v(vbn) from=150n to=160n
meas tran vbp_end avg v(vbp) from=150n to=160n
meas tran itn_end avg i(vtn) from=150n to=160n
meas tran itp_end avg i(vtp) from=150n to=160n
meas tran vdd_end avg v(vdd) from=150n to=160n
let evbn = abs(v(vbn)/vbn_end - 1)
let evbp = abs((v(vdd)-v(vbp))/(vdd_end-vbp_end) - 1)
let eitn = abs(i(vtn)/itn_end - 1)
let eitp = abs(i(vtp)/itp_end - 1)
let e1 = (evbn + evbp + abs(evbn - evbp))/2
let e2 = (eitn + eitp + abs(eitn - eitp))/2
let emax = (e1 + e2 + abs(e1 - e2))/2
meas tran tset when emax=0.05 fall=last
meas tran idd_on avg i(vip) from=150n to=160n
meas tran iib_on avg i(vib) from=150n to=160n
meas tran idd_off avg i(vip) from=50n to=58n
meas tran iib_off avg i(vib) from=50n to=58n
meas tran vib_off avg v(ibias) from=50n to=58n
meas tran vib_on avg v(ibias) from=150n to=160n
let settle_ns = (tset - ton)*1e9
let bias_ua = (idd_on + iib_on)*1e6
let ibias_ua = iib_on*1e6
let leak_ua = (idd_off + iib_off)*1e6
let vibias_pd_v = vib_off
let vibias_on_v = vib_on
let vbn_v = vbn_end
let vbp_v = vbp_end
let itest_n_ua = itn_end*1e6
let itest_p_ua = itp_end*1e6
echo "settle_ns = $&settle_ns"
echo "bias_ua = $&bias_ua"
echo "ibias_ua = $&ibias_ua"
echo "leak_ua = $&leak_ua"
echo "vibias_pd_v = $&vibias_pd_v"
echo "vibias_on_v = $&vibias_on_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "itest_n_ua = $&itest_n_ua"
echo "itest_p_ua = $&itest_p_ua"
.endc
.end
