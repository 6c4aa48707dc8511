* model_macro: the whole macro on transistors at one Vctrl, PD released once
.param vc=0.5

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
Vctl vsrc 0 {vc}
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
Rpd pdsrc pd 200
XDUT vdda vddd 0 vctrl pd clk_out ready outpace_clock
Cload clk_out 0 2p

.save v(pd) v(clk_out) v(ready) i(VDDA) i(VDDD)

.control
* vddv, vctrl and t_end, from the script
.include macro.inc
alterparam vc = $&vc_mid
reset
let t_ready = 0
let per = 0
let irun = 0
tran 50p $&t_end
let half = vddv/2
meas tran t_ready when v(ready)=$&half rise=1
meas tran per trig v(clk_out) val=$&half rise=2 td=$&t_ready targ v(clk_out) val=$&half rise=10 td=$&t_ready
meas tran irun avg i(VDDA) from=$&t_ready to=$&t_end
let f_out_mhz = 8/per/1e6
let t_ready_ns = (t_ready - 5.25n)*1e9
let p_run_mw = -irun*vddv*1e3
echo "macro_run $&f_out_mhz $&t_ready_ns $&p_run_mw"
let pd = v(pd)
let ready = v(ready)
let clk_out = v(clk_out)
set wr_singlescale
set wr_vecnames
wrdata model_macro.data pd ready clk_out
.endc
.end
