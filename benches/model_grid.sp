* model_grid: VCO, ring core current and free-running ILFD over the Vctrl points in grid.inc
* Vctrl is held through 10 Ohm at each point, so the grid reads the static curves. The second pass
* stops the VCO (VCTRL_V at vdd) and lets the ILFD run on VCTRL_I alone.
.param vcv=0.5 vci=0.5

VDDA vdda 0 {vdd}
Vcore vdda s_core 0
Vctv vsrcv 0 {vcv}
Rctv vsrcv vctrl_v 10
Vcti vsrci 0 {vci}
Rcti vsrci vctrl_i 10
Vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
Rpd pdsrc pd 200
XBIAS vdda 0 pd nb_cml nb_buf vcm_ck bias
XCORE s_core s_core 0 pd vctrl_v vctrl_i il_p il_n ring_core
XDIV1 vdda 0 pd il_p il_n q1p q1n nb_cml vcm_ck cml_div2
XDIV2 vdda 0 pd q1p q1n q2p q2n nb_cml vcm_ck cml_div2
CW1 il_p 0 8f
CW2 il_n 0 8f
CW3 q1p 0 8f
CW4 q1n 0 8f

.save v(xcore.p0) v(xcore.n0) v(il_p) v(il_n) i(Vcore)

.control
* grid_v, and vddv, from the script
.include grid.inc
let n = length(grid_v)
let k = 0
let dead = 0
let per = 0
let late = 0
let hi = 0
let lo = 0
let icore = 0

* VCO over the grid, up to the first dead point above a live one
* A point is live when stage 0 swings 0.3 V or more and still crosses in the last 3 ns.
while (k < n) & (dead = 0)
  let point_v = grid_v[k]
  alterparam vcv = $&point_v
  alterparam vci = $&point_v
  reset
  tran 50p 30n
  let vd = v(xcore.p0) - v(xcore.n0)
  let per = 0
  let late = 0
  meas tran per trig vd val=0 rise=1 td=15n targ vd val=0 rise=6 td=15n
  meas tran late when vd=0 cross=1 td=27n
  meas tran hi max v(xcore.p0) from=15n to=30n
  meas tran lo min v(xcore.p0) from=15n to=30n
  meas tran icore avg i(Vcore) from=15n to=30n
  let f = 0
  if (per > 0) & (late > 0) & (hi - lo >= 0.3)
    let f = 5/per
  end
  let i_ma = icore*1e3
  echo "vco_point $&point_v $&f $&i_ma"
  if f = 0
    let dead = 1
  end
  destroy all
  let k = k + 1
end

* free-running ILFD at every point where the VCO was live
let last = k - 1
if dead = 1
  let last = k - 2
end
let k = 0
while k <= last
  let point_v = grid_v[k]
  alterparam vcv = $&vddv
  alterparam vci = $&point_v
  reset
  tran 50p 60n
  let id = v(il_p) - v(il_n)
  let per = 0
  let late = 0
  meas tran per trig id val=0 rise=1 td=30n targ id val=0 rise=4 td=30n
  meas tran late when id=0 cross=1 td=54n
  meas tran hi max v(il_p) from=30n to=60n
  meas tran lo min v(il_p) from=30n to=60n
  let f = 0
  if (per > 0) & (late > 0) & (hi - lo >= 0.3)
    let f = 3/per
  end
  echo "free_point $&point_v $&f"
  destroy all
  let k = k + 1
end
echo "grid_done"
.endc
.end
