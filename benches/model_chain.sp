* model_chain: power-down current, then PD release to the first CLK_INT edge and the running current
* The sequencer is left out and the buffer's gate held open, so CLK_OUT runs into its 2 pF from the
* first edge on. Vctrl comes through the pin's 10 kOhm and 2 pF, as the macro sees it.
.param vc=0.5 pdhold=1

VDDA vdda 0 {vdd}
Vctl vsrc 0 {vc}
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.5n {vdd*pdhold})
Rpd pdsrc pd 200
Ven ensrc 0 {vdd}
Ren ensrc ready 200
XDUT vdda 0 vctrl pd clk_out clk_int ready outpace_clock_analog
Cload clk_out 0 2p

.save i(VDDA) v(clk_int) v(clk_out) v(pd)

.control
* vddv, vc_mid, f_mid and t_end, from the script
.include chain.inc
alterparam vc = $&vc_mid
let ipd = 0
let t_first = 0
let per = 0
let irun = 0

* PD held: the current is taken after the charge left from the operating point has gone
alterparam pdhold = 1
reset
tran 1n 400n
meas tran ipd avg i(VDDA) from=300n to=400n
let i_pd_ua = -ipd*1e6
echo "chain_pd $&i_pd_ua"
destroy all

* release at 5 ns, with the running current over the last four CLK_INT periods
alterparam pdhold = 0
reset
tran 50p $&t_end
let half = vddv/2
meas tran t_first when v(clk_int)=$&half rise=1 td=5.25n
* Six nominal periods, so that five rises fit wherever the first falls and f_VCO lies a little
* under f_mid.
let t_back = t_end - 6*16/f_mid
meas tran per trig v(clk_int) val=$&half rise=1 td=$&t_back targ v(clk_int) val=$&half rise=5 td=$&t_back
let t_avg = t_end - per
meas tran irun avg i(VDDA) from=$&t_avg to=$&t_end
let t_start_ns = (t_first - 5.25n)*1e9
let i_run_ma = -irun*1e3
let f_int_mhz = 4/per/1e6
echo "chain_run $&t_start_ns $&i_run_ma $&f_int_mhz"
.endc
.end
