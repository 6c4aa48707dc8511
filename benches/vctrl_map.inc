* Vctrl map, shared by the benches that need a VCO frequency
* Needs Vctrl from DC sources, vctl unless the list map_levels names others, the variables vco_p and
* vco_n naming the VCO's stage 0 outputs, and the vector vddv. Each point is set on the sources with
* alter, because a reset reads the whole circuit again (about 1 s at ss_cold, as long as a 30 ns grid
* point). Leaves map_v and map_f (0 where the ring is dead), map_vt, the Vctrl found for 0.64, 0.80
* and 0.96 GHz (0 where the live map misses a target), and map_ft, the f_VCO that the correcting run
* measured at the interpolated Vctrl (the goal itself where that run found the ring dead, as the
* interpolation gives it there). A bench whose main run steps at other than 50 ps sets that step in
* the variable tran_step, and the correcting runs use it too, so that they read f_VCO as that run
* will. A bench whose Vctrl series resistors are not the one Rctl names them in the list
* map_sources, and a bench that needs only some of the three targets lists their indices in
* map_goals, for example ( 0 2 ). The map leaves the series resistors at the bench's own values and
* the DC sources at the last point it ran.

setplot const
let map_n = floor((vddv - 0.4)/0.1 + 1.5)
let map_v = vector(map_n)*0
let map_f = vector(map_n)*0
let map_goal = vector(3)
let map_goal[0] = 0.64e9
let map_goal[1] = 0.80e9
let map_goal[2] = 0.96e9
let map_vt = vector(3)*0
let map_ft = vector(3)*0
let point_v = 0
let point_f = 0
set map_step = 50p

* Releasing PD moves the ring loads' gate charge onto the Vctrl pin. Through the bench's 10 kOhm and
* 2 pF this lifts Vctrl by up to 0.17 V (core bench, tt, 0.5 V, extracted core), which takes about
* 100 ns to settle. The map reads the static curve f_VCO(Vctrl), so each of its runs holds Vctrl
* through 10 Ohm on the series resistors (map_held.inc). The grid is timed from 15 ns. tune, which
* judges the grid's own figures, sets map_settled: its runs keep the bench's resistance, and its
* grid is timed from 85 ns and runs on to the dead edge.
if $?map_levels
  set map_set = ( $map_levels )
else
  set map_set = ( vctl )
end
if $?map_sources
  set map_hold = ( $map_sources )
else
  set map_hold = ( rctl )
end
* the bench's own series resistances, given back after the map, one vector a resistor (a vector of
* one element cannot be indexed)
foreach map_r $map_hold
  let map_keep_$map_r = @$map_r[resistance]
end
if $?map_goals
  set map_correct = ( $map_goals )
else
  set map_correct = ( 0 1 2 )
end
let map_floor = map_goal[2]
foreach map_j $map_correct
  if map_goal[$map_j] < map_floor
    let map_floor = map_goal[$map_j]
  end
end
let map_from = 15n
let map_to = 30n
if $?map_settled
  let map_from = 85n
  let map_to = 100n
end

* grid over the window
* The grid stops at the first dead point above a live one, or at the first live point below every
* target, and leaves map_f at 0 above it. f_VCO falls as Vctrl rises, and in tune's full map the ring
* stayed dead above the first dead point at every corner (signoff sim tune, schematic).
* The grid keeps 50 ps, because at 60 and 70 ps the ring's period locks to a whole number of steps
* above about 2 GHz (tune at ff_cold read 2.78 GHz at 0.2 V with 60 ps, against 2.62 GHz with 50 ps).
let map_live = 0
let map_edge = 0
let k = 0
while k < map_n
  let point_v = 0.2 + k*(vddv - 0.4)/(map_n - 1)
  let map_v[k] = point_v
  if map_edge = 0
    .include map_held.inc
    let map_f[k] = point_f
    if point_f > 0
      let map_live = 1
      if (point_f < map_floor) & ($?map_settled = 0)
        let map_edge = 1
      end
    else
      let map_edge = map_live
    end
  end
  let k = k + 1
end

* refine at the dead edge
* Near the dead edge f_VCO falls steeply, so the last live grid point can lie above the lowest goal
* asked for while the ring still reaches that goal before it stops (wake at ss, 1.98 V, -40 C read 0.66 GHz at
* 0.7 V and a dead ring at 0.8 V). Up to three points, held and timed as the grid's are, then bisect
* between the last live and the first dead grid point for a live point at or below that goal. The
* interpolation takes its pairs from the grid with these points inserted after its last live one;
* map_v and map_f keep the grid alone.
let map_last = -1
let k = 0
while k < map_n
  if map_f[k] > 0
    let map_last = k
  end
  let k = k + 1
end
let map_lv = 0
let map_lf = 0
let map_ev = 0
let map_ef = 0
let v_dead = 0
if map_last >= 0
  let map_lv = map_v[map_last]
  let map_lf = map_f[map_last]
end
if (map_last >= 0) & (map_last < map_n - 1) & (map_lf > map_floor)
  let k = map_last + 1
  let v_dead = map_v[k]
  let step = 0
  while (step < 3) & (map_ef = 0)
    let point_v = (map_lv + v_dead)/2
    .include map_held.inc
    if point_f > 0
      if point_f <= map_floor
        let map_ev = point_v
        let map_ef = point_f
      else
        let map_lv = point_v
        let map_lf = point_f
      end
    else
      let v_dead = point_v
    end
    let step = step + 1
  end
end
let map_pn = map_n + 2
let map_pv = vector(map_pn)*0
let map_pf = vector(map_pn)*0
let k = 0
while k < map_n
  let map_pv[k] = map_v[k]
  let map_pf[k] = map_f[k]
  let k = k + 1
end
if map_last >= 0
  let k = map_last + 1
  if map_lv > map_v[map_last]
    let map_pv[k] = map_lv
    let map_pf[k] = map_lf
    let k = k + 1
  end
  if map_ef > 0
    let map_pv[k] = map_ev
    let map_pf[k] = map_ef
    let k = k + 1
  end
  while k < map_pn
    let map_pv[k] = 0
    let map_pf[k] = 0
    let k = k + 1
  end
end

* interpolate between live neighbours, then correct once from a run at the estimate
* The correcting runs are timed from 40 ns. Over 15 to 30 ns f_VCO still reads up to 0.4% above the
* main runs' value as the ring settles from its release, and from 40 ns it reads within 0.12% of it
* at every corner (divide, extracted core). tune's correcting runs drive Vctrl through the bench's
* resistance and wait 150 ns for the lift to decay.
let map_from = 40n
let map_to = 55n
if $?map_settled
  let map_from = 150n
  let map_to = 165n
end
if $?tran_step
  set map_step = $tran_step
end
foreach map_j $map_correct
  let j = $map_j
  let goal = map_goal[j]
  let i = 0
  while i < map_pn - 1
    let next = i + 1
    let f_a = map_pf[i]
    let f_b = map_pf[next]
    if (f_a > 0) & (f_b > 0) & ((f_a - goal)*(f_b - goal) <= 0) & (map_vt[j] = 0)
      let slope = (f_b - f_a)/(map_pv[next] - map_pv[i])
      let point_v = map_pv[i] + (goal - f_a)/slope
      .include map_held.inc
      let map_ft[j] = goal
      if point_f > 0
        let map_ft[j] = point_f
        let point_v = point_v + (goal - point_f)/slope
      end
      let map_vt[j] = point_v
    end
    let i = i + 1
  end
end

* back to the bench's own source resistance
if $?map_settled = 0
  foreach map_r $map_hold
    let map_rk = map_keep_$map_r
    alter $map_r = $&map_rk
  end
end
