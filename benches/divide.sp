* divide: whole macro with the sequencer co-simulated from its RTL, wake once at 0.64 GHz, then Vctrl steps to 0.80 and 0.96 GHz
.include ../circuit/outpace_clock.sp
.param vc1=0.5 vc2=0.5 vc3=0.5 ts2=1.4u ts3=2.22u

* Vctrl steps at ts2 and ts3. The 0.64 GHz window closed by 1.301 us at ss_cold and its first two
* mismatch samples, 100 ns before the first step (signoff sim divide --corner ss_cold --samples 2).

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
Vctl vsrc 0 pwl(0 {vc1} {ts2} {vc1} {ts2+1n} {vc2} {ts3} {vc2} {ts3+1n} {vc3})
Rctl vsrc vctrl 10k
Cctl vctrl 0 2p
Vpd pdsrc 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
Rpd pdsrc pd 200
XDUT vdda 0 vctrl pd clk_out clk_int ready outpace_clock_analog
Cload clk_out 0 2p

* sequencer
* rtl/wake_seq.sv runs in Verilator through d_cosim (build/cosim, from make build) in place of the
* 111 transistors of its kit cells, which took about half of each run. The bridges are ideal, so kit
* cells stand between them and the macro's nets and load CLK_INT and PD as the synthesised netlist
* does: five buf_2 inputs on CLK_INT, each the same inverter as a flip-flop's clock pin, and one
* clkinv_1 on PD. READY drives CLK_READY through a buf_1, a little weaker than the flip-flop's output
* stage (0.52 and 0.79 um against 0.65 and 1 um), and an inv_1 stands in for the a31o_1 input that
* READY feeds back to. At tt CLK_READY rose 0.07 ns later than with the kit cells.
XCLK1 clk_int 0 0 vddd vddd seq_clk sky130_fd_sc_hd__buf_2
XCLK2 clk_int 0 0 vddd vddd clk_load2 sky130_fd_sc_hd__buf_2
XCLK3 clk_int 0 0 vddd vddd clk_load3 sky130_fd_sc_hd__buf_2
XCLK4 clk_int 0 0 vddd vddd clk_load4 sky130_fd_sc_hd__buf_2
XCLK5 clk_int 0 0 vddd vddd clk_load5 sky130_fd_sc_hd__buf_2
XPD pd 0 0 vddd vddd seq_pd_n sky130_fd_sc_hd__clkinv_1
Aseq_in [seq_pd_n seq_clk] [pd_n_bit clk_bit] seq_in
Aseq [pd_n_bit clk_bit] [ready_bit] seq_rtl
Aseq_out [ready_bit] [seq_ready] seq_out
XREADY seq_ready 0 0 vddd vddd ready sky130_fd_sc_hd__buf_1
XFEEDBACK ready 0 0 vddd vddd ready_load sky130_fd_sc_hd__inv_1
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_rtl d_cosim(simulation="$ROOT/build/cosim/wake_seq_cosim.so" delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

.save v(vdda) v(xdut.xcore.p0) v(xdut.xcore.n0) v(clk_out) v(ready)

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
* below a 50 ps run (900 ns of the macro at tt), and the correcting runs take that up. At 70 ps the
* targets came out up to 0.29% off at ff_cold, against 0.21% at 50 ps and 0.25% at 60 ps.
set tran_step = 60p
.include vctrl_map.inc

if (map_vt[0] = 0) | (map_vt[1] = 0) | (map_vt[2] = 0)
  echo "divide: no live map point brackets a target frequency, so nothing is measured"
  quit
end
let vctrl_064 = map_vt[0]
let vctrl_080 = map_vt[1]
let vctrl_096 = map_vt[2]
print vctrl_064 vctrl_080 vctrl_096
alterparam vc1 = $&vctrl_064
alterparam vc2 = $&vctrl_080
alterparam vc3 = $&vctrl_096
reset
* The run goes on 30 ns past the latest close of the 0.96 GHz window, so that the count has a
* VCO edge beyond the window's last CLK_OUT edge.
tran $tran_step 2.92u

* VCO frequency over the last 100 ns before each step
let vco = v(xdut.xcore.p0) - v(xdut.xcore.n0)
meas tran period_064 trig vco val=0 rise=1 td=1.3u targ vco val=0 rise=41 td=1.3u
meas tran period_080 trig vco val=0 rise=1 td=2.12u targ vco val=0 rise=41 td=2.12u
meas tran period_096 trig vco val=0 rise=1 td=2.79u targ vco val=0 rise=41 td=2.79u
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
echo "t_step_080 = 1.4e-6" >> divide.marks
echo "t_step_096 = 2.22e-6" >> divide.marks
* A window starts 120 ns after its step. By then f_VCO was within 0.06% of its final value in the
* divide runs at tt and ss_cold (samples 1 and 2 too).
echo "t_settle = 120e-9" >> divide.marks
.endc
.end
