* one map point: PD released at 2 ns, five periods timed after 15 ns
* The point is live when stage 0 swings 0.3 V or more and still crosses after 27 ns.
tran 50p 30n
let map_vd = v($vco_p) - v($vco_n)
let map_per = 0
let map_late = 0
meas tran map_per trig map_vd val=0 rise=1 td=15n targ map_vd val=0 rise=6 td=15n
meas tran map_late when map_vd=0 cross=1 td=27n
meas tran map_hi max v($vco_p) from=15n to=30n
meas tran map_lo min v($vco_p) from=15n to=30n
let point_f = 0
if (map_per > 0) & (map_late > 0) & (map_hi - map_lo >= 0.3)
  let point_f = 5/map_per
end
destroy all
