* model_lock: the ILFD's lock edges, its Vctrl held at the centre while the VCO's is moved
* Each edge is bisected between the centre and the end of the VCO's live span in lock.inc. A point
* is locked when two VCO periods match one ILFD period within 0.2% over 20 VCO periods, as in
* ilfd_lock.
.param vcv=0.5 vci=0.5

VDDA vdda 0 {vdd}
Vctv vsrcv 0 {vcv}
Rctv vsrcv vctrl_v 10
Vcti vsrci 0 {vci}
Rcti vsrci vctrl_i 10
Vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
Rpd pdsrc pd 200
XBIAS vdda 0 pd nb_cml nb_buf vcm_ck bias
XCORE vdda vdda 0 pd vctrl_v vctrl_i vcm_ck il_p il_n ring_core
XDIV1 vdda 0 pd il_p il_n q1p q1n nb_cml vcm_ck cml_div2 scale=1 load=16 couple=3.5
XDIV2 vdda 0 pd q1p q1n q2p q2n nb_cml vcm_ck cml_div2 scale=0.5 load=33 couple=7
CW1 il_p 0 8f
CW2 il_n 0 8f
CW3 q1p 0 8f
CW4 q1n 0 8f

.save v(xcore.p0) v(xcore.n0) v(il_p) v(il_n)

.control
* centre, span_low, span_high and steps, from the script
.include lock.inc
alterparam vci = $&centre
let per_vco = 0
let per_il = 0
let f_test = 0
let locked = 0

* free-running ILFD at the centre, timed from 100 ns and judged live as model_grid's points are
let point_f = 0
let map_from = 100n
let map_to = 130n
set map_step = 50p
set vco_p = il_p
set vco_n = il_n
alterparam vcv = $&vddv
reset
.include map_point.inc
echo "free_centre $&point_f"

* lower and upper ends of the search, then bisection from the centre towards each end
let side = 0
while side < 2
  let inner = centre
  let outer = span_low
  if side = 1
    let outer = span_high
  end
  let edge_f = 0
  let step = 0
  let test_v = outer
  while step <= steps
    alterparam vcv = $&test_v
    reset
    tran 50p 140n
    let vd = v(xcore.p0) - v(xcore.n0)
    let id = v(il_p) - v(il_n)
    let per_vco = 0
    let per_il = 0
    meas tran per_vco trig vd val=0 rise=1 td=60n targ vd val=0 rise=21 td=60n
    meas tran per_il trig id val=0 rise=1 td=60n targ id val=0 rise=11 td=60n
    let locked = 0
    let f_test = 0
    if (per_vco > 0) & (per_il > 0)
      let f_test = 20/per_vco
      if abs(per_il/per_vco - 1) < 0.002
        let locked = 1
      end
    end
    echo "lock_test $&side $&test_v $&f_test $&locked"
    destroy all
    if locked = 1
      let edge_f = f_test
      let inner = test_v
    else
      let outer = test_v
    end
    if (step = 0) & (locked = 1)
      let step = steps
    end
    let test_v = (inner + outer)/2
    let step = step + 1
  end
  echo "lock_edge $&side $&inner $&edge_f"
  let side = side + 1
end
echo "lock_done"
.endc
.end
