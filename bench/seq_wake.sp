wairx seq_wake: the top level's sequencer path, first wake from power-up

.include ip/wairx.spice

* The supply stands at VDD from time zero and EN is low until 2 ns, as a host
* holds it while the supply comes up; nothing has cleared the sequencer before.
.param period=4n
.param hold_code=12
.csparam period={period}
.csparam hold_code={hold_code}
.csparam vdd_op={vdd}

VVDD vdd 0 {vdd}
VCLK clkin 0 pulse(0 {vdd} 0.7n 60p 60p 1.94n {period})
RCLK clkin clk 50
VEN enin 0 pwl(0 0 2n 0 2.06n {vdd})
REN enin en 50

* HOLD PINS FROM HOLD_CODE
.func hold_bit(b) {floor(hold_code/pow(2, b)) - 2*floor(hold_code/pow(2, b + 1))}
VH4 hold4_in 0 {vdd*hold_bit(4)}
VH3 hold3_in 0 {vdd*hold_bit(3)}
VH2 hold2_in 0 {vdd*hold_bit(2)}
VH1 hold1_in 0 {vdd*hold_bit(1)}
VH0 hold0_in 0 {vdd*hold_bit(0)}
RH4 hold4_in hold4 1k
RH3 hold3_in hold3 1k
RH2 hold2_in hold2 1k
RH1 hold1_in hold1 1k
RH0 hold0_in hold0 1k

* CLOCK GATE AND OUTPUT BUFFERS AS IN THE CORE
XCLKGATE clkg clk en vdd 0 sg13g2_nand2_1
XSEQ clkg en hold4 hold3 hold2 hold1 hold0 seq_bias seq_fast seq_ready wairx_seq_cosim
XBUFBIAS bias_on seq_bias vdd 0 sg13g2_buf_2
XBUFFAST fast seq_fast vdd 0 sg13g2_buf_1
XBUFREADY ready seq_ready vdd 0 sg13g2_buf_2
XWFAST fast 0 cparasitic c=10f
XWBIASON bias_on 0 cparasitic c=20f

.control
save v(en) v(seq_bias) v(seq_fast) v(seq_ready)
tran 10p 100n
rusage all

* An unknown output sits at VDD/2 on the bridge, so the edges are taken at a
* quarter of the supply from the rail that they leave: an unknown FAST or
* READY never crosses and voids the run.
let v_low = 0.25*vdd_op
let v_high = 0.75*vdd_op
meas tran t_bias when v(seq_bias)=$&v_high rise=1
meas tran t_fast when v(seq_fast)=$&v_low fall=1
meas tran t_ready when v(seq_ready)=$&v_high rise=1
let hold_cycles = (t_fast - t_bias)/period
let ready_lag_ns = (t_ready - t_fast)*1e9
echo "hold_cycles = $&hold_cycles"
echo "ready_lag_ns = $&ready_lag_ns"
.endc
.end
