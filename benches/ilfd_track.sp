* ilfd_track: free-running ILFD against half the VCO, at the Vctrl of 0.64, 0.80 and 0.96 GHz
* The VCO stops with its Vctrl at vdd, which turns its loads and replica off.
VDDA vdda 0 {vdd}
Vilfd vdda vddi 0
Vctv vsrcv 0 0.5
Rctv vsrcv vctrl_v 10k
Cctv vctrl_v 0 2p
Vcti vsrci 0 0.5
Rcti vsrci vctrl_i 10k
Ccti vctrl_i 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
Rpd pdsrc pd 200
XBIAS vdda 0 pd nb_cml nb_buf vcm_ck bias
XCORE vdda vddi 0 pd vctrl_v vctrl_i vcm_ck il_p il_n ring_core
XDIV1 vdda 0 pd il_p il_n q1p q1n nb_cml vcm_ck cml_div2 scale=1 load=16 couple=3.5
XDIV2 vdda 0 pd q1p q1n q2p q2n nb_cml vcm_ck cml_div2 scale=0.5 load=33 couple=7
CW1 il_p 0 8f
CW2 il_n 0 8f
CW3 q1p 0 8f
CW4 q1n 0 8f

.save v(vdda) i(Vilfd) v(xcore.p0) v(xcore.n0) v(il_p) v(il_n)

.control
tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1
set vco_p = xcore.p0
set vco_n = xcore.n0
set map_levels = ( vctv vcti )
set map_sources = ( rctv rcti )
.include vctrl_map.inc

if (map_vt[0] = 0) | (map_vt[1] = 0) | (map_vt[2] = 0)
  echo "ilfd_track: no live map point brackets a target frequency, so nothing is measured"
  quit
end

* each target: the VCO and the locked ILFD, then the ILFD alone
setplot const
let f_vco = 0
let f_free = 0
let per_vco = 0
let per_free = 0
let free_hi = 0
let free_lo = 0
let vctrl = 0
let f_vco_ghz = 0
let f_free_ghz = 0
let swing_v = 0
let track_pct = 0
let a_ilfd = 0
let i_ilfd_ua = 0
let j = 0
while j < 3
  let point_v = map_vt[j]
  alter vctv dc = $&point_v
  alter vcti dc = $&point_v
  tran 50p 140n
  let vd = v(xcore.p0) - v(xcore.n0)
  meas tran per_vco trig vd val=0 rise=1 td=100n targ vd val=0 rise=21 td=100n
  meas tran a_ilfd avg i(Vilfd) from=100n to=120n
  let f_vco = 20/per_vco
  let i_ilfd_ua = a_ilfd*1e6
  destroy all

  alter vctv dc = $&vddv
  tran 50p 160n
  let id = v(il_p) - v(il_n)
  meas tran per_free trig id val=0 rise=1 td=100n targ id val=0 rise=11 td=100n
  meas tran free_hi max v(il_p) from=100n to=160n
  meas tran free_lo min v(il_p) from=100n to=160n
  let f_free = 10/per_free
  let vctrl = point_v
  let f_vco_ghz = f_vco/1e9
  let f_free_ghz = f_free/1e9
  let swing_v = free_hi - free_lo
  let track_pct = 100*(f_free/(f_vco/2) - 1)
  print vctrl f_vco_ghz f_free_ghz
  print swing_v i_ilfd_ua
  print track_pct
  destroy all
  let j = j + 1
end
.endc
.end
