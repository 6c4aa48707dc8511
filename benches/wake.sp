* wake: PD release to CLK_READY, and CLK_OUT duty, over four releases and one cut count
.include ../circuit/outpace_clock.sp
.param vc1=0.5 vc2=0.5 vc3=0.5 ts2=4.025u ts3=10u

* PD schedule: settled release, a 40 ns PD, a release cut 150 ns in, a 40 ns PD, then 0.96 GHz
.param t1=5n t2=1.295u t3=2.585u t4=2.775u t5=4.175u

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
Vctl vsrc 0 pwl(0 {vc1} {ts2} {vc1} {ts2+1n} {vc2} {ts3} {vc2} {ts3+1n} {vc3})
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 pwl(0 {vdd} {t1} {vdd} {t1+0.5n} 0
+ {t2-40n} 0 {t2-39.5n} {vdd} {t2} {vdd} {t2+0.5n} 0
+ {t3-40n} 0 {t3-39.5n} {vdd} {t3} {vdd} {t3+0.5n} 0
+ {t3+150n} 0 {t3+150.5n} {vdd} {t4} {vdd} {t4+0.5n} 0
+ {t5-150n} 0 {t5-149.5n} {vdd} {t5} {vdd} {t5+0.5n} 0)
Rpd pdsrc pd 200
XDUT vdda vddd 0 vctrl pd clk_out ready outpace_clock
Cload clk_out 0 2p

.save v(vdda) v(xdut.xcore.p0) v(xdut.xcore.n0) v(clk_out) v(ready) v(pd)

.control
tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1
set vco_p = xdut.xcore.p0
set vco_n = xdut.xcore.n0
.include vctrl_map.inc

if (map_vt[0] = 0) | (map_vt[2] = 0)
  echo "wake: no live map point brackets a target frequency, so nothing is measured"
  quit
end
let vctrl_064 = map_vt[0]
let vctrl_096 = map_vt[2]
print vctrl_064 vctrl_096
alterparam vc1 = $&vctrl_064
alterparam vc2 = $&vctrl_096
alterparam vc3 = $&vctrl_096
reset
tran 50p 5.75u

let vco = v(xdut.xcore.p0) - v(xdut.xcore.n0)
let pd = v(pd)
let clk_out = v(clk_out)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata wake.data pd ready clk_out vco
echo "vdd = $&vddv" > wake.marks
echo "t_settled = 5e-9" >> wake.marks
echo "t_short = 1.295e-6" >> wake.marks
echo "t_cut = 2.585e-6" >> wake.marks
echo "t_after_cut = 2.775e-6" >> wake.marks
echo "t_fast = 4.175e-6" >> wake.marks
.endc
.end
