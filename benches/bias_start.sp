* bias_start: bias current settling from a settled power-down and after a 40 ns one
* The bias drives its real loads, the three dividers' tails and the buffer, with no clock running.
* The figure is the bias block's own supply current, on a source of its own, so that the loads'
* switching does not enter it.

VDDA vdda 0 {vdd}
VBIAS vbias 0 {vdd}
Vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.5n 0 505n 0 505.5n {vdd} 545n {vdd} 545.5n 0)
Rpd pdsrc pd 200
Ven en 0 0
XBIAS vbias 0 pd nb_cml nb_buf vcm_ck bias
XDIV1 vdda 0 pd vdda vdda q1p q1n nb_cml vcm_ck cml_div2 scale=1 load=16 couple=3.5
XDIV2 vdda 0 pd q1p q1n q2p q2n nb_cml vcm_ck cml_div2 scale=0.5 load=33 couple=7
XDIV3 vdda 0 pd q2p q2n q3p q3n nb_cml vcm_ck cml_div2 scale=0.5 load=33 couple=10
XBUF vdda 0 pd q3p q3n nb_buf en vcm_ck clk_int clk_out cml2cmos
Cload clk_out 0 2p
CW1 clk_int 0 30f

.save v(vdda) v(pd) i(VBIAS)

.control
tran 50p 1045n
let vdd_now = v(vdda)[0]
let ibias = -i(VBIAS)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata bias_start.data pd ibias
echo "vdd = $&vdd_now" > bias_start.marks
echo "t_settled = 5e-9" >> bias_start.marks
echo "t_end_settled = 505e-9" >> bias_start.marks
echo "t_short = 545e-9" >> bias_start.marks
echo "t_end_short = 1045e-9" >> bias_start.marks
.endc
.end
