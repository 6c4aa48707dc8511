outpace-clock datasheet
=======================

outpace-clock is the column-ADC and readout clock of a CMOS image sensor, in SKY130 for 1.62 to
1.98 V and -40 to 125 C. A three-stage differential ring VCO runs at 0.64 to 0.96 GHz on VCTRL. A
second ring, the VCO's replica with twice its node load, divides it by two by injection locking, so
the fastest divider draws no CML current of its own. Three CML divide-by-2 stages and a CML-to-CMOS
buffer follow, and CLK_OUT is f_VCO / 16, 40 to 60 MHz, into 2 pF. The sensor holds PD high between
frames. When PD falls the macro starts, a small sequencer counts twelve cycles of the internal clock
and raises CLK_READY, and only then does CLK_OUT run, with whole pulses.

.. code-block:: text

   VCTRL ─┬───────────────────────┬───────────────┐
          │ VCTRL_V               │ VCTRL_I       │
     ┌────▼─────┐ 3 phases  ┌─────▼──────┐ IL±  ┌─────────┐   ┌────────┐   ┌────────┐   ┌─────────┐
     │ VCO ring ├──────────►│ ILFD ring  ├─────►│ CML ÷2  ├──►│ CML ÷2 ├──►│ CML ÷2 ├──►│CML→CMOS ├─► CLK_OUT
     │+ replica │ to tails  │+ replica   │  AC  └─────────┘AC └────────┘AC └────────┘AC └─┬────▲──┘   (2 pF)
     └──────────┘           └────────────┘                                     CLK_INT   │    │ EN
          └──────────── ring_core ─────────────┘                                       ┌───▼────┴─┐
     bias: beta multiplier, start-up, PD ──► CML tails, buffer, VCM_CK       PD ──────►│ wake_seq ├─► CLK_READY
                                                                                       └──────────┘

Where the figures come from
---------------------------

Figures are of three kinds, and each table says which. Transistor figures come from ngspice on
the extracted ring_core (its layout, capacitance only) with the other blocks as their schematics
and estimated wire loads between them, in the clean-clone CI run named below. Model figures come
from the real-number model with the parameters that its bench took from block simulations in the
same run. A few figures come from a single ``signoff sim`` of one testbench, which is named beside
them. Nothing here is trimmed.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - Analog blocks at vdd. The power-down current is this pin's current.
   * - VDDD
     - supply
     - Sequencer at vdd.
   * - VSS
     - ground
     - Tied to the substrate once.
   * - VCTRL
     - analog input
     - VCO control, 0.2 V to vdd - 0.2 V. The VCO slows as VCTRL rises. All figures are taken with
       VCTRL driven through 10 kOhm with 2 pF at the pin.
   * - PD
     - input
     - Power-down, CMOS at VDDA's level, high for power-down, asynchronous. It must be high while
       the supply ramps. Driven high from a lower supply, PD leaves PMOS switches on VDDA partly
       on, and the power-down current misses the specification's limit.
   * - CLK_OUT
     - output
     - f_VCO / 16 into 2 pF. Low in power-down and until CLK_READY.
   * - CLK_READY
     - output
     - Low in power-down. Rises after twelve internal clock cycles from PD's release, on a falling
       edge of the internal clock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, VDDA and VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - VCTRL
     - 0.2
     -
     - vdd - 0.2
     - V
   * - CLK_OUT load
     -
     - 2
     -
     - pF
   * - VCTRL source resistance, as characterised
     -
     - 10
     -
     - kOhm

The corners are typical (tt, 1.8 V, 27 C), slow transistors with high resistance and capacitance at
1.62 V (ss_cold at -40 C, ss_hot at 125 C), and fast transistors with low resistance and
capacitance at 1.98 V (ff_cold at -40 C, ff_hot at 125 C). The crossings of these ranges were run
outside CI (doc/crossings.rst).

Electrical characteristics
--------------------------

Every figure in this section comes from the clean-clone ``.ci/run`` of commit 6261599 (``signoff
run signoff/outpace_clock.toml``, whose table is spec/table.md and spec/values.csv, and the run
logs of its benches), unless it names another run. ring_core is simulated from its extracted
layout (capacitance only) in every testbench that holds it. bias, cml_div2, cml2cmos and the
sequencer's kit cells are simulated from their SPICE netlists with estimated wire loads between the
blocks. Model figures are marked as such.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Unit
   * - Divide ratio at 0.64, 0.80 and 0.96 GHz
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
     -
   * - Divide ratio, 20 mismatch samples each
     -
     - 16 in 19 of 20
     - 16
     -
     -
     - 16
     -
   * - Lowest f_VCO timed in the VCTRL window (the ring runs lower still)
     - 0.397
     - 0.388
     - 0.367
     - 0.377
     - 0.350
     - at most 0.64
     - GHz
   * - Highest f_VCO in the VCTRL window
     - 2.051
     - 1.118
     - 1.452
     - 2.688
     - 2.800
     - at least 0.96
     - GHz
   * - PD release to CLK_READY, worst of four releases
     - 381.8
     - 464.9
     - 422.0
     - 348.7
     - 325.3
     - at most 1000
     - ns
   * - CLK_OUT duty into 2 pF, least
     - 49.18
     - 46.93
     - 49.99
     - 48.50
     - 50.23
     - at least 45
     - %
   * - CLK_OUT duty into 2 pF, greatest
     - 49.50
     - 48.36
     - 50.22
     - 49.05
     - 50.44
     - at most 55
     - %
   * - Bias start-up to within 10%, worst
     - 65.2
     - 67.3
     - 44.1
     - 77.8
     - 44.3
     - at most 500
     - ns
   * - Total power at 0.96 GHz, 2 pF
     - 2.08
     -
     -
     -
     -
     - at most 6
     - mW
   * - Power-down current of VDDA
     -
     -
     -
     -
     - 1.03
     - at most 5
     - uA
   * - Model CLK_OUT against the transistors, mid-range VCTRL
     - 0.09
     - 0.09
     - 0.15
     - 0.05
     - 0.12
     - at most 3
     - %
   * - Highest gate voltage of the ILFD's dummy clock inputs, over the wake testbench
     - 1.61
     - 1.49
     - 1.52
     - 1.66
     - 1.72
     - at most 1.95
     - V

The sequencer's own rows are met as well: logic_bench made 204 checks with no failure,
logic_reset saw no unknown output over 52 cycles, and the stock OpenROAD flow routed it with no
violation and 0.988 ns of setup and 0.196 ns of hold slack, the worse of its slow and fast corners
with a 5% derate at a 100 MHz CLK_INT.

Tuning
------

The VCO slows as VCTRL rises. At every corner the tune bench times it from the bottom of the VCTRL
window up to a VCTRL well inside the window. Above the last VCTRL at which the tune bench can time
it, the VCO runs more slowly still, and CLK_READY still rises with CLK_OUT below 40 MHz. CLK_READY
does not show that the clock is in range. A PLL closed around the macro must therefore start from,
or pull toward, a low VCTRL. The tuning gain is steep: the whole 0.64 to 0.96 GHz range lies
within about 0.1 V of VCTRL. Kvco is taken from two points 10 mV either side of the VCTRL for
0.80 GHz.

The timed span and Kvco come from the tune bench (transistors).

.. list-table::
   :header-rows: 1

   * - Corner
     - VCTRL span timed by the tune bench
     - f_VCO at 0.2 V
     - Lowest f_VCO the tune bench times
     - Kvco at 0.80 GHz
   * - tt
     - 0.2 to 0.763 V
     - 2.051 GHz
     - 0.397 GHz
     - -3.10 GHz/V
   * - ss_cold
     - 0.2 to 0.429 V
     - 1.118 GHz
     - 0.388 GHz
     - -3.34 GHz/V
   * - ss_hot
     - 0.2 to 0.708 V
     - 1.452 GHz
     - 0.367 GHz
     - -2.20 GHz/V
   * - ff_cold
     - 0.2 to 0.904 V
     - 2.688 GHz
     - 0.377 GHz
     - -3.35 GHz/V
   * - ff_hot
     - 0.2 to 1.2 V
     - 2.800 GHz
     - 0.350 GHz
     - -2.62 GHz/V

The VCTRL for each target, from the divide bench's map at each corner, shows how narrow the range
is: at tt 0.669 V gives 0.64 GHz and 0.565 V gives 0.96 GHz, at ss_cold 0.344 and 0.248 V, and
at ff_hot 1.056 and 0.933 V.

.. figure:: tuning.png

   f_VCO against VCTRL at the five corners (tune bench in this datasheet's CI run, extracted
   ring_core, other blocks schematic, drawn by scripts/datasheet.tcl with ``--tune`` on that run's
   folder). The dashed lines mark 0.64 and 0.96 GHz.

When PD is released, the load gate lines of both rings, clamped to VDDA in power-down, connect to
VCTRL, and their gate charge lifts the pin. The wake bench drives VCTRL through the characterised
10 kOhm with 2 pF at the pin and prints the lift at the first release from a settled PD, and the
charge that the pin then returns through the 10 kOhm. A loop filter on VCTRL must take this charge
at every wake-up. The leaner stage carries about a fifth of the former load gate, whose lift was
0.165 V at tt (design notes, "Vctrl lifted by power-down release").

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VCTRL at release (V)
     - 0.669
     - 0.344
     - 0.574
     - 0.803
     - 1.056
   * - Lift of VCTRL, vctrl_kick_mv (mV)
     - 52.3
     - 53.8
     - 48.0
     - 55.5
     - 48.6
   * - Charge returned, vctrl_kick_fc (fC)
     - 121
     - 125
     - 113
     - 126
     - 115

Injection-locked divider
------------------------

The ILFD's free-running frequency follows half the VCO's over the corners, and it locks to the VCO
over a wide range. It stands in for the first CML divide-by-2 stage, and draws less current than
that stage at every corner.

All at 0.96 GHz for the currents.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - Free-running ILFD over f_VCO / 2, less 1, at 0.64 / 0.80 / 0.96 GHz (%)
     - -8.8 / -6.8 / -4.6
     - -7.1 / -4.7 / -2.4
     - -1.0 / +1.5 / +3.7
     - -11.7 / -11.4 / -10.8
     - -7.9 / -6.6 / -4.8
     - ilfd_track, transistors
   * - Free-running ILFD swing at IL_P, least (V)
     - 0.58
     - 0.42
     - 0.44
     - 0.81
     - 0.74
     - ilfd_track, transistors
   * - Locking range, half the locked span over its centre (%)
     - 49.5
     -
     -
     -
     -
     - ilfd_lock, transistors (sweep of +-0.3 V ends locked, so a lower bound)
   * - Lock edges, f_VCO / (2 f_free) - 1, at mid-range VCTRL (%)
     - -42 to +75
     - -38 to +47
     - -34 to +40
     - -27 to +128
     - -35 to +44
     - model bench, transistor block runs (an edge at the end of the VCO's live span is a bound)
   * - ILFD current (uA)
     - 174
     - 142
     - 165
     - 199
     - 204
     - power_split, transistors
   * - First CML divider's current (uA)
     - 211
     - 144
     - 178
     - 213
     - 316
     - power_split, transistors
   * - ILFD over first divider
     - 0.83
     - 0.99
     - 0.93
     - 0.94
     - 0.65
     - power_split, transistors

The free-running ILFD runs up to 12% below half the VCO at ff_cold, against the project's own
target of 5% (the row ilfd_track_min is not met, see signoff/pending and the design notes). The
locking range covers that: at tt the ILFD stays locked with the VCO from 42% below to 75% above
twice its free-running frequency, and at ff_cold from 27% below (model bench lock edges, transistor
block runs). Every divide row reads exactly 16 at every corner, and in 39 of the 40 mismatch
samples. The 40th (ss_cold sample 8) swings under 0.3 V at every map point, so its ring has no
live point to divide at (signoff/pending).

The ILFD draws about what the VCO draws, because it is the same ring at the same swing with twice
the capacitance at half the frequency. Drawn compactly, the rings need a fifth of the former
stage, so the ILFD draws less than the first CML divider at every corner (ilfd_cost, at most 1.0,
with 0.99 at ss_cold).

The ILFD's nodes P1 to N2 each drive a dummy of the first divider's clock input, so that all six
nodes carry the same load. The dummies' gates are biased at VCM_CK through res_high_po, as the
divider's clock gates are, so the ring swing coupled onto them stays inside the 1.95 V that the kit
allows an nfet_01v8 gate (Electrical characteristics).

Divide ratio
------------

CLK_OUT is exactly f_VCO / 16 once CLK_READY is high. The divide bench counts VCO cycles over 32
CLK_OUT cycles at the VCTRL for 0.64, 0.80 and 0.96 GHz after a wake-up, and reads 16 at every
corner, in 20 mismatch samples at ss_hot and in 19 of 20 at ss_cold, where sample 8 finds no live
map point. The wake bench reads 16 over the
first 32 CLK_OUT cycles after a wake at 0.96 GHz, where the count before CLK_READY is shortest.

Wake-up and power-down
----------------------

PD high resets the sequencer asynchronously and holds CLK_READY and CLK_OUT low. When PD falls,
the bias starts the CML stages and the rings start on their replicas. The sequencer counts twelve
rising edges of the internal clock (CLK_INT, f_VCO / 16 before the output gate) from the first
one, and then raises CLK_READY on the next falling edge, so the output gate opens while CLK_INT is
low and the first CLK_OUT pulse is whole. The count starts before the ILFD has locked. PD must be
high while the supply ramps, because the sequencer has no power-on reset.

Transistors, wake bench (four releases, each power-down entered ten CLK_OUT periods after CLK_READY).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
   * - PD release to CLK_READY, settled PD, 0.64 GHz
     - 381.8
     - 464.9
     - 422.0
     - 348.7
     - 325.3
     - ns
   * - After a 40 ns PD, 0.64 GHz
     - 309.7
     - 322.3
     - 314.1
     - 302.9
     - 303.4
     - ns
   * - After a PD that cut a count, 0.64 GHz
     - 309.7
     - 309.8
     - 317.2
     - 304.4
     - 303.4
     - ns
   * - After a 150 ns PD, 0.96 GHz
     - 214.3
     - 286.4
     - 233.6
     - 220.5
     - 207.9
     - ns
   * - Shortest CLK_OUT pulse at PD entry
     - 2.28
     - 2.70
     - 2.82
     - 1.92
     - 2.13
     - ns

.. figure:: wake.png

   A wake-up at tt at mid-range VCTRL (the transistor run of the model bench in this datasheet's
   CI run, extracted ring_core, other blocks schematic, drawn by scripts/datasheet.tcl with
   ``--model`` on that run's folder).

PD entry clears CLK_READY and stops the analog blocks at once, so a CLK_OUT pulse in flight is cut
short. The wake bench enters power-down three times with CLK_READY high, 1, 8 and 17 ns after a
CLK_OUT rise, and prints the shortest CLK_OUT high pulse that ends after a PD rise (table above).
The entry 1 ns after a rise, as from a register clocked by CLK_OUT, leaves a pulse of 1.92 ns at
ff_cold. An entry closer to the rise cuts the pulse to a fraction of a nanosecond. A sensor that
needs whole pulses to the end must stop using CLK_OUT before it raises PD.

Power
-----

Supply current of each block in uA at 0.96 GHz after CLK_READY, transistors (power_split, each
block on its own 0 V source). The power bench reads 2.08 mW in all at tt, against the
specification's 6 mW and the macro's own budget of 3 mW (power_goal). With PD high the analog
blocks draw 1.03 uA at ff_hot (pd_current), where leakage is greatest; the model bench reads
0.0013 uA at tt and 0.00017 uA at ss_cold.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - bias
     - 63
     - 48
     - 59
     - 70
     - 88
   * - VCO with its replica
     - 173
     - 141
     - 165
     - 197
     - 203
   * - ILFD with its replica
     - 174
     - 142
     - 165
     - 199
     - 204
   * - first CML divider
     - 211
     - 144
     - 178
     - 213
     - 316
   * - second CML divider
     - 107
     - 78
     - 105
     - 107
     - 161
   * - third CML divider
     - 107
     - 78
     - 105
     - 107
     - 161
   * - buffer with its 2 pF load
     - 316
     - 261
     - 275
     - 346
     - 383
   * - sequencer (VDDD), kit cells, clean-clone CI run of 43a7ecb
     - 2.8
     - 2.3
     - 2.4
     - 3.2
     - 3.7

The second and third dividers run at half the first's tail, with loads of twice the resistance
for the same swing. Before the core was drawn again and the dividers scaled, the rings drew 820
and 835 uA at tt and each divider 216 to 218 uA, and the macro 4.83 mW (clean-clone CI run of
1a39c52).

power_split runs the sequencer from its RTL, so its VDDD source carries only the kit cells at the
sequencer's pins: 3.2 uA at tt and 2.7 to 5.1 uA over the corners, more than the whole sequencer,
because the five buf_2 on CLK_INT switch their own output stages. The sequencer row above
therefore comes from the last run that simulated its kit cells in power_split. The power bench,
which keeps them, prints the sequencer's own current at tt: 2.84 uA.

Against a plain CML divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ILFD is there to save the current that a CML divide-by-2 at the VCO's rate would cost.
``make compare`` runs the macro and the same chain with a cml_div2 (the first divider as built) on
the VCO in the ILFD's place, its clock input on P0 and N0 and a dummy of that input on each other
pair of VCO nodes, both on the schematic (``make compare`` on commit 6261599). Supply current in
uA at 0.96 GHz after CLK_READY:

.. list-table::
   :header-rows: 1

   * - Block
     - tt, ILFD
     - tt, cml_div2
     - ss_cold, ILFD
     - ss_cold, cml_div2
     - ff_hot, ILFD
     - ff_hot, cml_div2
   * - bias
     - 62.7
     - 63.0
     - 47.6
     - 47.9
     - 87.6
     - 88.0
   * - VCO with its replica
     - 93.4
     - 177.5
     - 76.7
     - 148.8
     - 110.1
     - 204.6
   * - ILFD, or the cml_div2 in its place
     - 98.7
     - 209.4
     - 81.2
     - 139.4
     - 115.2
     - 314.5
   * - first, second and third dividers
     - 422.8
     - 423.5
     - 295.0
     - 289.8
     - 636.4
     - 637.7
   * - buffer with its 2 pF load
     - 313.5
     - 313.3
     - 260.3
     - 258.9
     - 383.1
     - 382.0
   * - Total
     - 991.0
     - 1186.5
     - 760.7
     - 884.9
     - 1332.3
     - 1626.7

The ILFD chain draws 16% less than the chain with a CML stage in its place at tt, 14% less at
ss_cold and 18% less at ff_hot. The VCO draws about twice as much in the CML chain, because the
divider's clock input loads each of its nodes far more than an injection unit does. The comparison
was not run on the former core. On the schematic, with none of the drawn wiring, the ring runs
near 4.4 GHz at the bottom of the window at ff_hot, where the map times five periods of about
0.23 ns at its 50 ps step. An earlier run read a negative period there and gave no figure for the
macro (design notes). The power table above gives every corner on the extracted core.


Over a frame
~~~~~~~~~~~~

The macro is meant to be powered down between readouts. ``make frame-power`` runs the model over
frames of readout at 0.96 GHz for a share of the frame and power-down for the rest, wake-ups
included, with the parameters the model bench wrote at tt. With 100 us frames:

.. list-table::
   :header-rows: 1

   * - Readout share of the frame
     - Average power
     - Of a clock left running
   * - 10%
     - 0.212 mW
     - 10.2%
   * - 25%
     - 0.524 mW
     - 25.2%
   * - 50%
     - 1.04 mW
     - 50.2%
   * - 75%
     - 1.56 mW
     - 75.2%

These are model figures (``make frame-power`` on the tt parameters that the model bench wrote in
this datasheet's CI run). A clock left running draws
2.08 mW at 0.96 GHz in the model.

A wake-up costs less than 0.3% of a 100 us frame, because the macro draws its running current for
about 0.3 us before CLK_READY and nothing measurable in power-down.

Layout
------

ring_core, the VCO and the ILFD with their replicas, is drawn in Magic from the kit's device
generators (layout/ring_core.tcl, ``make layout``). It measures 74.92 x 82.52 um (6,182 um2 as
signoff reports it), is DRC clean in KLayout's and Magic's decks and matches its schematic
(``signoff run signoff/ring_core.toml``, SIGNOFF PASS). The VCO is on the left and the ILFD
mirrored on its right, stage k facing stage k, with the ILFD's tail-gate resistors and dummy clock
inputs below them. The dummies' gates take VCM_CK through their resistors, as the first divider's
clock gates do. Each VCO node carries 4.9 to 6.9 fF of extracted wiring (the README gives each
node). The other blocks are not drawn.

.. figure:: ring_core_layout.png

   ring_core as drawn (rendered from the GDS of ``make layout`` by scripts/layout_png.py).

The real-number model
---------------------

model/outpace_clock.sv is a real-valued SystemVerilog model of the macro for system simulation in
Verilator (5.046 with ``--timing``). It contains the sequencer's own RTL (rtl/wake_seq.sv), so its
CLK_READY timing is the design's. Its ports are those of the macro, with VCTRL as a real, plus real
outputs for f_VCO, the ILFD's frequency, CLK_INT's frequency, the lock state, the tracking error,
the locking range, and the VDDA current and power.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation in the model
   * - f_VCO(VCTRL)
     - Piecewise linear between live grid points. No clock above the last timed grid point,
       where the transistors still run more slowly.
   * - ILFD
     - Locked when f_VCO / (2 f_free) - 1 lies between lock_low_pct and lock_high_pct, then
       f_VCO / 2, else the free-running f_free(VCTRL).
   * - CLK_INT
     - f_ILFD / 8, its first rising edge t_start_ns after PD falls.
   * - CLK_OUT
     - CLK_INT and CLK_READY.
   * - VDDA current
     - i_pd_ua in power-down, else the running current at VCTRL, less C_load x vdd x f_CLK_INT
       before CLK_READY.

The parameters come from a file (``+params=FILE``) that the model bench writes at each corner from
block simulations on the same netlists as the rest of sign-off: the VCO, its ring current and the
free-running ILFD over a VCTRL grid (0.05 V apart, and 20 mV apart between the VCTRL for 0.96 and
0.64 GHz, the ILFD timed from 100 ns after the release, as ilfd_track times it), the ILFD's lock
edges at mid-range VCTRL, the power-down current, the delay to the first CLK_INT edge and the
running current of the chain without the sequencer. The running current at other VCTRL adds the ring
core's change and the output load's C V f to the mid-range figure, since the CML stages draw their
tail current whatever the clock. The model is characterised inside the live span only.

.. code-block:: text

   make model
   build/model/model_run +params=build/signoff/outpace_clock/spec/model/tt/model.params +vctrl=0.65

The model bench compares the model with the whole macro on transistors at mid-range VCTRL (midway
between the VCTRL for 0.64 and for 0.96 GHz) at every corner in the same CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - Mid-range VCTRL (V)
     - 0.617
     - 0.297
     - 0.502
     - 0.755
     - 0.995
     - model bench
   * - CLK_OUT, model (MHz)
     - 49.74
     - 49.88
     - 49.94
     - 49.49
     - 49.61
     - model
   * - CLK_OUT, transistors (MHz)
     - 49.70
     - 49.83
     - 49.86
     - 49.47
     - 49.55
     - macro on transistors
   * - Error (%)
     - 0.09
     - 0.09
     - 0.15
     - 0.05
     - 0.12
     - row model_agreement
   * - PD release to CLK_READY, model (ns)
     - 330.9
     - 408.8
     - 372.1
     - 299.4
     - 288.3
     - model
   * - PD release to CLK_READY, transistors (ns)
     - 328.4
     - 414.5
     - 368.3
     - 292.1
     - 296.2
     - macro on transistors
   * - Running VDDA power, model (mW)
     - 1.91
     - 1.33
     - 1.59
     - 2.25
     - 2.80
     - model
   * - Running VDDA power, transistors (mW)
     - 1.90
     - 1.33
     - 1.58
     - 2.24
     - 2.78
     - macro on transistors
   * - track_pct, model (%)
     - -6.9
     - -4.8
     - +1.3
     - -11.4
     - -6.7
     - model

The model's wake-up time lies within 2.7% of the transistors' at every corner. Its delay to the
first CLK_INT edge is taken from the chain without the sequencer, and the count then runs on the
settled frequency. The specification judges only the output frequency. The model's tracking figure
follows the circuit's, so a slip in the ILFD's load reaches it: with the ILFD's six load units left
out (the planted fault), the model's track_pct rose to +19.7% at ss_hot, and model_track_max failed,
as it must.
