* wake: PD release to CLK_READY, CLK_OUT duty and the Vctrl pin's lift at release, over four releases and one cut count, PD timed from CLK_READY and CLK_OUT by a co-simulated stimulus
.include ../circuit/outpace_clock.sp

* PD schedule
* benches/wake_stim.sv releases PD at 5 ns, holds each release until CLK_READY and ten CLK_OUT
* rises, and enters PD for 40 ns (a short power-down), again for 40 ns with a release cut 150 ns
* in, and for 150 ns while Vctrl steps from the 0.64 GHz value to the 0.96 GHz one.
* Its bridges read CLK_READY and CLK_OUT without load and drive only the bench's own sources: PD
* through 200 Ohm with 0.5 ns edges, and Vctrl's step, 1 ns long. The sequencer stays in kit cells.
.param vc1=0.5 vc2=0.5

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
Vc064 level_064 0 {vc1}
Vc096 level_096 0 {vc2}
Bctl vsrc 0 v=v(level_064) + (v(level_096) - v(level_064))*v(fast)
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Rpd pdsrc pd 200
Bpd pdsrc 0 v=v(map_mode)*v(pd_map) + (1 - v(map_mode))*v(pd_stim)
* The map's runs follow one another without a reset, and d_cosim starts the stimulus again only on
* one, so during the map PD comes from this source, released at 5 ns as the stimulus does.
Vpd_map pd_map 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
Vmap_mode map_mode 0 0
XDUT vdda vddd 0 vctrl pd clk_out ready outpace_clock
Cload clk_out 0 2p

Astim_in [ready clk_out] [ready_bit clk_bit] stim_in
Astim [ready_bit clk_bit] [run_bit fast_bit done_bit] stim
Astim_pd [run_bit] [pd_stim] stim_pd
Astim_out [fast_bit done_bit] [fast done] stim_out
.model stim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model stim d_cosim(simulation="$ROOT/build/cosim/wake_stim/wake_stim.so" delay=1p)
* run is PD inverted, because the operating point is taken with every bridge output low
.model stim_pd dac_bridge(out_low={vdd} out_high=0 t_rise=0.5n t_fall=0.5n)
.model stim_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

.save v(vdda) v(xdut.xcore.p0) v(xdut.xcore.n0) v(clk_out) v(ready) v(pd) v(done) v(vctrl) v(vsrc)
* gates of the ILFD's dummy clock inputs, under the extracted core's names
.save v(xdut.xcore.xilfd_xdum1_gp) v(xdut.xcore.xilfd_xdum1_gn) v(xdut.xcore.xilfd_xdum2_gp) v(xdut.xcore.xilfd_xdum2_gn)

.control
* ngspice drops trtol to 1 when a circuit holds XSPICE devices. We keep the default of 7, so that
* the analog blocks step as they did with a source for PD.
set xtrtol = 7

tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1
set vco_p = xdut.xcore.p0
set vco_n = xdut.xcore.n0
* The main run and the map's correcting runs step at 60 ps. Against 50 ps every t_ready_ns moved by
* under 0.1 ns and every duty by under 0.02% at ss_cold, and the run took 10% less time (signoff sim
* wake --corner ss_cold, both side by side).
set tran_step = 60p
set map_goals = ( 0 2 )
set map_levels = ( vc064 vc096 )
alter vmap_mode dc = 1
.include vctrl_map.inc

if (map_vt[0] = 0) | (map_vt[2] = 0)
  echo "wake: no live map point brackets a target frequency, so nothing is measured"
  quit
end
let vctrl_064 = map_vt[0]
let vctrl_096 = map_vt[2]
print vctrl_064 vctrl_096
* d_cosim starts its library again only on reset, so the main run follows one, which also gives PD
* back to the stimulus.
alterparam vc1 = $&vctrl_064
alterparam vc2 = $&vctrl_096
reset

* The stimulus ends the run. 7 us holds every release with CLK_READY at the 1000 ns limit.
stop when v(done) > 0.5
tran $tran_step 7u

let vco = v(xdut.xcore.p0) - v(xdut.xcore.n0)
let pd = v(pd)
let clk_out = v(clk_out)
let ready = v(ready)
* Vctrl pin and the current it returns through Rctl, for the lift at release
let vctrl = v(vctrl)
let r_ctl = @rctl[resistance]
let ictl = (v(vctrl) - v(vsrc))/r_ctl
set wr_singlescale
set wr_vecnames
wrdata wake.data pd ready clk_out vco vctrl ictl

* dummy gate extremes over the whole run, against the device's 1.95 V rating
let dummy_gate_v = -1e3
let dummy_gate_min_v = 1e3
foreach gate xdum1_gp xdum1_gn xdum2_gp xdum2_gn
  meas tran gate_high max v(xdut.xcore.xilfd_$gate)
  meas tran gate_low min v(xdut.xcore.xilfd_$gate)
  if gate_high > dummy_gate_v
    let dummy_gate_v = gate_high
  end
  if gate_low < dummy_gate_min_v
    let dummy_gate_min_v = gate_low
  end
end
print dummy_gate_v dummy_gate_min_v

* each release marked 1 ns before its PD fall
let half = vddv/2
echo "vdd = $&vddv" > wake.marks
let k = 1
foreach release settled short cut after_cut fast
  let t_pd = 0
  meas tran t_pd when v(pd)=$&half fall=$&k
  if t_pd > 0
    let mark = t_pd - 1n
    echo "t_$release = $&mark" >> wake.marks
  else
    echo "wake: PD does not fall for the $release release"
  end
  let k = k + 1
end
.endc
.end
