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

@@SOURCE@@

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
     - Power-down, vdd-level CMOS, high for power-down, asynchronous. It must be high while the
       supply ramps.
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

@@BODY@@
