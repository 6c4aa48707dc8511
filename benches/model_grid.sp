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
XCORE s_core s_core 0 pd vctrl_v vctrl_i vcm_ck il_p il_n ring_core
XDIV1 vdda 0 pd il_p il_n q1p q1n nb_cml vcm_ck cml_div2 scale=1 load=16 couple=3.5
XDIV2 vdda 0 pd q1p q1n q2p q2n nb_cml vcm_ck cml_div2 scale=0.5 load=33 couple=7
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
let point_v = 0
let point_f = 0
let point_i = 0
let map_from = 15n
let map_to = 30n
set map_step = 50p

* VCO over the grid, up to the first dead point above a live one, each point timed and judged live
* by the Vctrl map's own rule (map_point.inc), with the ring core's current over the same window
set vco_p = xcore.p0
set vco_n = xcore.n0
set map_supply = vcore
let seen = 0
while (k < n) & (dead = 0)
  let point_v = grid_v[k]
  alterparam vcv = $&point_v
  alterparam vci = $&point_v
  reset
  .include map_point.inc
  let i_ma = point_i*1e3
  echo "vco_point $&point_v $&point_f $&i_ma"
  if point_f > 0
    let seen = 1
  else
    let dead = seen
  end
  let k = k + 1
end

* free-running ILFD at every point where the VCO was live, by the same rule on its output pair,
* timed from 100 ns as ilfd_track times it. The dummy clock inputs' gates come up from VSS with
* VCM_CK after the release, and from 30 ns the ILFD still ran 1.4% faster than from 300 ns at tt
* and 3.6% at ss_hot.
let last = k - 1
if dead = 1
  let last = k - 2
end
set vco_p = il_p
set vco_n = il_n
unset map_supply
let map_from = 100n
let map_to = 130n
let k = 0
while k <= last
  let point_v = grid_v[k]
  alterparam vcv = $&vddv
  alterparam vci = $&point_v
  reset
  .include map_point.inc
  echo "free_point $&point_v $&point_f"
  let k = k + 1
end
echo "grid_done"
.endc
.end
