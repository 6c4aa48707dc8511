* pd_current: VDDA current with PD held, at both ends of the Vctrl window
.include ../circuit/outpace_clock.sp
.param vc=0.2

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
Vctl vsrc 0 {vc}
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 {vdd}
Rpd pdsrc pd 200
XDUT vdda vddd 0 vctrl pd clk_out ready outpace_clock
Cload clk_out 0 2p

.save v(vdda) i(VDDA)

.control
* The current is taken from a transient, after any charge left from the operating point has gone.
tran 1n 400n
let vdd_now = v(vdda)[0]
meas tran idd_low avg i(VDDA) from=300n to=400n
let idd_low_ua = -idd_low*1e6
setplot const
let vddv = tran1.vdd_now
let idd_at_low = tran1.idd_low_ua
destroy all
let vc_high = vddv - 0.2
alterparam vc = $&vc_high
reset
tran 1n 400n
meas tran idd_high avg i(VDDA) from=300n to=400n
let idd_high_ua = -idd_high*1e6
let idd_ua = idd_high_ua
if idd_at_low > idd_high_ua
  let idd_ua = idd_at_low
end
print idd_at_low idd_high_ua
print idd_ua
.endc
.end
