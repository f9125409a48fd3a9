wairx model run: the Verilog-A model at 5 Gb/s with seeded noise at the detector output

.control
pre_osdi @OSDI@
.endc

* STIMULUS, AS IN THE TRANSISTOR RUN
VDATA data 0 pwl(@DATA@)
VKEY key 0 pwl(0 0 @TKEY@ 0 {@TKEY@+0.5n} 1)
BRF rf 0 v=@AMPLITUDE@*v(key)*v(data)*sin(2*pi*50e9*time)
VFAST fast 0 pwl(0 @VDD@ @TFAST@ @VDD@ {@TFAST@+30p} 0)

* NOISE AT THE DETECTOR OUTPUT
* An estimate from .noise of the closed chain, because ngspice's devices are
* silent in transient. White to beyond 100 GHz: a held Gaussian of variance
* N / (2 TS) has the one-sided density N below 1 / TS.
VNOISE noise shift dc 0 trrandom(2 @TS@ 0 @SIGMA@ 0)

* CENTRING AHEAD OF THE CARRIER, AS IN THE TRANSISTOR RUN
VSHIFT shift 0 pwl(0 @SHIFT@ @TKEY@ @SHIFT@ {@TKEY@+0.5n} 0)

NRX rf noise fast outp outn wairx
.model wairx wairx_model @PARAMETERS@

.control
set num_threads=1
setseed @SEED@
tran @STEP@ @TEND@ 0 @STEP@
linearize v(outp) v(outn) v(data)
let outp = v(outp)
let outn = v(outn)
let data = v(data)
set wr_singlescale
set wr_vecnames
wrdata @OUT@ outp outn data
echo "model_run = done"
rusage all
.endc

.end
