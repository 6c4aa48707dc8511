Design review
=============

The plan of the macro was reviewed before any circuit was built, by reading it against the
specification and working concrete cases by hand. Each finding below came with a failing case. The
table gives the fix that stands in the design and the run or test that covers it now. The numbers
in the failing cases are hand estimates from the review, not simulation results. Rows that name
a pending row cover parts that stand in the pending list (``signoff/pending``).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a fixed ring tail the swing goes as I/(C f). The bias current spreads from 0.56 to 1.9 of
       typical over the corners, so the swing spreads about fivefold over corners and the window.
     - serious
     - Each ring's tails mirror its own open-loop replica (a PMOS like the load, gate on that ring's
       Vctrl, into a diode). The two rings have their own Vctrl pins.
     - tune_high at ss_cold, tune_low and divide_064 at ff_hot
   * - R2
     - PD clamps the bias lines, which is exactly what triggers the start-up leg, so the leg would
       conduct through power-down.
     - serious
     - PD opens the start-up leg (XPK) and clamps its node (XMKD). XPC holds the PMOS gate line at
       VDDA.
     - pd_current at ff_hot, bias_startup at every corner
   * - R3
     - Three wake-ups per divide run and 45 divide runs would take one ``signoff run`` past 30
       minutes.
     - serious
     - divide wakes once and steps Vctrl through the three targets. The circuit fault aims at
       divide_tt. Every bench has a time cap a little above its measured run.
     - the measured run times in the README
   * - R4
     - The wake budget used typical figures and reaches about 945 ns at ss_cold.
     - serious
     - Budget stated at ss_cold and 40 MHz (663 ns).
     - bias_startup and wake_time at ss_cold
   * - R5
     - PD driven at a fixed 1.8 V leaves every PD-gated PMOS 0.18 V on at 1.98 V.
     - serious
     - Every bench drives PD from {vdd} through 200 Ohm with 0.5 ns edges.
     - pd_current at ff_hot
   * - R6
     - A DC-coupled buffer input sits at CML levels, so the mirror output low lands near the next
       gate's trip point and sets the duty.
     - serious
     - The buffer's inputs are AC-coupled through MIM capacitors and biased at VCM_CK, and its
       bias comes from NB_BUF.
     - wake duty rows, divide
   * - R7
     - Eight counts last 133 ns at 60 MHz, shorter than the lock allowance, and an undriven CML
       stage with balanced clock inputs can oscillate and count early.
     - serious
     - N_WAKE is 12. Each divider's AC-coupled clock input has its two sides biased 10% of VCM_CK
       apart (95 to 130 mV) by unequal res_high_po, and the buffer's inputs 6.7%.
     - divide_096, wake_time, wake_lock_096, bias_start (no divider runs by itself)
   * - R8
     - Wake was judged only from a settled power-down, although AC-coupled nodes keep their charge
       through a short PD and PD can cut a count.
     - serious
     - wake releases from a settled PD, after a 40 ns PD, after a PD that cuts the count 150 ns in,
       and at 0.96 GHz. bias_start releases from a settled and a 40 ns PD.
     - wake rows, bias_startup
   * - R9
     - A noiseless transient keeps a symmetric ring or latch at its balanced point.
     - serious
     - PD presets stage 0 of each ring (P0 low, N0 high, N2 low). Each master latch gets its state
       from a minimum sink on one side, gated by NB, as the bias rises after release, because a PD
       pull-down would decay through the load before the tail current arrives.
     - wake and divide at every corner
   * - R10
     - A READY set on the rising clock edge still gives a duty inside 45 to 55%, so the planted
       logic fault would fail no row.
     - serious
     - logic_bench checks every CLK_READY change against CLK_INT, and the planted fault
       ready_rising (READY set on a rising edge) fails it.
     - logic_bench, the ready_rising fault
   * - R11
     - tune and ilfd_lock on ring_core alone would need ideal bias and an unloaded IL output.
     - minor
     - Both benches hold the bias, ring_core and two cml_div2 stages.
     - tune rows, ilfd_lock
   * - R12
     - At the top of the window the ring stops, and a failed measure keeps its old value, so a
       search could bracket a dead point.
     - minor
     - A map point is live only if stage 0 swings 0.3 V and still crosses after 27 ns. Its measures
       are in may_fail, and targets are interpolated between live neighbours only.
     - tune, divide, wake, power, ilfd_lock
   * - R13
     - A VCO tail fault on the ILFD bias moves no row, because every bench finds its own Vctrl.
     - minor
     - The injection order reversed is planted as a fault in both views of ring_core. The ILFD
       then no longer locks at half the VCO, and core_divide fails, which is shorter to run than
       divide_tt.
     - core_divide under the injection_reversed fault (signoff/ring_core.toml)
   * - R14
     - PD entry cuts the last CLK_OUT pulse, and a supply ramp with PD low leaves the sequencer
       without a reset.
     - minor
     - PD must be high while the supply ramps. The datasheet states both.
     - logic_reset, logic_bench, the datasheet

Findings from a second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - After a wake at 0.96 GHz, where the count is shortest, nothing checks that the divider is
       locked when CLK_READY rises. The wake rows judge only time and duty, and divide wakes at
       0.64 GHz.
     - serious
     - wake counts VCO cycles over the first 32 CLK_OUT cycles after CLK_READY in the 0.96 GHz
       release and prints ratio_096, held to exactly 16 by the project's row wake_lock_096.
     - wake_lock_096 at every corner
   * - R16
     - A release that never reaches CLK_READY printed nothing, so a hang after a short PD could
       leave every wake row met.
     - serious
     - The measurement fails the bench unless the settled, short, after-cut and 0.96 GHz releases
       each reach CLK_READY and give 8 CLK_OUT periods. Only the cut release is exempt, and it must
       not raise CLK_READY.
     - wake rows, tests/measure.test (wake-2, wake-3, wake-4)

Findings from the review of the first cut
-----------------------------------------

This review read every netlist and bench of the first cut, ran ``make sim`` on a clean clone and
measured the blocks one by one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Nothing measured the ILFD's free-running frequency against half the VCO's, so the planted
       load fault went uncaught. With the VCO stopped the ILFD ran 7% slow at tt and 11% slow at
       ff_hot.
     - serious
     - Bench ilfd_track with the project's rows ilfd_track_min and ilfd_track_max (within 5% at
       every corner) and ilfd_swing (0.3 V). The load fault is aimed at ilfd_track_max. Three
       variants did not narrow the spread over corners (design notes). With the faster stage and
       2.85 um load units the extracted core reads -12.4% (ff_cold) to +3.2% (ss_hot), so
       ilfd_track_max is met and ilfd_track_min is pending with that figure.
     - ilfd_track at every corner, the load fault
   * - R18
     - The ILFD drew 442 uA against 214 uA for a CML stage clocked straight from the VCO, so the
       macro took more power than an all-CML chain.
     - serious
     - ring_core has one supply pin a ring. Bench power_split gives each block's current and the
       project's row ilfd_cost. Three variants are recorded in the design notes, and none held the
       other rows below a ratio of 1.86. The faster stage that the drawn core needs doubles both
       rings' current (3.88 at tt), and ilfd_cost is pending with that figure.
     - power_split at every corner
   * - R19
     - One ``signoff run`` took 38.5 minutes before the extracted core was added.
     - serious
     - The circuit faults aim at short benches (ilfd_track and pd_current), the divide run's map
       stops at the ring's dead edge and steps at 60 ps, and the map's grid holds Vctrl so that
       its points need not wait for it to settle (design notes). With the extracted core in every
       row the clean-clone CI run of 6317a15 took 99.6 minutes, with divide at 541 of 722
       core-minutes. divide and power_split now co-simulate the sequencer, and wake and divide
       end once their windows are measured (R32). The clean-clone CI run of 1a39c52 took 18.1
       minutes with the model bench, its faults and the logic rows, within the 30 minute aim.
     - the README's run times
   * - R20
     - The specification asks for two planted circuit faults, and only one existed.
     - serious
     - A second slip in a block that stays schematic: the buffer's 40 um output PMOS drawn at
       0.15 um instead of 0.25 um. pd_current at ff_hot then read 10.7 uA against 5 uA on the
       schematic.
     - pd_current under tests/faults/buffer_pmos_short.patch, in the faults check
   * - R21
     - The power-down preset block was written twice, in vco.sp and ilfd.sp.
     - minor
     - One subcircuit, ring_preset, used by both rings.
     - every bench
   * - R22
     - vctrl_map.inc promised map_ft and never set it, and ilfd_lock held VCTRL_I at 0.5 V while
       its comment said that both rings shared the map's Vctrl.
     - minor
     - Both made to do what they say.
     - ilfd_lock, and every bench that includes the map
   * - R23
     - At the slow end of the Vctrl window the tune bench times the VCO only from 0.2 to 0.79 V at
       tt, 0.2 to 0.44 V at ss_cold and 0.2 to 1.27 V at ff_hot. It cannot time the ring above that
       point, where the ring runs more slowly and CLK_READY still rises with CLK_OUT below 40 MHz.
     - minor
     - No change to the circuit. A PLL closed around the macro has to pull the VCO toward lower
       Vctrl. tune prints the span it times (live_from_v, live_to_v), and the datasheet gives it at
       every corner and says that CLK_READY does not show the clock in range.
     - tune
   * - R24
     - The tuning gain is steep: 0.64 to 0.96 GHz lies within about 110 mV of Vctrl at tt.
     - minor
     - tune prints kvco_ghz_per_v at 0.80 GHz, from two map points 10 mV either side of its Vctrl,
       and the datasheet gives it at every corner.
     - tune
   * - R25
     - PD entry clears CLK_READY and stops the analog blocks at once, so the CLK_OUT pulse in flight
       can be cut to about a nanosecond.
     - minor
     - Accepted, as in R14. The wake bench prints the shortest CLK_OUT high pulse at its PD entries
       (last_pulse_min_ns, no row) and the datasheet states the behaviour with that figure.
     - wake
   * - R26
     - Once the core is drawn every bench simulates its extraction, so a fault patched into
       circuit/ilfd.sp alone changes nothing that is simulated.
     - serious
     - Every planted slip inside ring_core patches its SPICE file and the layout script together,
       with build = "make layout": the load fault enters the ILFD's load units at 1.4 um in
       ilfd.sp and in the layout script's size table.
     - the faults check of signoff/outpace_clock.toml, which simulates the extracted core
   * - R27
     - A configuration of kind analog fails a row whose bench holds a listed cell with no layout.
     - serious
     - signoff/ring_core.toml lists ring_core alone, and the core bench includes bias.sp and
       cml_div2.sp itself as the core's real neighbours.
     - core_divide
   * - R28
     - An extracted core has one node per pin, so with one VDDA pin the two rings' currents could
       not be told apart.
     - serious
     - ring_core has VDDA_V for the VCO with its replica and presets, and VDDA_I for the ILFD with
       its own. The top level ties both to VDDA.
     - power_split
   * - R29
     - With twice the capacitance at half the frequency only the replica overhead and the ILFD's
       extra swing can give, so an ILFD current at most the first divider's may be out of reach at
       ss_cold.
     - serious
     - Confirmed by the variants in the design notes. The pending row gives the analysis with the
       measured figures.
     - power_split, ilfd_track
   * - R30
     - The drawn wiring doubled the rings' current: each VCO node carried 19.8 to 20.4 fF, the
       stage that reached 0.96 GHz at ss_cold through it drew 0.82 mA a ring at tt, and the macro
       took 4.83 mW.
     - serious
     - ring_core drawn again in two rows of multi-finger devices a stage, each node running only to
       the next stage's input with its unit beside it: 4.9 to 6.9 fF a VCO node, 6,182 um2. The
       stage is sized again on the extraction (R34), and the macro draws 2.08 mW at tt (clean-clone
       CI run of f0b7400).
     - power_goal, tune_high at ss_cold, core_divide, the node table in the README
   * - R31
     - The second and third dividers drew 216 uA each at a half and a quarter of the first's clock.
     - serious
     - Both run at half the first's tail with 11.1k loads for the same swing, and coupling units of
       7 and 10 um for their own lowest clocks. Each undriven stage still holds still.
     - divide rows at every corner and in mismatch, power_split
   * - R32
     - CI ran at 84 to 92 of its 120 minutes before the model bench, its faults and the logic rows
       were added, and the sequencer's kit cells cost about half of every whole-macro transient.
     - serious
     - divide and power_split simulate rtl/wake_seq.sv through ngspice's d_cosim with Verilator.
       Benches that judge the sequencer, the total power or the power-down current (wake, power,
       pd_current, the logic rows) keep the kit cells. wake and divide are timed from CLK_READY
       and CLK_OUT by co-simulated stimuli, so each run ends once its windows are measured. The
       Vctrl map's correcting runs are a third as long and run only for the targets a bench uses,
       the map sets its points without reading the circuit again, and wake steps at 60 ps. No
       planted fault aimed at divide or power_split, so none had to move.
     - the README's side-by-side timing and CI minutes
   * - R33
     - PD release connected 120 um of load gate a ring to its Vctrl pin, lifting it 0.17 V.
     - moderate
     - The leaner stage carries a fifth of that gate. wake prints the lift at the first release
       from a settled PD (vctrl_kick_mv) and the charge returned through the 10 kOhm
       (vctrl_kick_fc), and the datasheet gives both: 52 mV and 121 fC at tt, 48 to 55 mV over the
       corners (clean-clone CI run of f0b7400).
     - wake's vctrl_kick_mv
   * - R34
     - The VCO reached 1.54 to 1.58 GHz at the window floor at ss_cold, 60% over 0.96 GHz.
     - minor
     - The stage is sized on the extracted core for 16% (1.117 GHz at ss_cold), each ratio in equal
       fingers of one width bin.
     - tune_high at ss_cold
   * - R35
     - The layout script ran to 1,200 lines and fifty procedures for one core.
     - minor
     - The compact drawing's script is 796 lines and draws this core only.
     - reading
   * - R36
     - vctrl_map.inc wrote the held grid point twice, for the grid and for the edge bisection.
     - minor
     - Once, in map_held.inc, which the correcting runs now use as well.
     - every testbench that includes the map
   * - R37
     - If the VCO node shrank alone, the ILFD would carry more than twice it before any load unit.
     - serious
     - The first divider's coupling units, and the four dummies of its clock input on the ILFD,
       shrink with the ring to 3.5 um while its tail stays. Its clock pair keeps two 1.68 um
       fingers, because narrower ones starved the tail at ss_cold. Each ILFD node keeps a 1 um load
       unit, worth about 10% of its frequency, which the load fault removes.
     - ilfd_track_min and ilfd_track_max, the load fault
   * - R38
     - The ring allocation of power_goal assumed the VCO node alone shrinks.
     - serious
     - Allocation of 0.60 mW a ring with the ILFD's fixed load shrunk as in R37.
     - power_goal
   * - R39
     - Half the CI work lay in divide, wake and power_split, and a timing of divide alone could not
       show the total.
     - serious
     - One run each of divide, wake and power_split at ss_cold on the drawn core's landing
       (e7b1b8f) and on the new benches (157bc3e), one after the other on one machine, weighted
       by their 45, 5 and 5 runs in CI: 50.3% and 52.2% of the old work in two pairs. A first
       pair on 9ae125c read 64.7% and led to the map's points without a reset (design notes).
       ``.option bypass=1`` was tried and left out, because it moved f_VCO by a percent.
     - the README's side-by-side timing
   * - R40
     - d_cosim's bridges are ideal sources, which would drive CLK_READY and load CLK_INT unlike the
       sequencer.
     - serious
     - CLK_INT enters through five kit buf_2 and PD through a kit clkinv_1, which load them as the
       synthesised sequencer's pins do, and READY leaves through a kit buf_1, in one subcircuit
       (wake_seq_pins in benches/wake_seq_rtl.inc). The bridges touch only those cells, all
       simulated at transistor level. The stimuli's bridges read CLK_READY and CLK_OUT without
       load and drive only the testbench's own PD and Vctrl sources.
     - divide, power_split, wake
   * - R41
     - A quarter-tail third divider would cost CLK_OUT duty at ss_cold, where wake_duty_min had
       2.2% in hand.
     - serious
     - The third divider runs at half the first's tail, which cost 0.25% of duty at ss_cold against
       the former cell, and goes no lower.
     - wake_duty_min at ss_cold
   * - R42
     - Layout details: matched units need their dummies wherever they sit, the node figure must
       count a capacitor's fringe, and both layout fault patches were written against the old
       script.
     - minor
     - Each unit column keeps a dummy above and below every unit, the node table sums every
       capacitor on the net, and the two core faults and the ILFD load fault are written again on
       the new script, each still caught.
     - the node table, the faults of both configurations
   * - R43
     - A smaller stage under mismatch: 4 of 40 ss_cold samples once lost their live map point with a
       small replica.
     - minor
     - Each current ratio is equal fingers of one width, and divide was run with six mismatch
       samples at ss_cold on the extraction before the whole run, all reading 16. The whole run
       then lost sample 8 at ss_cold, which swings 0.28 to 0.30 V. Five variants of the tail and
       replica diode are in the design notes, and the three rows stand in signoff/pending.
     - divide mismatch rows (pending)
   * - R44
     - The ILFD's dummy clock inputs held nfet gates at VDDA plus the coupled ring swing, 2.89 V at
       ff_cold.
     - serious
     - Their gates return to VCM_CK, a ring_core pin, as the divider's clock gates do.
     - dummy_gate_max, from wake
   * - R45
     - PD from a supply below VDDA leaves PMOS switches partly on, past the power-down limit. The
       VCO does not stop above the tune bench's last timed Vctrl.
     - minor
     - The datasheet's Pins and Tuning sections say so.
     - reading
