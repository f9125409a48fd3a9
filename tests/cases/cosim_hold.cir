sequencer through d_cosim: FAST length for one hold code

.param vdd=1.2
VCLK clk 0 pulse(0 1.2 1n 50p 50p 1.95n 4n)
VEN en 0 pwl(0 0 2n 0 2.05n 1.2)
.include hold.inc

AIN [clk en h0 h1 h2 h3 h4] [dclk den dh0 dh1 dh2 dh3 dh4] bridge_in
ASEQ [dclk den dh0 dh1 dh2 dh3 dh4] [dbias dfast dready] seq
AOUT [dbias dfast dready] [bias fast ready] bridge_out

.model bridge_in adc_bridge(in_low=0.36 in_high=0.84 rise_delay=20p fall_delay=20p)
.model seq d_cosim simulation="ivlng" sim_args=["wairx_seq_cosim.vvp"]
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)

.control
tran 0.1n 200n
meas tran rise when v(bias)=0.6 rise=1
meas tran fall when v(fast)=0.6 fall=1
let cycles = (fall-rise)/4n
echo "cycles = $&cycles"
.endc
.end
