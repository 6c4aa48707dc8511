* tune: VCO frequency range inside the Vctrl window, with the bias and the first divider as load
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
CW1 il_p 0 8f
CW2 il_n 0 8f
CW3 q1p 0 8f
CW4 q1n 0 8f

.save v(vdda) v(xcore.p0) v(xcore.n0)

.control
tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1
set vco_p = xcore.p0
set vco_n = xcore.n0
* f_low and f_high come from the grid itself, so its points drive Vctrl through 10 kOhm and are timed
* after it has settled.
set map_settled
set map_goals = ( 1 )
.include vctrl_map.inc

* highest live frequency, and the dead edge found by bisection
let f_high = 0
let f_low = 0
let v_live = 0
let v_dead = 0
let k = 0
while k < map_n
  if map_f[k] > f_high
    let f_high = map_f[k]
  end
  if (map_f[k] > 0) & ((f_low = 0) | (map_f[k] < f_low))
    let f_low = map_f[k]
    let v_live = map_v[k]
    let next = k + 1
    if next < map_n
      let v_dead = map_v[next]
    end
  end
  let k = k + 1
end
let step = 0
while (v_dead > v_live) & (step < 3) & (f_low > 0)
  let point_v = (v_live + v_dead)/2
  .include map_held.inc
  if point_f > 0
    let v_live = point_v
    let f_low = point_f
  else
    let v_dead = point_v
  end
  let step = step + 1
end
let f_low_ghz = f_low/1e9
let f_high_ghz = f_high/1e9
let vctrl_low = v_live
print map_v map_f
print vctrl_low

* live span: from the first live grid point to the dead edge found above
let live_from_v = 0
let k = map_n - 1
while k >= 0
  if map_f[k] > 0
    let live_from_v = map_v[k]
  end
  let k = k - 1
end
let live_to_v = v_live
if f_high > 0
  print live_from_v live_to_v
end

* tuning gain at 0.80 GHz, from two points 10 mV either side of its Vctrl
let f_minus = 0
let f_plus = 0
if map_vt[1] > 0
  let v_centre = map_vt[1]
  let point_v = v_centre - 0.01
  .include map_held.inc
  let f_minus = point_f
  let point_v = v_centre + 0.01
  .include map_held.inc
  let f_plus = point_f
end
if (f_minus > 0) & (f_plus > 0)
  let kvco_ghz_per_v = (f_plus - f_minus)/0.02/1e9
  print kvco_ghz_per_v
else
  echo "tune: no live pair about the 0.80 GHz Vctrl, so kvco is not measured"
end
if f_high > 0
  print f_low_ghz f_high_ghz
else
  echo "tune: no live point in the window"
end
.endc
.end
