* ilfd_lock: ILFD Vctrl held at the 0.80 GHz value while the VCO's Vctrl is swept
VDDA vdda 0 {vdd}
Vctl vsrc 0 0.5
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vcti isrc 0 0.5
Rcti isrc vctrl_i 10k
Ccti vctrl_i 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
Rpd pdsrc pd 200
XBIAS vdda 0 pd nb_cml nb_buf vcm_ck bias
XCORE vdda vdda 0 pd vctrl vctrl_i vcm_ck il_p il_n ring_core
XDIV1 vdda 0 pd il_p il_n q1p q1n nb_cml vcm_ck cml_div2 scale=1 load=16 couple=3.5
XDIV2 vdda 0 pd q1p q1n q2p q2n nb_cml vcm_ck cml_div2 scale=0.5 load=33 couple=7
CW1 il_p 0 8f
CW2 il_n 0 8f
CW3 q1p 0 8f
CW4 q1n 0 8f

.save v(vdda) v(xcore.p0) v(xcore.n0) v(il_p) v(il_n)

.control
tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1

* both rings on one Vctrl for the map, then VCTRL_I held at the 0.80 GHz value
set vco_p = xcore.p0
set vco_n = xcore.n0
set map_levels = ( vctl vcti )
set map_sources = ( rctl rcti )
set map_goals = ( 1 )
.include vctrl_map.inc
if map_vt[1] = 0
  echo "ilfd_lock: no live map point brackets 0.80 GHz, so nothing is measured"
  quit
end
let centre = map_vt[1]
alter vcti dc = $&centre

* VCO Vctrl from 0.3 V below to 0.3 V above, locked where f_VCO is exactly twice f_IL over 20 VCO periods
let sweep_n = 21
let sweep_f = vector(sweep_n)*0
let sweep_locked = vector(sweep_n)*0
let f_point = 0
let locked_point = 0
let k = 0
while k < sweep_n
  let point_v = centre - 0.3 + 0.03*k
  alter vctl dc = $&point_v
  tran 50p 140n
  let vd = v(xcore.p0) - v(xcore.n0)
  let id = v(il_p) - v(il_n)
  let lock_vco = 0
  let lock_il = 0
  meas tran lock_vco trig vd val=0 rise=1 td=60n targ vd val=0 rise=21 td=60n
  meas tran lock_il trig id val=0 rise=1 td=60n targ id val=0 rise=11 td=60n
  let f_point = 0
  let locked_point = 0
  if (lock_vco > 0) & (lock_il > 0)
    let f_point = 20/lock_vco
    if abs(lock_il/lock_vco - 1) < 0.002
      let locked_point = 1
    end
  end
  destroy all
  let sweep_f[k] = f_point
  let sweep_locked[k] = locked_point
  let k = k + 1
end

* the locked span through the centre point
let middle = 10
let lo = middle
let hi = middle
let going = 1
while going = 1
  let going = 0
  if lo > 0
    let step = lo - 1
    if sweep_locked[step] = 1
      let lo = step
      let going = 1
    end
  end
end
let going = 1
while going = 1
  let going = 0
  if hi < sweep_n - 1
    let step = hi + 1
    if sweep_locked[step] = 1
      let hi = step
      let going = 1
    end
  end
end
print sweep_f sweep_locked
if sweep_locked[middle] = 1
  let f_a = sweep_f[lo]
  let f_b = sweep_f[hi]
  let range_pct = 100*abs(f_a - f_b)/(f_a + f_b)
  if (lo = 0) | (hi = sweep_n - 1)
    echo "ilfd_lock: the sweep ends while still locked, so range_pct is a lower bound"
  end
  print range_pct
else
  echo "ilfd_lock: the ILFD is not locked at its own centre"
end
.endc
.end
