* power: total supply power over 8 CLK_OUT cycles after CLK_READY at 0.96 GHz, 2 pF load
.include ../circuit/outpace_clock.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
Vctl vsrc 0 0.5
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
Rpd pdsrc pd 200
XDUT vdda vddd 0 vctrl pd clk_out ready outpace_clock
Cload clk_out 0 2p

.save v(vdda) v(xdut.xcore.p0) v(xdut.xcore.n0) v(clk_out) v(ready) i(VDDA) i(VDDD)

.control
tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1
set vco_p = xdut.xcore.p0
set vco_n = xdut.xcore.n0
set map_goals = ( 2 )
.include vctrl_map.inc

if map_vt[2] = 0
  echo "power: no live map point brackets 0.96 GHz, so nothing is measured"
  quit
end
let vctrl_096 = map_vt[2]
print vctrl_096
alter vctl dc = $&vctrl_096
tran 50p 1.2u

* the sequencer's own current over eight CLK_OUT periods, since power_split does not simulate its gates
let half = vddv/2
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_first when v(clk_out)=$&half rise=1 td=$&t_ready
meas tran t_last when v(clk_out)=$&half rise=9 td=$&t_ready
meas tran a_seq avg i(VDDD) from=$&t_first to=$&t_last
let i_seq_ua = -a_seq*1e6
print i_seq_ua

let idd = -i(VDDA) - i(VDDD)
let clk_out = v(clk_out)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata power.data idd clk_out ready
echo "vdd = $&vddv" > power.marks
.endc
.end
