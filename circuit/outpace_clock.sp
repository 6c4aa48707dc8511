* outpace_clock: top level of the clock macro, with estimated wire loads between the blocks
* The C elements of outpace_clock_blocks.inc are wiring estimates, not design capacitors. ring_core is
* simulated from its extracted layout, which covers the wiring inside the core only, so every estimate
* stays: each is a wire between blocks of a top level that is not drawn (CW1 and CW2 the run from the
* core's IL_P and IL_N ports to the first divider).

* Both subcircuits take the same blocks from one file, rather than outpace_clock instancing
* outpace_clock_analog, so that inner nodes keep their names (xdut.xcore.p0) in every bench.

* everything but the sequencer, for benches that bring their own
.subckt outpace_clock_analog VDDA VSS VCTRL PD CLK_OUT CLK_INT CLK_READY
.include outpace_clock_blocks.inc
.ends outpace_clock_analog

.subckt outpace_clock VDDA VDDD VSS VCTRL PD CLK_OUT CLK_READY
.include outpace_clock_blocks.inc
XSEQ CLK_INT PD CLK_READY VDDD VSS wake_seq
.ends outpace_clock
