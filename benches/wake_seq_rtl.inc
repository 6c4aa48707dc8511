* Sequencer from its RTL through d_cosim, behind kit cells, for benches that do not judge the sequencer
* rtl/wake_seq.sv runs in Verilator (build/cosim, from make build) in place of the 111 transistors of
* its kit cells, which took about half of each whole-macro run. The bridges are ideal, so kit cells
* stand between them and the macro's nets and load CLK_INT and PD as the synthesised netlist does:
* five buf_2 inputs on CLK_INT, each the same inverter as a flip-flop's clock pin, and one clkinv_1 on
* PD. READY drives CLK_READY through a buf_1, a little weaker than the flip-flop's output stage (0.52
* and 0.79 um against 0.65 and 1 um), and an inv_1 stands in for the a31o_1 input that READY feeds
* back to. In divide at tt CLK_READY rose 0.07 ns later than with the kit cells.
* wake_seq_pins holds the kit cells and bridges, with the bits PD_N_BIT and CLK_BIT in and READY_BIT
* out. The bridges take vdd from the corner and VSS must be ground.
.subckt wake_seq_pins CLK_INT PD READY VDD VSS PD_N_BIT CLK_BIT READY_BIT
XCLK1 CLK_INT VSS VSS VDD VDD seq_clk sky130_fd_sc_hd__buf_2
XCLK2 CLK_INT VSS VSS VDD VDD clk_load2 sky130_fd_sc_hd__buf_2
XCLK3 CLK_INT VSS VSS VDD VDD clk_load3 sky130_fd_sc_hd__buf_2
XCLK4 CLK_INT VSS VSS VDD VDD clk_load4 sky130_fd_sc_hd__buf_2
XCLK5 CLK_INT VSS VSS VDD VDD clk_load5 sky130_fd_sc_hd__buf_2
XPD PD VSS VSS VDD VDD seq_pd_n sky130_fd_sc_hd__clkinv_1
Aseq_in [seq_pd_n seq_clk] [PD_N_BIT CLK_BIT] seq_in
Aseq_out [READY_BIT] [seq_ready] seq_out
XREADY seq_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_1
XFEEDBACK READY VSS VSS VDD VDD ready_load sky130_fd_sc_hd__inv_1
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.ends wake_seq_pins

.subckt wake_seq_rtl CLK_INT PD READY VDD VSS
XPINS CLK_INT PD READY VDD VSS pd_n_bit clk_bit ready_bit wake_seq_pins
Aseq [pd_n_bit clk_bit] [ready_bit] seq_rtl
.model seq_rtl d_cosim(simulation="$ROOT/build/cosim/wake_seq/wake_seq_cosim.so" delay=1p)
.ends wake_seq_rtl
