* divide: whole macro with the sequencer co-simulated from its RTL, wake once at 0.64 GHz, then Vctrl steps to 0.80 and 0.96 GHz, each 32 CLK_OUT periods after the last
.include ../circuit/outpace_clock.sp
.param vc1=0.5 vc2=0.5 vc3=0.5

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
* Vctrl for each target, and the stimulus's steps between them
Vc064 level_064 0 {vc1}
Vc080 level_080 0 {vc2}
Vc096 level_096 0 {vc3}
Bctl vsrc 0 v=v(level_064) + (v(level_080) - v(level_064))*v(step_080) + (v(level_096) - v(level_080))*v(step_096)
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
Rpd pdsrc pd 200
XDUT vdda 0 vctrl pd clk_out clk_int ready outpace_clock_analog
Cload clk_out 0 2p

* sequencer and Vctrl steps
* benches/divide_cosim.sv holds the sequencer's RTL and the stimulus, because ngspice allows one
* d_cosim instance a circuit. The stimulus steps Vctrl from the 0.64 GHz value to the 0.80 and 0.96
* GHz ones, each step 1 ns long and 2 ns after the 32 periods of the window before it, and ends the
* run 120 ns after the last step and 32 periods later. It reads CLK_OUT through a bridge without
* load, and its steps drive only Vctrl's source.
.include wake_seq_rtl.inc
XSEQ clk_int pd ready vddd 0 pd_n_bit clk_bit ready_bit wake_seq_pins
Aclk_out [clk_out] [clk_out_bit] stim_in
Acosim [pd_n_bit clk_bit clk_out_bit] [ready_bit step_080_bit step_096_bit done_bit] cosim
Astim [step_080_bit step_096_bit done_bit] [step_080 step_096 done] stim_out
.model stim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model cosim d_cosim(simulation="$ROOT/build/cosim/divide_cosim/divide_cosim.so" delay=1p)
.model stim_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

.save v(vdda) v(xdut.xcore.p0) v(xdut.xcore.n0) v(clk_out) v(ready) v(step_080) v(step_096) v(done)

.control
* ngspice drops trtol to 1 when a circuit holds XSPICE devices. We keep the default of 7, so that
* the analog blocks step as they did with the sequencer's kit cells.
set xtrtol = 7

tran 1p 2p
let vdd_now = v(vdda)[0]
setplot const
let vddv = tran1.vdd_now
destroy tran1
set vco_p = xdut.xcore.p0
set vco_n = xdut.xcore.n0

* The main run and the map's correcting runs step at 60 ps. At a fixed Vctrl this reads f_VCO 0.14%
* below a 50 ps run (900 ns of the macro at tt), and the correcting runs take that up. At 70 ps
* f_VCO at 0.80 GHz came out 0.4% low at ff_cold, against at most 0.09% off at 60 ps.
set tran_step = 60p
set map_levels = ( vc064 vc080 vc096 )
.include vctrl_map.inc

if (map_vt[0] = 0) | (map_vt[1] = 0) | (map_vt[2] = 0)
  echo "divide: no live map point brackets a target frequency, so nothing is measured"
  quit
end
let vctrl_064 = map_vt[0]
let vctrl_080 = map_vt[1]
let vctrl_096 = map_vt[2]
print vctrl_064 vctrl_080 vctrl_096
* d_cosim starts its library again only on reset, so the main run follows one.
alterparam vc1 = $&vctrl_064
alterparam vc2 = $&vctrl_080
alterparam vc3 = $&vctrl_096
reset

* The stimulus ends the run. 3.5 us holds the three windows with CLK_READY at the 1000 ns limit.
stop when v(done) > 0.5
tran $tran_step 3.5u

let half = 0.5
meas tran t_step_080 when v(step_080)=$&half rise=1
meas tran t_step_096 when v(step_096)=$&half rise=1
let t_end = time[length(time) - 1]

* VCO frequency over 40 periods before each step and before the end
let vco = v(xdut.xcore.p0) - v(xdut.xcore.n0)
let from_064 = t_step_080 - 70n
let from_080 = t_step_096 - 60n
let from_096 = t_end - 50n
meas tran period_064 trig vco val=0 rise=1 td=$&from_064 targ vco val=0 rise=41 td=$&from_064
meas tran period_080 trig vco val=0 rise=1 td=$&from_080 targ vco val=0 rise=41 td=$&from_080
meas tran period_096 trig vco val=0 rise=1 td=$&from_096 targ vco val=0 rise=41 td=$&from_096
let f_vco_064_ghz = 40/period_064/1e9
let f_vco_080_ghz = 40/period_080/1e9
let f_vco_096_ghz = 40/period_096/1e9
print f_vco_064_ghz f_vco_080_ghz f_vco_096_ghz

let clk_out = v(clk_out)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata divide.data vco clk_out ready
echo "vdd = $&vddv" > divide.marks
echo "t_step_080 = $&t_step_080" >> divide.marks
echo "t_step_096 = $&t_step_096" >> divide.marks
* A window starts 120 ns after its step. By then f_VCO was within 0.06% of its final value in the
* divide runs at tt and ss_cold (samples 1 and 2 too).
echo "t_settle = 120e-9" >> divide.marks
.endc
.end
