* compare: supply current of each block at 0.96 GHz after CLK_READY, with a plain cml_div2 on the VCO in the ILFD's place, the sequencer co-simulated from its RTL
* Wired and measured as power_split, so that make compare can set the two chains side by side. The
* copied lines below are checked against their sources by scripts/compare.tcl.
.param vc=0.5

VDDA vdda 0 {vdd}
Vctl vsrc 0 {vc}
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
Rpd pdsrc pd 200
Cload clk_out 0 2p

* one 0 V source a block
Vbias vdda s_bias 0
Vvco vdda s_vco 0
Vdiv0 vdda s_div0 0
Vdiv1 vdda s_div1 0
Vdiv2 vdda s_div2 0
Vdiv3 vdda s_div3 0
Vbuf vdda s_buf 0
Vseq vdda s_seq 0

XBIAS s_bias 0 pd nb_cml nb_buf vcm_ck bias
XCORE s_vco 0 pd vctrl p0 n0 p1 n1 p2 n2 vco_core

* divider in the ILFD's place, with a dummy of its clock input on each other pair of VCO nodes
XDIV0 s_div0 0 pd p0 n0 il_p il_n nb_cml vcm_ck cml_div2 scale=1 load=16 couple=3.5
XDUM1 vcm_ck 0 p1 n1 cml_input_dummy
XDUM2 vcm_ck 0 p2 n2 cml_input_dummy

XCHAIN1 s_div1 0 pd il_p il_n q1p q1n q2p q2n q3p q3n nb_cml vcm_ck chain_div1
XCHAIN2 s_div2 0 pd il_p il_n q1p q1n q2p q2n q3p q3n nb_cml vcm_ck chain_div2
XCHAIN3 s_div3 0 pd il_p il_n q1p q1n q2p q2n q3p q3n nb_cml vcm_ck chain_div3
XBUF s_buf 0 pd q3p q3n nb_buf ready vcm_ck clk_int clk_out cml2cmos
.include wake_seq_rtl.inc
XSEQ clk_int pd ready s_seq 0 wake_seq_rtl

* ring_core less the ILFD: the power-down inverter, the VCO's load gate line and the VCO, as
* circuit/ring_core.sp has them. signoff supplies only the cells a deck instantiates, and ring_core
* is not one here, so the VCO's own files are included.
.include ../circuit/vco.sp
.include ../circuit/ring_stage.sp
.include ../circuit/replica.sp
.include ../circuit/ring_preset.sp
* the ILFD's dummy of the first divider's clock input (cml_input_dummy)
.include ../circuit/ilfd.sp
.subckt vco_core VDDA_V VSS PD VCTRL_V P0 N0 P1 N1 P2 N2
XP0 PD_B PD VDDA_V VDDA_V sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM0 PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV1 VCTRL_V PD_B VGL_V VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV1 VCTRL_V PD VGL_V VDDA_V sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPV2 VGL_V PD_B VDDA_V VDDA_V sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVCO VDDA_V VSS VGL_V PD PD_B P0 N0 P1 N1 P2 N2 vco
.ends vco_core


* the macro's dividers, each line as circuit/outpace_clock_blocks.inc has it, in a subcircuit of its
* own so that each divider has its own supply
.subckt chain_div1 VDDA VSS PD IL_P IL_N Q1P Q1N Q2P Q2N Q3P Q3N NB_CML VCM_CK
XDIV1 VDDA VSS PD IL_P IL_N Q1P Q1N NB_CML VCM_CK cml_div2 scale=1 load=16 couple=3.5
.ends chain_div1

.subckt chain_div2 VDDA VSS PD IL_P IL_N Q1P Q1N Q2P Q2N Q3P Q3N NB_CML VCM_CK
XDIV2 VDDA VSS PD Q1P Q1N Q2P Q2N NB_CML VCM_CK cml_div2 scale=0.5 load=33 couple=7
.ends chain_div2

.subckt chain_div3 VDDA VSS PD IL_P IL_N Q1P Q1N Q2P Q2N Q3P Q3N NB_CML VCM_CK
XDIV3 VDDA VSS PD Q2P Q2N Q3P Q3N NB_CML VCM_CK cml_div2 scale=0.5 load=33 couple=10
.ends chain_div3

* the top level's wiring estimates, as in power_split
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

.save v(vdda) v(p0) v(n0) v(clk_out) v(ready) i(Vbias) i(Vvco) i(Vdiv0) i(Vdiv1) i(Vdiv2) i(Vdiv3) i(Vbuf) i(Vseq)

.control
* ngspice drops trtol to 1 when a circuit holds XSPICE devices. We keep the default of 7, as
* power_split does.
set xtrtol = 7

tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1
set vco_p = p0
set vco_n = n0
set map_goals = ( 2 )
.include vctrl_map.inc

* The divider's clock input and its dummies load every VCO node far more than the ILFD's injection
* does, so the ring may not reach 0.96 GHz. Its highest frequency on the map's grid is printed then.
if map_vt[2] = 0
  let f_vco_max_ghz = vecmax(map_f)/1e9
  print f_vco_max_ghz
  echo "compare: no live map point brackets 0.96 GHz, so nothing is measured"
  quit
end

* one more correction, from two runs held until the divider's clock bias has settled
* VCM_CK and the bias reach XDIV0's clock gates slowly, so the VCO's load still changes for a few
* hundred ns after release. With the first divider's former 0.24 pF input the map's runs, timed
* before 55 ns, read f_VCO 4% high at ff_hot and CLK_OUT came out at 58.75 MHz. These runs are timed
* from 300 ns instead.
let map_from = 300n
let map_to = 315n
let vctrl_096 = map_vt[2]
let point_v = vctrl_096
.include map_held.inc
let f_settled = point_f
let point_v = vctrl_096 + 0.02
.include map_held.inc
if (f_settled > 0) & (point_f > 0) & (point_f <> f_settled)
  let vctrl_096 = vctrl_096 + 0.02*(map_goal[2] - f_settled)/(point_f - f_settled)
else
  echo "compare: no live pair of settled runs at the map's 0.96 GHz Vctrl, so nothing is measured"
  quit
end
let map_rk = map_keep_rctl
alter rctl = $&map_rk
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
meas tran a_div0 avg i(Vdiv0) from=$&t_first to=$&t_last
meas tran a_div1 avg i(Vdiv1) from=$&t_first to=$&t_last
meas tran a_div2 avg i(Vdiv2) from=$&t_first to=$&t_last
meas tran a_div3 avg i(Vdiv3) from=$&t_first to=$&t_last
meas tran a_buf avg i(Vbuf) from=$&t_first to=$&t_last
meas tran a_seq avg i(Vseq) from=$&t_first to=$&t_last
let f_out_mhz = 8/(t_last - t_first)/1e6
let i_bias_ua = a_bias*1e6
let i_vco_ua = a_vco*1e6
let i_div0_ua = a_div0*1e6
let i_div1_ua = a_div1*1e6
let i_div2_ua = a_div2*1e6
let i_div3_ua = a_div3*1e6
let i_buf_ua = a_buf*1e6
let i_seq_ua = a_seq*1e6
print f_out_mhz
print i_bias_ua i_vco_ua i_div0_ua i_div1_ua i_div2_ua i_div3_ua i_buf_ua i_seq_ua
.endc
.end
