* core: VCO cycles per ILFD cycle over 64 ILFD cycles, at the Vctrl of 0.64 and 0.96 GHz
* ring_core is the one listed cell of its configuration, so its real neighbours come in here.
.include ../circuit/bias.sp
.include ../circuit/cml_div2.sp

VDDA vdda 0 {vdd}
Vctl vsrc 0 0.5
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
Rpd pdsrc pd 200
XBIAS vdda 0 pd nb_cml nb_buf vcm_ck bias
XCORE vdda vdda 0 pd vctrl vctrl vcm_ck il_p il_n ring_core
XDIV1 vdda 0 pd il_p il_n q1p q1n nb_cml vcm_ck cml_div2 scale=1 load=16 couple=3.5
XDIV2 vdda 0 pd q1p q1n q2p q2n nb_cml vcm_ck cml_div2 scale=0.5 load=33 couple=7
CW1 q1p 0 8f
CW2 q1n 0 8f

.save v(vdda) v(xcore.p0) v(xcore.n0) v(il_p) v(il_n)

.control
tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1
set vco_p = xcore.p0
set vco_n = xcore.n0
set map_goals = ( 0 2 )
.include vctrl_map.inc

if (map_vt[0] = 0) | (map_vt[2] = 0)
  echo "core: no live map point brackets 0.64 or 0.96 GHz, so nothing is measured"
  quit
end

setplot const
let goal_index = vector(2)
let goal_index[0] = 0
let goal_index[1] = 2
let t_first = 0
let t_last = 0
let per_vco = 0
let t_k = 0
let t_next = 0
let count = 0
let ratio_il = 0
let vctrl = 0
let n = 0
while n < 2
  let g = goal_index[n]
  let vctrl = map_vt[g]
  alter vctl dc = $&vctrl
  tran 50p 320n

  * VCO rising crossings inside 64 ILFD periods, found from the period estimate and checked edge by edge
  let vd = v(xcore.p0) - v(xcore.n0)
  let id = v(il_p) - v(il_n)
  meas tran t_first when id=0 rise=1 td=100n
  meas tran t_last when id=0 rise=65 td=100n
  meas tran per_vco trig vd val=0 rise=1 td=100n targ vd val=0 rise=11 td=100n
  let count = floor((t_last - t_first)/(per_vco/10) + 0.5)
  let step = 0
  let settled = 0
  while (settled = 0) & (step < 4)
    let k_next = count + 1
    meas tran t_k when vd=0 rise=$&count td=$&t_first
    meas tran t_next when vd=0 rise=$&k_next td=$&t_first
    if t_k > t_last
      let count = count - 1
    else
      if t_next <= t_last
        let count = count + 1
      else
        let settled = 1
      end
    end
    let step = step + 1
  end
  if settled = 1
    let ratio_il = count/64
    print vctrl
    print ratio_il
  else
    echo "core: the VCO edge count did not settle at Vctrl = $&vctrl"
  end
  destroy all
  let n = n + 1
end
.endc
.end
