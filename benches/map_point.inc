* one map point: PD released at 2 ns, five periods timed from map_from until map_to, at step map_step,
* of the differential pair named by vco_p and vco_n
* The point is live when vco_p swings 0.3 V or more and the pair still crosses in the last 3 ns.
let map_late_from = map_to - 3n
tran $map_step $&map_to
let map_vd = v($vco_p) - v($vco_n)
let map_per = 0
let map_late = 0
meas tran map_per trig map_vd val=0 rise=1 td=$&map_from targ map_vd val=0 rise=6 td=$&map_from
meas tran map_late when map_vd=0 cross=1 td=$&map_late_from
meas tran map_hi max v($vco_p) from=$&map_from to=$&map_to
meas tran map_lo min v($vco_p) from=$&map_from to=$&map_to
let point_f = 0
if (map_per > 0) & (map_late > 0) & (map_hi - map_lo >= 0.3)
  let point_f = 5/map_per
end
* A bench that names a supply source in map_supply also gets its average current over the window.
if $?map_supply
  meas tran map_avg avg i($map_supply) from=$&map_from to=$&map_to
  let point_i = map_avg
end
destroy all
