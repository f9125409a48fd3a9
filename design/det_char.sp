pair unit input impedance at 50 GHz

* One side of the pair as 30 RF units, and the same width as one instance.
* The RF model adds a fixed gate resistance to every instance, so the unit count sets the gate loss.
Vd D 0 0.5
Vgu GU 0 dc 0.44 ac 1
XU D GU 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=30 rfmode=1
Vgs GS 0 dc 0.44 ac 1
XS D GS 0 0 sg13_lv_nmos w=60u l=0.13u ng=30 rfmode=1
Vgq GQ 0 dc 0.44 ac 1
XQ D GQ 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=30 rfmode=0

.control
op
let units_ua = @n.xu.nsg13_lv_nmos[ids]*1e6
echo "units_id_ua = $&units_ua"
ac lin 1 50e9 50e9
let zu = -1/i(vgu)
let zs = -1/i(vgs)
let zq = -1/i(vgq)
let units_rs = real(zu)
let units_cs = -1/(2*pi*50e9*imag(zu))*1e15
let single_rs = real(zs)
let single_cs = -1/(2*pi*50e9*imag(zs))*1e15
let qs_rs = real(zq)
echo "units_rs_ohm = $&units_rs"
echo "units_cs_ff = $&units_cs"
echo "single_rs_ohm = $&single_rs"
echo "single_cs_ff = $&single_cs"
echo "quasistatic_rs_ohm = $&qs_rs"
.endc
.end
