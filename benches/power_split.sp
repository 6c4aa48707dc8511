* power_split: supply current of each block at 0.96 GHz after CLK_READY, blocks wired as the top level, the sequencer co-simulated from its RTL
.param vc=0.5

VDDA vdda 0 {vdd}
Vctl vsrc 0 {vc}
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
Rpd pdsrc pd 200
Cload clk_out 0 2p

* one 0 V source a block, and one a ring
Vbias vdda s_bias 0
Vvco vdda s_vco 0
Vilfd vdda s_ilfd 0
Vdiv1 vdda s_div1 0
Vdiv2 vdda s_div2 0
Vdiv3 vdda s_div3 0
Vbuf vdda s_buf 0
Vseq vdda s_seq 0

XBIAS s_bias 0 pd nb_cml nb_buf vcm_ck bias
XCORE s_vco s_ilfd 0 pd vctrl vctrl vcm_ck il_p il_n ring_core
XDIV1 s_div1 0 pd il_p il_n q1p q1n nb_cml vcm_ck cml_div2 scale=1 load=16 couple=3.5
XDIV2 s_div2 0 pd q1p q1n q2p q2n nb_cml vcm_ck cml_div2 scale=0.5 load=33 couple=7
XDIV3 s_div3 0 pd q2p q2n q3p q3n nb_cml vcm_ck cml_div2 scale=0.5 load=33 couple=10
XBUF s_buf 0 pd q3p q3n nb_buf ready vcm_ck clk_int clk_out cml2cmos
* The sequencer's own gates are not simulated here, so Vseq carries only the kit cells at its pins.
* Its whole current is in the power bench's total, which keeps the kit cells.
.include wake_seq_rtl.inc
XSEQ clk_int pd ready s_seq 0 wake_seq_rtl

* the top level's wiring estimates
CW1 il_p 0 8f
CW2 il_n 0 8f
CW3 q1p 0 8f
CW4 q1n 0 8f
CW5 q2p 0 8f
CW6 q2n 0 8f
CW7 q3p 0 8f
CW8 q3n 0 8f
CW9 clk_int 0 10f
CW10 clk_out 0 30f
CW11 ready 0 10f
CW12 pd 0 40f
CW13 vctrl 0 15f
CW14 nb_cml 0 20f
CW15 vcm_ck 0 20f

.save v(vdda) v(xcore.p0) v(xcore.n0) v(clk_out) v(ready) i(Vbias) i(Vvco) i(Vilfd) i(Vdiv1) i(Vdiv2) i(Vdiv3) i(Vbuf) i(Vseq)

.control
* ngspice drops trtol to 1 when a circuit holds XSPICE devices. We keep the default of 7, so that
* the analog blocks step as they did with the sequencer's kit cells.
set xtrtol = 7

tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1
set vco_p = xcore.p0
set vco_n = xcore.n0
set map_goals = ( 2 )
.include vctrl_map.inc

if map_vt[2] = 0
  echo "power_split: no live map point brackets 0.96 GHz, so nothing is measured"
  quit
end
let vctrl_096 = map_vt[2]
print vctrl_096
* d_cosim starts its library again only on reset, so the main run follows one.
alterparam vc = $&vctrl_096
reset
tran 50p 1u

* eight CLK_OUT periods from the first rising edge after CLK_READY
let half = vddv/2
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_first when v(clk_out)=$&half rise=1 td=$&t_ready
meas tran t_last when v(clk_out)=$&half rise=9 td=$&t_ready
meas tran a_bias avg i(Vbias) from=$&t_first to=$&t_last
meas tran a_vco avg i(Vvco) from=$&t_first to=$&t_last
meas tran a_ilfd avg i(Vilfd) from=$&t_first to=$&t_last
meas tran a_div1 avg i(Vdiv1) from=$&t_first to=$&t_last
meas tran a_div2 avg i(Vdiv2) from=$&t_first to=$&t_last
meas tran a_div3 avg i(Vdiv3) from=$&t_first to=$&t_last
meas tran a_buf avg i(Vbuf) from=$&t_first to=$&t_last
meas tran a_seq avg i(Vseq) from=$&t_first to=$&t_last
let f_out_mhz = 8/(t_last - t_first)/1e6
let i_bias_ua = a_bias*1e6
let i_vco_ua = a_vco*1e6
let i_ilfd_ua = a_ilfd*1e6
let i_div1_ua = a_div1*1e6
let i_div2_ua = a_div2*1e6
let i_div3_ua = a_div3*1e6
let i_buf_ua = a_buf*1e6
let i_seq_ua = a_seq*1e6
let ilfd_over_div1 = a_ilfd/a_div1
print f_out_mhz
print i_bias_ua i_vco_ua i_ilfd_ua i_div1_ua i_div2_ua i_div3_ua i_buf_ua i_seq_ua
print ilfd_over_div1
.endc
.end
