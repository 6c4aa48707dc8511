# outpace-clock

outpace-clock is the column-ADC and readout clock macro of a CMOS image sensor, built at transistor
level in SKY130 for 1.62 to 1.98 V and -40 to 125 C. A three-stage differential ring VCO runs at
0.64 to 0.96 GHz on VCTRL. A second ring, a replica of the VCO with twice its node load, divides it
by two by injection locking. Three CML divide-by-2 stages and a CML-to-CMOS buffer follow, so CLK_OUT
is f_VCO / 16, 40 to 60 MHz, into 2 pF. The sensor holds PD high between frames. When PD falls the
macro starts, a small sequencer counts twelve output cycles and raises CLK_READY, and only then does
CLK_OUT run, with whole pulses.

```
VCTRL ─┬───────────────────────┬───────────────┐
       │ VCTRL_V               │ VCTRL_I       │
  ┌────▼─────┐ 3 phases  ┌─────▼──────┐ IL±  ┌─────────┐   ┌────────┐   ┌────────┐   ┌─────────┐
  │ VCO ring ├──────────►│ ILFD ring  ├─────►│ CML ÷2  ├──►│ CML ÷2 ├──►│ CML ÷2 ├──►│CML→CMOS ├─► CLK_OUT
  │+ replica │ to tails  │+ replica   │  AC  └─────────┘AC └────────┘AC └────────┘AC └─┬────▲──┘   (2 pF)
  └──────────┘           └────────────┘                                     CLK_INT   │    │ EN
       └──────────── ring_core ─────────────┘                                       ┌───▼────┴─┐
  bias: beta multiplier, start-up, PD ──► CML tails, buffer, VCM_CK       PD ──────►│ wake_seq ├─► CLK_READY
                                                                                    └──────────┘
```

## Results

The table below is spec/table.md of the `signoff run signoff/outpace_clock.toml` that `.ci/run`
made on a clean clone of commit 6261599 (signoff 1.6c, 8 cores), with its Status column shortened
and a Netlist column added. signoff's own table says "on the schematic" for every analog row of a
configuration of kind models; its notes in the same run say that bias, cml_div2, cml2cmos,
wake_seq and the kit cells around the co-simulated sequencer were simulated from their SPICE
netlists with no layout, and ring_core, which has a layout key, was simulated from its extraction
(capacitance only) in every testbench that holds it. The top level keeps its estimated wire loads
between the blocks. The divide and power_split testbenches run the sequencer from its RTL
(Verilator through ngspice's d_cosim), behind kit cells that load CLK_INT and PD as the
synthesised netlist does; every other testbench simulates the sequencer's kit cells. divide and
wake are timed by co-simulated stimuli that read CLK_READY and CLK_OUT: each Vctrl step and each
PD entry comes a set number of CLK_OUT periods after CLK_READY, so that a run ends once its
windows are measured. ilfd_track_min and model_track_min are missed, and the three divide
mismatch rows are not measured because one of their 40 samples (ss_cold sample 8) swings under
0.3 V and finds no live map point. All five stand in signoff/pending (doc/design_notes.rst). The
macro draws 2.08 mW at tt, against 4.83 mW before the core was drawn again and the dividers were
scaled (power_goal, at most 3 mW). The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the figures at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Divide ratio at 0.80 GHz, typical | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met | extracted ring_core, other blocks schematic, sequencer co-simulated from its RTL |
| Divide ratio over 32 output cycles at 0.64 GHz | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met | extracted ring_core, other blocks schematic, sequencer co-simulated from its RTL |
| Divide ratio over 32 output cycles at 0.80 GHz | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met | extracted ring_core, other blocks schematic, sequencer co-simulated from its RTL |
| Divide ratio over 32 output cycles at 0.96 GHz | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met | extracted ring_core, other blocks schematic, sequencer co-simulated from its RTL |
| Divide ratio at 0.64 GHz, 20 mismatch samples, slow 1.62 V at -40 C and 125 C | at least 16, at most 16 |  |  |  |  |  | 39 of 40 samples read 16, ss_cold sample 8 found no live map point, pending | extracted ring_core, other blocks schematic, sequencer co-simulated from its RTL |
| Divide ratio at 0.80 GHz, 20 mismatch samples, slow 1.62 V at -40 C and 125 C | at least 16, at most 16 |  |  |  |  |  | 39 of 40 samples read 16, ss_cold sample 8 found no live map point, pending | extracted ring_core, other blocks schematic, sequencer co-simulated from its RTL |
| Divide ratio at 0.96 GHz, 20 mismatch samples, slow 1.62 V at -40 C and 125 C | at least 16, at most 16 |  |  |  |  |  | 39 of 40 samples read 16, ss_cold sample 8 found no live map point, pending | extracted ring_core, other blocks schematic, sequencer co-simulated from its RTL |
| Lowest VCO frequency inside the Vctrl window | at most 0.64 | 0.39723 | GHz | tt | 0.35006 | 0.39723 | met | extracted ring_core, other blocks schematic |
| Highest VCO frequency inside the Vctrl window | at least 0.96 | 1.1176 | GHz | ss_cold | 1.1176 | 2.7997 | met | extracted ring_core, other blocks schematic |
| Power-down release to CLK_READY | at most 1000 | 464.88 | ns | ss_cold | 207.9 | 464.88 | met | extracted ring_core, other blocks schematic |
| Least CLK_OUT duty cycle after CLK_READY, 2 pF | at least 45 | 46.929 | % | ss_cold | 46.929 | 50.366 | met | extracted ring_core, other blocks schematic |
| Greatest CLK_OUT duty cycle after CLK_READY, 2 pF | at most 55 | 50.443 | % | ff_hot | 47.275 | 50.443 | met | extracted ring_core, other blocks schematic |
| Power-down supply current of the analog blocks | at most 5 | 1.0287 | uA | ff_hot | 1.0287 | 1.0287 | met | extracted ring_core, other blocks schematic |
| Total power at 0.96 GHz, 2 pF load | at most 6 | 2.0758 | mW | tt | 2.0758 | 2.0758 | met | extracted ring_core, other blocks schematic |
| Bias start-up from power-down to within 10% | at most 500 | 77.771 | ns | ff_cold | 20.171 | 77.771 | met | schematic (no ring_core in the testbench) |
| Model output frequency against transistors, mid-range Vctrl | at most 3 | 0.15407 | % | ss_hot | 0.051945 | 0.15407 | met | model against extracted ring_core, other blocks schematic |
| Sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met | RTL around the model (Verilator) |
| Sequencer bench checks made | at least 10 | 204 |  | tt | 204 | 204 | met | RTL around the model (Verilator) |
| Unknown sequencer outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL (Icarus) |
| Cycles checked after reset | at least 20 | 52 |  | tt | 52 | 52 | met | RTL (Icarus) |
| Sequencer setup slack, worst of slow and fast | at least 0 | 0.9883 | ns | tt | 0.9883 | 0.9883 | met | routed sky130_fd_sc_hd gates (OpenROAD) |
| Sequencer hold slack, worst of slow and fast | at least 0 | 0.1956 | ns | tt | 0.1956 | 0.1956 | met | routed sky130_fd_sc_hd gates (OpenROAD) |
| Sequencer routing violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed sky130_fd_sc_hd gates (OpenROAD) |
| ILFD locking range about its centre, typical, extracted | at least 15 | 49.54 | % | tt | 49.54 | 49.54 | met (stretch) | extracted ring_core, other blocks schematic |
| Divide ratio over the first 32 CLK_OUT cycles after a wake at 0.96 GHz | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met | extracted ring_core, other blocks schematic |
| Highest voltage of the ILFD's dummy clock-input gates against VSS, over wakes, running output and PD entries | at most 1.95 | 1.7225 | V | ff_hot | 1.486 | 1.7225 | met | extracted ring_core, other blocks schematic |
| Free-running ILFD over half the VCO frequency, less 1, at the 0.64, 0.80 and 0.96 GHz Vctrl, lowest | at least -5 | -11.723 | % | ff_cold | -11.723 | 3.6581 | missed, pending | extracted ring_core, other blocks schematic |
| Free-running ILFD over half the VCO frequency, less 1, at the 0.64, 0.80 and 0.96 GHz Vctrl, highest | at most 5 | 3.6581 | % | ss_hot | -11.723 | 3.6581 | met | extracted ring_core, other blocks schematic |
| Free-running ILFD swing at IL_P, peak to peak | at least 0.3 | 0.42365 | V | ss_cold | 0.42365 | 0.87106 | met | extracted ring_core, other blocks schematic |
| ILFD supply current over the first CML divider's at 0.96 GHz, after CLK_READY | at most 1 | 0.9895 |  | ss_cold | 0.64542 | 0.9895 | met | extracted ring_core, other blocks schematic, sequencer co-simulated from its RTL |
| Total power at 0.96 GHz, 2 pF load, the macro's own budget | at most 3 | 2.0758 | mW | tt | 2.0758 | 2.0758 | met | extracted ring_core, other blocks schematic |
| Model's free-running ILFD over half its VCO frequency, less 1, at mid-range Vctrl, lowest | at least -5 | -11.431 | % | ff_cold | -11.431 | 1.3038 | missed, pending | model, from block runs on extracted ring_core |
| Model's free-running ILFD over half its VCO frequency, less 1, at mid-range Vctrl, highest | at most 5 | 1.3038 | % | ss_hot | -11.431 | 1.3038 | met | model, from block runs on extracted ring_core |

The same CI run judged the drawn core alone (`signoff run signoff/ring_core.toml`, SIGNOFF PASS),
on its extracted netlist. DRC and LVS passed, both faults of the core were caught (an ILFD unit
capacitor left open, by LVS, and the VCO phases fed to the ILFD's tails in reversed order, by
core_divide), and core_divide read:

| Corner | Vctrl for 0.64 GHz | Vctrl for 0.96 GHz | ratio_il | Status |
|---|---|---|---|---|
| tt | 0.669 V | 0.565 V | 2 and 2 | met, extracted |
| ss_cold | 0.345 V | 0.249 V | 2 and 2 | met, extracted |
| ff_hot | 1.057 V | 0.934 V | 2 and 2 | met, extracted |

Supply current of each block in uA at 0.96 GHz after CLK_READY, from power_split in the same run
(extracted ring_core, other blocks schematic). The second and third dividers run at half the
first's tail and draw about half its current. The ILFD draws what the VCO draws, and less than the
first divider at every corner (ilfd_cost, at most 1.0).

| Block | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bias | 62.6 | 47.6 | 58.8 | 69.6 | 87.6 |
| VCO with its replica | 172.8 | 141.1 | 164.7 | 196.9 | 202.7 |
| ILFD with its replica | 174.0 | 142.2 | 165.3 | 199.3 | 203.7 |
| first divider | 210.6 | 143.8 | 177.6 | 212.9 | 315.6 |
| second divider | 107.4 | 78.3 | 104.5 | 107.2 | 161.2 |
| third divider | 107.0 | 78.1 | 105.4 | 107.0 | 161.2 |
| buffer with its 2 pF | 315.8 | 260.7 | 274.7 | 345.7 | 382.8 |
| ILFD over first divider | 0.83 | 0.99 | 0.93 | 0.94 | 0.65 |

The sequencer draws 2.84 uA, from the power bench at tt in the same run, which simulates its kit
cells and prints their current alone. power_split co-simulates the sequencer, so its sequencer
source carries only the kit cells at the sequencer's pins (3.2 uA at tt). Before this core, the
rings drew 820 and 835 uA at tt and each divider 216 to 218 uA (clean-clone CI run of 1a39c52).

## Views

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the macro's pins, operating
conditions and characteristics at every corner, with its plots.

| View | Made from | By | Checked by |
|---|---|---|---|
| Schematic of each block (SPICE) | circuit/*.sp, hand-written | | every testbench of signoff/outpace_clock.toml |
| Layout of ring_core (GDS) | layout/ring_core.tcl | `make layout` into build/layout/ | DRC and LVS in signoff/ring_core.toml |
| Extracted ring_core (SPICE, capacitance only) | the GDS | signoff's extraction, in its run folders | every testbench that holds ring_core |
| Sequencer RTL | rtl/wake_seq.sv, hand-written | | logic_bench, logic_reset |
| Sequencer gate netlist (SPICE of kit cells) | rtl/wake_seq.sv | `make build` (Yosys, scripts/synth_wake_seq.tcl) into build/wake_seq.spice | wake, power, pd_current |
| Sequencer for co-simulation (shared libraries) | rtl/wake_seq.sv with benches/wake_seq_cosim.sv, and with benches/divide_cosim.sv, which adds divide's Vctrl steps | `make build` (Verilator through ngspice's vlnggen) into build/cosim/ | power_split, divide |
| Routed sequencer (ODB, GDS) | rtl/wake_seq.sv, flow/ | the flow bench (stock OpenROAD flow) in its run folder | flow |
| Real-number model | model/outpace_clock.sv with rtl/wake_seq.sv | `make model` (Verilator) into build/model/ | model (against the transistors at every corner), tests/model.test |
| Model parameters | block simulations at each corner | the model bench, as model.params in its run folder | model |
| Datasheet plots (PNG) | tune at every corner, the model bench at tt, the GDS | `make datasheet` (scripts/datasheet.tcl, gnuplot) into doc/ | |

## Use

| Command | What it does |
|---|---|
| `make sim` | Synthesises the sequencer and runs the divide testbench at the typical corner, printing its figures (1.9 minutes at tt in the clean-clone CI run of 6261599, with eight runs sharing 8 cores, extracted ring_core, sequencer co-simulated from its RTL). |
| `make layout` | Draws ring_core with Magic into build/layout/ (a few seconds). |
| `make crossings` | Outside CI: each block's shortest testbench at the four crossings of signoff/crossings.toml, written to doc/crossings.rst, with CROSSINGS_WORKERS runs at once (3 unless set; its last run, on commit 6261599, took 5.5 minutes with 6). |
| `make compare` | Outside CI: runs power_split and the compare testbench (signoff/compare.toml) at tt, ss_cold and ff_hot on the schematic, and prints each block's supply current at 0.96 GHz for the macro and for the same chain with a plain cml_div2 on the VCO in the ILFD's place, into build/compare/compare.md as well (scripts/compare.tcl, COMPARE_JOBS cores, 2 unless set; 3.3 minutes with 2 beside `make crossings` on commit 6261599, which gave every figure and ended with exit status 0). An earlier run gave no figure for the macro at ff_hot, where the map's step is coarse for the schematic ring (doc/design_notes.rst). |
| `make model` | Builds the real-number model (model/outpace_clock.sv around rtl/wake_seq.sv) with Verilator into build/model/. |
| `make test-model` | The model's known-answer tests (tests/model.test on tests/cases/model_known.params). |
| `make frame-power` | Outside CI: the model over frames of readout at 0.96 GHz and power-down, against a clock left running (MODEL_PARAMS, FRAME_US, FRAME_SHARES). |
| `make datasheet` | Outside CI: runs tune at every corner and the model bench at tt, and draws doc/tuning.png and doc/wake.png with gnuplot, and doc/ring_core_layout.png (scripts/datasheet.tcl). |
| `make test` | What CI runs: builds everything from source, runs the measurement's and the model's tcltest cases, and runs `signoff run` on every configuration in signoff/. |

`.ci/run` is also the set-up: it installs the Debian packages the project uses (tcl, tcllib, make,
patch, time for the OpenROAD flow scripts, and gnuplot-nox for `make datasheet`) and calls `make
test`. It needs ngspice with d_cosim, Yosys, Magic, netgen, Icarus Verilog, Verilator, OpenROAD
with its flow scripts under `$FLOW_HOME`, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff`
on the machine, and stops when one is missing.

The clean-clone `.ci/run` of 6261599 took 30.6 minutes on 8 cores: 18.0 minutes for the macro's
testbenches, 10.0 for its four faults, and the rest for the builds, the tcltest cases and
signoff/ring_core.toml with its two faults (1.4 minutes). The macro's testbenches took 135.0
core-minutes, from the run folders' file times (minutes from a testbench's first start to its last
end, core-minutes summed over its runs):

| Testbench | Runs | Minutes | Core-minutes | Longest run (minutes) |
|---|---|---|---|---|
| divide | 45 | 11.0 | 80.6 | 2.1 |
| wake | 5 | 4.8 | 17.9 | 4.1 |
| model | 5 | 6.5 | 17.3 | 4.3 |
| tune | 5 | 2.1 | 5.0 | 1.2 |
| power_split | 5 | 1.4 | 4.6 | 1.0 |
| ilfd_track | 5 | 1.5 | 3.6 | 0.8 |
| ilfd_lock | 1 | 2.0 | 2.0 | 2.0 |
| power | 1 | 1.9 | 1.9 | 1.9 |
| flow | 1 | 1.2 | 1.2 | 1.2 |
| bias_start | 5 | 0.5 | 0.7 | 0.2 |
| logic_bench, pd_current, logic_reset | 1 each | 0.2 | 0.3 | 0.2 |

The model bench times the free-running ILFD from 100 ns after the release instead of 30 ns, so
that the dummy clock inputs' bias has settled (doc/design_notes.rst). The clean-clone run of
2cfd933, before that change, took 26.6 minutes, with 10.2 core-minutes in the model bench and 7.4
minutes of faults. The load fault on the model runs the model bench again at every corner, so the
faults now take 10.0 minutes. The row dummy_gate_max reads the wake testbench, which CI already
ran.

The clean-clone run of 1a39c52, on the former core, took 18.1 minutes, with 92.4 core-minutes in
the macro's testbenches (divide 60.6, wake 12.7, model 7.3), and that of 002dd6c, on the same
core, 24.8 minutes, so the whole run's wall time varies by a third on this machine. The model
bench's grid is now 0.05 V apart instead of 0.1 V (doc/design_notes.rst), which adds its part of
the rise. The leaner and the former core were not timed side by side. No testbench or fault has
joined CI since.

The clean-clone run of 43a7ecb had taken 35.5 minutes, with 193 core-minutes in the macro's
testbenches (divide 108.6, wake 42.7, power_split 13.7), and that of 6317a15 99.6 minutes with
722. Since then divide and power_split run the sequencer from its RTL, divide and wake end once
their windows are measured, the Vctrl map's correcting runs are a third as long and run only for
the targets a testbench uses, the map sets its points without reading the circuit again, and wake
steps at 60 ps (doc/design_notes.rst). No planted fault aimed at divide or power_split, so every
fault stays on the testbench it had.

The work against the drawn core's landing was measured as one run each of divide, wake and
power_split at ss_cold (`signoff sim signoff/outpace_clock.toml BENCH --corner ss_cold --samples
0`, wall seconds) on e7b1b8f and on 157bc3e, one after the other on this machine with nothing else
running, and weighted by the runs each has in CI. Later commits change only comments and
documents. The first pair ran old before new for each testbench, the second new before old.

| Testbench | Runs in CI | e7b1b8f | 157bc3e | e7b1b8f | 157bc3e |
|---|---|---|---|---|---|
| divide | 45 | 130.3 | 67.2 | 131.4 | 71.8 |
| wake | 5 | 280.5 | 130.4 | 269.8 | 120.3 |
| power_split | 5 | 75.7 | 34.0 | 76.9 | 32.6 |
| Weighted (minutes) | | 127.4 | 64.1 | 127.4 | 66.6 |
| New over old | | | 50.3% | | 52.2% |

The same run varies by up to 20% from hour to hour on this machine (e7b1b8f's divide read 130 to
161 s within two hours), so neither pair is closer to the truth than the other. A first pair on
9ae125c, before the map stopped reading the circuit again at each point, read 64.7%.

## Sign-off

The project needs `signoff`, the sign-off command installed on its machines, and is judged by it.
Only a run whose last line is SIGNOFF PASS is signed off. Until then, signoff/pending lists every
row that is not met and every part that is not built yet, with its best figure and reason, and CI
prints that list. CI runs two configurations:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/outpace_clock.toml | models | The whole macro at five corners and in 2 x 20 mismatch samples, the real-number model against it at every corner, and the sequencer's bench, reset test and flow, with the locked limits of signoff/outpace_clock.limits.toml, the project's own rows (wake_lock_096, ilfd_track_min, ilfd_track_max, ilfd_swing, ilfd_cost, power_goal, model_track_min, model_track_max) and four faults: the ILFD's six load units left out (aimed at ilfd_track_max, and again at model_track_max through the model's parameters), the buffer's output PMOS at minimum length (pd_current) and READY set on a rising edge (logic_bench) |
| signoff/ring_core.toml | analog | The drawn core alone: DRC in KLayout and Magic, LVS in netgen, capacitance extraction, the row core_divide at tt, ss_cold and ff_hot, and two faults in both views of the core: an ILFD unit capacitor left open (LVS) and the injection phases reversed (core_divide) |

ring_core is the only listed cell of signoff/ring_core.toml, so its testbench (benches/core.sp)
includes circuit/bias.sp and circuit/cml_div2.sp itself, as the core's real neighbours.
signoff/crossings.toml adds the four crossings of the specification's ranges to the macro's
configuration. It is run by `make crossings`, outside CI, and its results are in doc/crossings.rst.
signoff/compare.toml adds the compare testbench (benches/compare.sp) to the macro's configuration
and is run by `make compare`, also outside CI. Its chain is power_split's with the ILFD taken out of
ring_core and a cml_div2 driven from the VCO's P0 and N0, with a dummy of that divider's clock input
on each other pair of VCO nodes (the ILFD's own cml_input_dummy). Its divider lines are copies of
those in circuit/outpace_clock_blocks.inc, and the VCO half of ring_core is copied from
circuit/ring_core.sp. scripts/compare.tcl stops before any run when a copy no longer reads as its
source, so that a resized block is copied again.

## Core layout

layout/ring_core.tcl draws ring_core in Magic from the kit's device generators, and `make layout`
builds it into build/layout/. The VCO is on the left and the ILFD mirrored on the right, stage k
facing stage k, each ring inside its own guard ring. A stage is two rows of devices: the input pair
either side of the tail with a preset nfet at each end, and the two load stacks back to back with a
preset pfet at each end. Multi-finger devices are drawn as one generator device with their nf
fingers. Each node runs down a column beside its own input device to the next stage's input, and
its MIM unit sits beside it in a column of units and dummies. The input devices change sides from
stage to stage, so no node crosses a stage, and the wire from stage 2 back to stage 0 runs up a
column of its own in metal4. The ILFD's tail gates run between the rings on tracks shielded by VSS
down to their resistors under the VCO. The ILFD's dummy clock inputs sit under the ILFD, and their
bias resistors end on a metal2 line along the bottom, labelled VCM_CK, the core's pin for the bias
that the first divider's clock gates share.

The core measures 74.92 x 82.52 um (6,182 um2 as signoff reports it), is DRC clean in both decks,
matches LVS, and its extraction meets core_divide at tt, ss_cold and ff_hot (`signoff run
signoff/ring_core.toml` on this machine, SIGNOFF PASS). Each ring node carries this extracted
wiring, every capacitor on the net summed (`signoff extract signoff/ring_core.toml ring_core`):

| Node | VCO (fF) | ILFD (fF) |
|---|---|---|
| P0 | 4.94 | 4.71 (IL_P) |
| N0 | 4.98 | 4.74 (IL_N) |
| P1 | 4.91 | 8.26 |
| N1 | 4.93 | 8.14 |
| P2 | 6.87 | 9.35 |
| N2 | 6.87 | 9.20 |

P2 and N2 carry the wire back to stage 0. The ILFD's P1 to N2 also drive a dummy clock input,
whose 3.5 um coupling unit adds about 1.5 fF of fringe. Every row of signoff/outpace_clock.toml simulates the
extracted core. doc/ring_core_layout.png was rendered from the GDS of `make layout` by
scripts/layout_png.py.

![ring_core layout](doc/ring_core_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One hand-written SPICE subcircuit per block, the top level `outpace_clock` with estimated wire loads, and `outpace_clock_analog`, the same less the sequencer (both include outpace_clock_blocks.inc) |
| rtl/ | The wake-up sequencer in SystemVerilog |
| model/ | The real-number model of the macro, its run for the model bench and its frame-power run |
| flow/ | The sequencer's stock OpenROAD flow on sky130_fd_sc_hd: run.tcl, config.mk and the SDC |
| layout/ | The Magic script that draws ring_core |
| scripts/ | Yosys synthesis of the sequencer to sky130_fd_sc_hd (writes build/wake_seq.spice), the model's Verilator build, the crossings run, the chain comparison and the datasheet's plots |
| benches/ | ngspice testbenches, the measurement script (measure.tcl), the Vctrl map they share, and the co-simulated parts of wake, divide and power_split (SystemVerilog) |
| tests/ | tcltest cases of the measurement and of the model, the model's known-answer table under tests/cases/, and planted faults under tests/faults/ |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | The datasheet with its plots (made by `make datasheet`), design review, design notes and the crossings |
