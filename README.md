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

The table below is spec/table.md of RESULTS_RUN. Every figure comes from ngspice on the schematic,
with the estimated wire loads of the top level. The core is not drawn yet, so nothing here is
extracted. Rows with no figure have no testbench yet and stand in signoff/pending, as does the
planted ILFD load fault, which the divide testbench does not catch (doc/design_notes.rst).

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make sim` | Synthesises the sequencer and runs the divide testbench at the typical corner, printing its figures (about MINUTES_DIVIDE minutes on one core). |
| `make test` | What CI runs: builds everything from source, runs the measurement's tcltest cases, and runs `signoff run` on every configuration in signoff/ (about MINUTES_RUN minutes on 8 cores). |

`.ci/run` installs the Debian packages the project uses (tcl, tcllib, make and patch) and calls
`make test`. It needs ngspice, Yosys, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the machine.

## Sign-off

The project needs `signoff`, the sign-off command installed on its machines, and is judged by it.
signoff/outpace_clock.toml includes the specification's locked limits (signoff/outpace_clock.limits.toml)
and lists the cells, testbenches and planted faults. Only a run whose last line is SIGNOFF PASS is
signed off. Until then, signoff/pending lists every row that is not met and every part that is not
built yet, with its best figure and reason, and CI prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One hand-written SPICE subcircuit per block, and the top level `outpace_clock` with estimated wire loads |
| rtl/ | The wake-up sequencer in SystemVerilog |
| scripts/ | Yosys synthesis of the sequencer to sky130_fd_sc_hd, which writes build/wake_seq.spice |
| benches/ | ngspice testbenches and the measurement script (measure.tcl) |
| tests/ | tcltest cases of the measurement, and planted faults under tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design notes |
