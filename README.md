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
made on a clean clone of commit 8cee95d (signoff 1.6c, 8 cores). Every figure comes from ngspice
on the schematic, with the estimated wire loads of the top level: the macro's rows still simulate
the schematic core, because the drawn core misses core_divide at ss_cold. Rows with no figure have
no testbench yet and stand in signoff/pending, as do ilfd_track_min and ilfd_cost, which are
missed (doc/design_notes.rst).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Divide ratio at 0.80 GHz, typical | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Divide ratio over 32 output cycles at 0.64 GHz | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Divide ratio over 32 output cycles at 0.80 GHz | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Divide ratio over 32 output cycles at 0.96 GHz | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Divide ratio at 0.64 GHz, 20 mismatch samples, slow 1.62 V at -40 C and 125 C | at least 16, at most 16 | 16 |  | ss_cold sample 1 | 16 | 16 | met on the schematic |
| Divide ratio at 0.80 GHz, 20 mismatch samples, slow 1.62 V at -40 C and 125 C | at least 16, at most 16 | 16 |  | ss_cold sample 1 | 16 | 16 | met on the schematic |
| Divide ratio at 0.96 GHz, 20 mismatch samples, slow 1.62 V at -40 C and 125 C | at least 16, at most 16 | 16 |  | ss_cold sample 1 | 16 | 16 | met on the schematic |
| Lowest VCO frequency inside the Vctrl window | at most 0.64 | 0.41228 | GHz | tt | 0.34025 | 0.41228 | met on the schematic |
| Highest VCO frequency inside the Vctrl window | at least 0.96 | 1.0882 | GHz | ss_cold | 1.0882 | 2.8397 | met on the schematic |
| Power-down release to CLK_READY | at most 1000 | 479.6 | ns | ss_cold | 227.08 | 479.6 | met on the schematic |
| Least CLK_OUT duty cycle after CLK_READY, 2 pF | at least 45 | 47.172 | % | ss_cold | 47.172 | 50.371 | met on the schematic |
| Greatest CLK_OUT duty cycle after CLK_READY, 2 pF | at most 55 | 50.401 | % | ff_hot | 47.372 | 50.401 | met on the schematic |
| Power-down supply current of the analog blocks | at most 5 | 3.7838 | uA | ff_hot | 3.7838 | 3.7838 | met on the schematic |
| Total power at 0.96 GHz, 2 pF load | at most 6 | 3.4092 | mW | tt | 3.4092 | 3.4092 | met on the schematic |
| Bias start-up from power-down to within 10% | at most 500 | 132.27 | ns | ff_cold | 16.771 | 132.27 | met on the schematic |
| Model output frequency against transistors, mid-range Vctrl | at most 3 |  | % |  |  |  | not measured |
| Sequencer bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer bench checks made | at least 10 |  |  |  |  |  | not measured |
| Unknown sequencer outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Cycles checked after reset | at least 20 |  |  |  |  |  | not measured |
| Sequencer setup slack, worst of slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, worst of slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  |  |  |  |  | not measured |
| ILFD locking range about its centre, typical, extracted | at least 15 | 64.871 | % | tt | 64.871 | 64.871 | met on the schematic (stretch) |
| Divide ratio over the first 32 CLK_OUT cycles after a wake at 0.96 GHz | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Free-running ILFD over half the VCO frequency, less 1, at the 0.64, 0.80 and 0.96 GHz Vctrl, lowest | at least -5 | -16.767 | % | ff_cold | -16.767 | 4.5932 | missed on the schematic |
| Free-running ILFD over half the VCO frequency, less 1, at the 0.64, 0.80 and 0.96 GHz Vctrl, highest | at most 5 | 4.5932 | % | ss_hot | -16.767 | 4.5932 | met on the schematic |
| Free-running ILFD swing at IL_P, peak to peak | at least 0.3 | 0.53014 | V | ss_cold | 0.53014 | 0.94697 | met on the schematic |
| ILFD supply current over the first CML divider's at 0.96 GHz, after CLK_READY | at most 1 | 2.3205 |  | ss_cold | 1.4828 | 2.3205 | missed on the schematic |

The same CI run judged the drawn core alone (`signoff run signoff/ring_core.toml`), on its
extracted netlist. DRC, LVS and the layout fault passed, and core_divide read:

| Corner | Vctrl for 0.64 GHz | Vctrl for 0.96 GHz | ratio_il | Status |
|---|---|---|---|---|
| tt | 0.557 V | 0.405 V | 2 and 2 | met, extracted |
| ff_hot | 0.940 V | 0.768 V | 2 and 2 | met, extracted |
| ss_cold | | | | not measured: the extracted VCO reaches 0.63 GHz at Vctrl = 0.2 V (pending) |

Supply current of each block at 0.96 GHz after CLK_READY, from power_split at tt in the same run
(schematic): VCO 426 uA, ILFD 442 uA, first, second and third dividers 217, 216 and 216 uA, buffer
with its 2 pF 310 uA, bias 63 uA and sequencer 2.8 uA.

## Use

| Command | What it does |
|---|---|
| `make sim` | Synthesises the sequencer and runs the divide testbench at the typical corner, printing its figures (6.6 minutes for `signoff sim signoff/outpace_clock.toml divide --corner tt --samples 0` alone on this machine, schematic). |
| `make layout` | Draws ring_core with Magic into build/layout/ (a few seconds). |
| `make crossings` | Outside CI: each block's shortest testbench at the four crossings of signoff/crossings.toml, written to doc/crossings.rst (69 minutes in its last run). |
| `make test` | What CI runs: builds everything from source, runs the measurement's tcltest cases, and runs `signoff run` on every configuration in signoff/. |

`.ci/run` installs the Debian packages the project uses (tcl, tcllib, make and patch) and calls
`make test`. It needs ngspice, Yosys, Magic, netgen, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the machine.

The clean-clone `.ci/run` of 8cee95d took 88.2 minutes on 8 cores, 58 over the 30 minute aim.
The macro's testbenches took 85.1 of them, its two circuit faults 1.6 and the whole of
signoff/ring_core.toml 1.3. Of the 648 core-minutes of testbench simulation, the 45 divide runs
(5 corners and 2 x 20 mismatch samples) took 510, at 11.3 minutes each on average and 14.9 at
most with eight runs at once, so divide is the costliest testbench. The 5 wake runs took 93
(19.8 at most), power_split 26, power 5.5, and ilfd_track, tune, ilfd_lock, bias_start and
pd_current 13 together.

## Sign-off

The project needs `signoff`, the sign-off command installed on its machines, and is judged by it.
Only a run whose last line is SIGNOFF PASS is signed off. Until then, signoff/pending lists every
row that is not met and every part that is not built yet, with its best figure and reason, and CI
prints that list. CI runs two configurations:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/outpace_clock.toml | models | The whole macro at five corners and in 2 x 20 mismatch samples, with the locked limits of signoff/outpace_clock.limits.toml, the project's own rows (wake_lock_096, ilfd_track_min, ilfd_track_max, ilfd_swing, ilfd_cost) and the two circuit faults |
| signoff/ring_core.toml | analog | The drawn core alone: DRC in KLayout and Magic, LVS in netgen, capacitance extraction, the row core_divide at tt, ss_cold and ff_hot, and the layout fault |

ring_core is the only listed cell of signoff/ring_core.toml, so its testbench (benches/core.sp)
includes circuit/bias.sp and circuit/cml_div2.sp itself, as the core's real neighbours.
signoff/crossings.toml adds the four crossings of the specification's ranges to the macro's
configuration. It is run by `make crossings`, outside CI, and its results are in doc/crossings.rst.

## Core layout

layout/ring_core.tcl draws ring_core in Magic from the kit's device generators, and `make layout`
builds it into build/layout/. One array of MIM units, ringed by dummies, sits in the centre with
row k level with stage k of both rings. The VCO is on its left and the ILFD mirrored on its right,
stage k facing stage k, each ring inside its own guard ring, with the ILFD's bias resistors and
input dummies below. Each stage is one row of devices, its wide devices drawn as nf=1 pieces in
parallel, and its two nodes run on metal3 straight into the array. The core measures
160.76 x 138.45 um (22,296 um2 as signoff reports it), is DRC clean in both decks and matches LVS
(`signoff run signoff/ring_core.toml` on this machine, SIGNOFF PASS).

In that run's extraction each VCO node carries 19.5 to 20.4 fF of wiring, and the extracted core
meets core_divide at tt, ss_cold and ff_hot. Every row of signoff/outpace_clock.toml simulates the
extracted core. The ring stage drives twice the current of the first design, with no MIM load on
the VCO's nodes, because the drawn wiring of a ring with the first design's drive missed 0.96 GHz at
ss_cold (doc/design_notes.rst). doc/ring_core_layout.png was rendered from the GDS of `make layout`
by scripts/layout_png.py.

![ring_core layout](doc/ring_core_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One hand-written SPICE subcircuit per block, and the top level `outpace_clock` with estimated wire loads |
| rtl/ | The wake-up sequencer in SystemVerilog |
| layout/ | The Magic script that draws ring_core |
| scripts/ | Yosys synthesis of the sequencer to sky130_fd_sc_hd (writes build/wake_seq.spice), the crossings run and the layout picture |
| benches/ | ngspice testbenches and the measurement script (measure.tcl) |
| tests/ | tcltest cases of the measurement, and planted faults under tests/faults/ |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Design review, design notes, the crossings and the layout picture |
