Design notes
============

Each entry is a failure met while building the first cut at transistor level, with its cause and
the fix that stands in the circuit or bench now. Every figure comes from ngspice on the schematic,
never from an extracted layout or the model. An entry names its run where it was a whole
``signoff run`` or a ``signoff sim`` of one bench. The others come from short decks of the same
blocks, at the corner given, run outside CI while looking for the cause.

Bias start-up device stopped the slow corner
--------------------------------------------

The first start-up leg used a pfet_01v8 of w=0.42 um and l=20 um as its weak pull-up. At the ss
corners ngspice stopped with a fatal BSIM4 parameter error (Eta0) on that device, so no bench ran.
The kit's model is not fitted that far out in length. The pull-up is now l=8 um, which still keeps
the leg's current to a fraction of a microamp.

Beta multiplier settled in its zero state at ss_cold
----------------------------------------------------

With a weak start-up pull on the NMOS side, the beta multiplier at ss_cold came out of power-down
with almost no current and stayed there. The start-up leg now pulls the PMOS gate line (PG) to VSS
through XMS while NB1 is low, which forces the loop well past the zero state before XMK turns the
leg off. bias_start then settled from both a settled and a short power-down at all five corners.

Ring stage gain below 2
-----------------------

An early ring stage with strong PMOS loads had too little pair gm against the triode load, so the
stage gain fell below 2 and the three-stage ring did not oscillate. The pair is now 8 um against
1.5 um loads.

ILFD swing ran out of headroom
------------------------------

An early ILFD ran its tails at 1.35 times the VCO tail current to make up for the injection path.
Its swing grew past the headroom of the pair. The ILFD tails now mirror the replica at the VCO's ratio, through 20 kOhm of res_high_po,
and the injection rides on each tail gate through a MIM capacitor.

Yosys netlist pin order
-----------------------

Yosys ``write_spice`` writes each cell instance in its own port order, which is not the order of the
kit's ``.subckt`` lines, so the first sequencer netlist connected supplies to signal pins. The
synthesis script now writes the netlist from Yosys' JSON and takes each cell's pin order from the
kit's SPICE file.

Ring presets drew 147 uA in power-down
--------------------------------------

PD pulled P0 low and N0 high in each ring with the loads turned off. The other ring nodes floated
high on the load leakage, so the stage-0 pair (gates N2 and P2) conducted from N0 through its tail
to P0 and the two presets drove 73 uA through it in each ring. pd_current read 147 uA at tt. PD now
also pulls N2 low, which turns off the stage-0 device between N0 and P0 and is the state that P0
low and N0 high follow from, and every ring node carries one preset-sized nfet and pfet so the six
nodes stay equally loaded. The presets are l=0.5 um to keep leakage down. pd_current then read
4 nA at tt and 2.9 uA at ff_hot (``signoff sim signoff/outpace_clock.toml pd_current``).

ilfd_lock printed no range, then a negative one
-----------------------------------------------

The first ilfd_lock run at tt stopped with ngspice errors: each sweep point's figures were made in
the transient's plot, which the next ``destroy all`` removed. They are now created once in the
constant plot before the sweep. The next run printed -39%, because a lower Vctrl gives a higher
frequency and the span was taken as the upper point less the lower one. The span now takes the
magnitude, and the sweep was widened from 0.12 V to 0.3 V on each side, since the ILFD was still
locked at both ends of the narrower one. The bench says so when the sweep ends while still locked.

Ring swing below 0.3 V at ss_cold
---------------------------------

The first whole ``signoff run`` found no live map point above 0.64 GHz at ss_cold, so divide had no
Vctrl to run at. Stage 0 swung 0.28 to 0.30 V there (1.54 V high, 1.25 V low at 1.07 to 0.76 GHz),
nearly independent of frequency, because the tails carried only 1.1 times the load's saturation
current and the outputs never left the pair's linear region. We raised the tail-to-replica ratio
from 2.2 to 2.44 (replica diode 1.8 um instead of 2 um), which alone gave 0.36 V but moved ss_cold's
top frequency down to 1.0 GHz, and cut each VCO node's MIM from 3 x 3 um to 2.5 x 2.5 um to win the
frequency back. ss_cold then gave 1.17 GHz at Vctrl = 0.2 V with 0.35 V of swing, and ff_hot still
reached 0.36 GHz inside the window. The ILFD's node MIM went from 3.1 x 3.1 um to 2 x 2 um, which
takes twice the VCO's MIM change off each ILFD node.

Map points ran slow by 2 to 3%
------------------------------

With the first map, each divide sample ran at 0.650 to 0.661 GHz where it aimed at 0.64 GHz, and
about as far above 0.80 and 0.96 GHz. When PD falls, the pass gates move the charge of the load gate
lines onto the Vctrl pin, which then settles through 10 kOhm and 2 pF (20 ns). A 30 ns map point is
timed while Vctrl is still a few millivolts high, so it reads low. The grid stays short, and the
one correcting run per target now waits 100 ns before it times the ring.

Replica mismatch left no live map point at ss_cold
--------------------------------------------------

In the first whole ``signoff run`` after the swing fix, 4 of the 40 divide mismatch samples at
ss_cold found no live map point for 0.80 and 0.96 GHz, so they printed no ratio. In one of them
stage 0 swung 0.26 V at 1.22 GHz with Vctrl at 0.2 V, against 0.35 V at 1.17 GHz without mismatch.
The replica PMOS was half a load device (w=0.75 um, l=0.15 um), the smallest device in the ring
bias, and it sets every tail of its ring at once. The replica is now a w=3 um PMOS, four times the
area, on a 5.8 um diode, so a tail carries 0.76 of the replica current. A first try with a 7.2 um
diode kept the nominal ratio on paper but gave only 0.24 V at ss_cold, because the narrow replica
had not matched the load's current density. With 5.8 um tune at ss_cold reads 1.09 GHz at the top of
the live window, and the PD current at ff_hot rose from 2.9 to 3.8 uA. In the last whole ``signoff run`` all
40 mismatch samples found their three targets and divided by exactly 16.

The last divider ran by itself at ss_cold
-----------------------------------------

bias_start at ss_cold failed to settle because its figure was the whole VDDA current, and the third
divider, undriven, oscillated at about 100 MHz with the buffer behind it. It kept running with the
buffer disconnected and with dummy gates on the buffer's inputs, while the first two dividers held.
The clock-input offset of every divider is now 10% of VCM_CK instead of 6.7%, and all three hold
still. The bench now takes the bias block's own supply current, which is the beta multiplier's
current that the specification names, on a source of its own, and reads 99 ns at ss_cold.

CML divider held still only with a strong offset
------------------------------------------------

The undriven last divider first oscillated by itself while the buffer's input pair loaded it less
than a divider clock input does. The buffer's pair is now 16 um, as a divider's clock pair. A
mirrored current sink for the clock-input offset spread threefold with the bias current and did not
hold an undriven stage still at ss_cold, so the offset is a resistor ratio (6.7% of VCM_CK).

Buffer output stage leaked in power-down
----------------------------------------

At l=0.15 um the buffer's PMOS devices leak about 200 nA per micron at ff, 125 C, and the output
stage alone drew 5 uA in power-down. Every PMOS of the buffer is now l=0.25 um.

CLK_OUT duty below 45% at ss_cold
---------------------------------

wake at ss_cold gave 43.4% duty at 60 MHz, and every corner ran below 50% (46% at tt, 48% at
ff_hot). Following one 60 MHz run at ss_cold node by node, the CML outputs and the buffer's
AC-coupled inputs stayed within 0.4% of 50%. The first inverter lost 2.5% on the mirror output's
slow edges (40 uA into M), and the 2 pF driver lost 2.9% because its rise was slower than its fall.
The buffer tail now carries 80 uA, the first inverter's PMOS is 4.5 um instead of 3 um, and the
driver's NMOS is 7 um instead of 12 um. The same run then gave 47.5% at ss_cold, 49.2% at tt and
50.3% at ff_hot.

Edge count flipped by a settling delay
--------------------------------------

wake at ss_cold gave ratio_096 = 15.96875 (511 VCO cycles in 32 CLK_OUT cycles), and the first
``signoff run`` gave the same at ss_hot for ratio_064. A rerun of that release with the ILFD and
divider outputs saved showed no slip anywhere in the chain, and the bench's own edge times showed
why. While the CML bias and VCM_CK settle, the delay from the VCO to CLK_OUT drifts by 10 to 30 ps
per output period, and a VCO edge that sat 2 ps before the window's first CLK_OUT edge sat 14 ps
after the next one. Counting the VCO edges between the two window edges then dropped a cycle that
was never lost.

We first counted between the VCO edges nearest to the window's first and last CLK_OUT edges. That
moved the ambiguity to half a VCO period, and the next ``signoff run`` read 15.96875 for
wake_lock_096 at ss_hot, where the CLK_OUT edges sat 354 ps before a VCO edge and drifted to
516 ps, across the midpoint of a 1.04 ns period. measure.tcl now moves both window edges by the
amount that puts the first one midway between two VCO edges, and counts the VCO edges between them.
A drift of under half a period over the window cannot change that count, and a lost or gained cycle
still moves it (tests ratio-1 to ratio-7). Every divide and wake run of that ``signoff run`` that
printed a ratio then read exactly 16, measured again from its saved tables.

Divide run ended inside the last window
---------------------------------------

Counting between nearest VCO edges needs a VCO edge after the window's last CLK_OUT edge. In two
ss_cold mismatch samples the 0.96 GHz window closed within a nanosecond of the run's end at 3.3 us,
and in one ss_hot sample it would have closed after it. The measurement stopped with no figure in
all three, as it must. The divide run now ends at 3.33 us.

Latch preset by PD decays before the tail starts
------------------------------------------------

A PD pull-down on one master output of each divider draws current from VDDA through the 5.6 kOhm
load in power-down, and once PD falls it decays through the load in a fraction of a nanosecond,
long before NB_CML rises. We therefore set the master latch's state while the bias comes up: a
minimum sink on MP, gated by NB, takes 2% of a tail, so the latch always resolves the same way.
PD holds NB_CML at VSS, which also holds the sink off.

ILFD load fault not caught
--------------------------

The planted fault that leaves the ILFD's node load equal to the VCO's still divides by exactly 16
at tt. The injection through the tail gates is strong: with the ILFD's Vctrl held at the 0.80 GHz
value, the ILFD stays locked from 0.35 to 1.64 GHz of VCO input (ilfd_lock at tt in the last whole
``signoff run``). Before the replica was enlarged, we also ran the ILFD without injection, with its
injection capacitors grounded. It then ran within 5% of half the VCO's locked frequency at tt,
ss_cold and ff_hot (-0.9%, +3.9% and -4.4%), and under the fault at 0.77 GHz at tt, 1.9 times its
correct 0.41 GHz, while the injected ILFD under the fault still divided by exactly 2. The ILFD
behaves as a forced divider over this span, so divide_tt cannot see the load error. The fault stays
in as a listed miss, and the faults check of every ``signoff run`` confirms that it is not caught.

ILFD free-running frequency does not track half the VCO over corners
--------------------------------------------------------------------

ilfd_track stops the VCO (VCTRL_V at vdd) and times the ILFD on VCTRL_I alone at the Vctrl that the
map gives for 0.64, 0.80 and 0.96 GHz. On the schematic (``signoff sim`` of ilfd_track at the five
corners, with the ILFD as built) the free-running ILFD lies this far from half the VCO:

.. list-table::
   :header-rows: 1

   * - Corner
     - track_pct (%)
     - Free-running swing at IL_P (V)
   * - tt
     - -8.0 to -6.1
     - 0.71 to 0.76
   * - ss_cold
     - -5.3 to -0.9
     - 0.53 to 0.55
   * - ss_hot
     - -1.2 to +4.6
     - 0.55 to 0.58
   * - ff_cold
     - -16.8 to -14.9
     - 0.88 to 0.95
   * - ff_hot
     - -11.1 to -9.1
     - 0.85 to 0.92

The error follows the swing. Where the tails carry the most current against the load (ff), the
ILFD swings about 0.9 V and runs up to 17% slow. At ss it swings 0.55 V and sits within 5%. Scaling
all node capacitance by two would scale time exactly, so the spread comes from the parts of the
node load that are not doubled in kind: each ILFD node carries the divider's clock input (a 0.24 pF
MIM into two 16 um gates) where a VCO node carries a MIM unit and the injection capacitor, and the
ILFD tail gates hang on 20 kOhm where the VCO's sit on the replica diode. A MIM change moves every
corner together, so no unit count brings a 21% spread inside +-5%. ilfd_track_max is met (4.6% at
ss_hot) and ilfd_track_min is missed (-16.8% at ff_cold).

Three variants were simulated with ilfd_track at all five corners, each in a copy of the circuit
with only the ILFD changed:

1. ILFD replica halved (pfet 1.5 um, diode 2.9 um). The kit's models are binned in width, so the
   halved pair did not keep the diode voltage, the tails carried more current, and the ILFD swung
   0.67 to 1.13 V and ran 7 to 26% slow at every corner.
2. ILFD tails at half width (2.2 um) with the halved replica. The swing fell to 0.06 to 0.44 V,
   below 0.3 V at every corner, and the ILFD ran 23 to 42% fast (-31 to +18% at ff_cold).
3. The ILFD's node MIM replaced by a dummy 8 um gate on each node, the same kind of capacitance as
   the VCO's next-stage gate. The spread grew to -24% (ff_cold) against +2.4% (ss_hot).

None narrowed the spread, so the ILFD stays as it was, and ilfd_track_min stays on the pending
list with its best figure. The load fault (ILFD load equal to the VCO's) now reads +82% to +84% at
tt in ilfd_track and is aimed at ilfd_track_max.

ILFD costs twice the first divider
----------------------------------

power_split at 0.96 GHz after CLK_READY, tt, schematic: the ILFD draws 442 uA (its replica
135 uA of it) against 217 uA for the first divider, so ilfd_over_div1 is 2.04. With twice the
capacitance at half the frequency, a current-mode ring at the VCO's swing draws what the VCO draws
(426 uA), so only the replica branch and the ILFD's extra swing can give. The variants above set
the current as well. Their ILFD current at the 0.96 GHz point of ilfd_track (locked, tt) against the
first divider's 217 uA:

.. list-table::
   :header-rows: 1

   * - Variant
     - ILFD current (uA)
     - Ratio
     - What failed
   * - As built
     - 440
     - 2.03
     - nothing else
   * - 1. replica halved
     - 403
     - 1.86
     - tracking, 7 to 26% slow
   * - 2. tails at half width, replica halved
     - 209
     - 0.96
     - swing below 0.3 V, tracking +23 to +42%
   * - 3. tails at 0.4 of the replica, replica quartered
     - 152
     - 0.70
     - swing 0.05 to 0.09 V at tt, no oscillation at ss_cold and ss_hot

Only variant 2 reaches 1.0, and it does so by running the ILFD at a swing that neither holds the
ring's own gain nor clocks the first divider. The ring's swing is its tail current times the load,
and the load is set by Vctrl for the frequency, so at ss_cold a 0.3 V swing needs at least 0.57 of
the present tail current. That alone puts the ratio near 1.2 there, since the rings' current grows
by 2.5 against the dividers' from ff_hot to ss_cold. The ILFD stays as built, and ilfd_cost stays
on the pending list with its best figure.

Extracted core three times slower than its schematic
----------------------------------------------------

The first drawing of ring_core stacks each ring in horizontal bands, with the ring nodes on shared
metal3 channels and metal2 trunks. It is DRC clean in both decks and matches LVS (``signoff run
signoff/ring_core.toml``, 20,001 um2), but each VCO node is 264 to 270 um of wire, and the
extraction gives 60 to 63 fF of wiring on it, 28 to 43 fF of that coupling to the other ring nodes.
The designed MIM load is 12.5 fF and the schematic node about 40 fF. The ILFD nodes carry 56 to
90 fF and the ILFD tail gates about 60 fF. The extracted VCO reaches only 0.66 GHz at Vctrl = 0.2 V
at tt, so the core bench finds no Vctrl for 0.96 GHz and core_divide is not measured at tt or
ff_hot.

Two changes to the routing were tried in a copy of the script. A metal3 track pitch of 1.4 um
instead of 0.7 um cut the VCO nodes to 50 to 53 fF at 23% more area, and 2.0 um still left 49 to
53 fF, because every node still crosses three channels and a trunk. Dropping the equal spans within
each group saved about 5 fF more and breaks the rule that matched wires are equal, so it was not
kept. Frequency times node capacitance stayed near 66 fF GHz in both, which puts the limit for
0.96 GHz at Vctrl = 0.2 V at about 29 fF of wire per VCO node. The fix is a new floor plan with
each ring's stages in a compact row, the node wires beside them and the MIM units next to the nodes
they load. Until then the macro's rows simulate the schematic core, and core_divide stays on the
pending list.

Dense floor plan meets core_divide at tt and ff_hot but not at ss_cold
----------------------------------------------------------------------

The core was drawn again around one MIM array in the centre, with row k of the array level with
stage k of both rings. Each stage is one row of cells (presets, load, input device, tail, input
device, load, presets), its two nodes leave on metal3 straight into the array's row, and a metal4
column over the rows takes each node to the next stage's input. The ILFD's tail gates run down a
metal2 channel between the array and the ILFD, and the bias resistors and input dummies sit below.
It measures 155.52 x 133.15 um, is DRC clean in both decks and matches LVS
(``signoff run signoff/ring_core.toml``). Every VCO node is 107.9 um of wire and carries 16.6 to
17.3 fF of extracted wiring (8.7 to 9.2 fF to ground), about a quarter of the banded drawing's.
The ILFD's outputs IL_P and IL_N carry 15.4 and 15.6 fF and its other nodes 31 to 33 fF, 11.5 fF
of which is the fringe of their dummies' coupling capacitors.

core_divide now gives 2 at both points at tt (Vctrl 0.557 and 0.405 V) and at ff_hot (0.940 and
0.768 V). At ss_cold the extracted VCO reaches only 0.63 GHz at Vctrl 0.2 V, where the schematic
reaches 1.09 GHz, so no map point brackets 0.96 GHz. Removing pieces of the wiring from an
ss_cold extraction of an earlier version of this drawing (19 to 21 fF a VCO node) gave 0.77 GHz
with half of it and 0.59 GHz with all of it, so 0.96 GHz needs under 3 to 5 fF a node. The 29 fF
figure of the banded drawing's note was worked out at tt only. The schematic itself has just 13%
in hand at ss_cold, which no drawing can keep.

The fix is a stage with more drive, with the wiring taking the place of the VCO's MIM load. On the
same extraction, with the ring stage and replica devices at twice their width (so twice the
current at the same swing) and no VCO MIM units, the core bench at ss_cold found 1.12 GHz at
Vctrl 0.2 V and ratio_il = 2 at both points (Vctrl 0.375 and 0.287 V); with the MIM units kept it
reached 0.85 GHz. Both rings would draw about twice their present 0.87 mA, which puts the macro
near 5.0 mW at tt against the 6 mW limit (an estimate from power_split at tt, not a run). The ILFD's load then needs setting again against its extracted
wiring. This change touches every row, so it waited for its own run over all corners and mismatch,
and core_divide stayed on the pending list at ss_cold until then (next note).

Drawing slips met while the layout script was brought to a clean ``signoff run signoff/ring_core.toml``:

- A device cell generated after the top cell was loaded left Magic editing the device cell, so
  wiring went into it. The top cell is loaded again after each generator call.
- The via pad onto a pfet guard ring's supply rail left a 0.1 um metal1 notch beside the source
  tie-down. The guard's metal1 is filled up to the pad.
- In the 1.6 um gaps beside the resistor snakes the two exit lanes were 0.4 um apart, below the
  metal2 and metal3 spacing. Those gaps are 2.0 um.
- Via2 and via3 stacks had too small a metal3 landing for the minimum area rule. They get a 0.5 um
  metal3 pad.
- The stage 2 to stage 0 column 2.0 um from its node's via stack left a 0.145 um metal3 notch of
  the same net. It sits 2.5 um away.
- Padding one input-dummy feed to equal length ran its metal4 turn across a neighbouring riser and
  merged two nets (LVS). Feeds are padded only into free stretches, turning columns first.

Faster ring stage
-----------------

The stage was made faster, first in a trial of its own that was kept out of the macro until every
row had been run on it, and then in the design. The ring stage and replica devices are twice as wide (input pair 16 um, loads 3 um,
tail 8.8 um, replica load 6 um and diode 11.6 um), so each ring draws twice the current at the
same swing. Neither ring has MIM load units any more, because the drawn wiring now does their job,
and the injection and dummy injection units are 3.55 x 3.55 um to keep their share of the larger
tail gate. The drawing keeps its floor plan, with each wide device drawn as nf=1 pieces in
parallel (one w=16 input device is two w=8 pieces, and LVS merges them), and the MIM array holds
only the six injection units inside a ring of 14 dummies. It measures 145.89 x 133.15 um, is DRC
clean in both decks and matches LVS.

Each VCO node now carries 18.5 to 19.0 fF of extracted wiring. The larger injection units and
the wider devices' own metal account for the rise over 17 fF. In ``signoff run
signoff/ring_core.toml`` on the trial, core_divide gives 2 at both points at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vctrl for 0.64 GHz
     - Vctrl for 0.96 GHz
   * - tt
     - 0.706 V
     - 0.605 V
   * - ss_cold
     - 0.378 V
     - 0.291 V
   * - ff_hot
     - 1.118 V
     - 0.981 V

At ss_cold the extracted VCO reaches 1.12 GHz at Vctrl = 0.2 V, against 0.63 GHz before. The
first drawing of the trial had 20.8 to 21.7 fF a node, from full first metal on the input strips
and metal1 risers beside the tail strips, and still reached 1.10 GHz. Trimming the first metal of
the loads as well saved only 0.25 fF and opened their supply contacts, so it was left out.

The macro was then run on the trial's extracted core one testbench at a time (``signoff sim
signoff/outpace_clock.toml BENCH --samples 0``), before any of it goes into the design:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Trial, extracted core
     - Status
   * - tune_low
     - at most 0.64 GHz
     - 0.358 to 0.439 GHz over the five corners
     - met
   * - tune_high
     - at least 0.96 GHz
     - 1.12 GHz at ss_cold
     - met
   * - power_total
     - at most 6 mW
     - 4.73 mW at tt
     - met
   * - pd_current
     - at most 5 uA
     - 6.33 uA at ff_hot
     - missed
   * - ilfd_track_max
     - at most 5%
     - +11.4% (ff_cold) to +32.0% (ss_hot)
     - missed
   * - ilfd_swing
     - at least 0.3 V
     - 0.55 V at ss_cold
     - met
   * - divide_064, divide_080, divide_096
     - exactly 16
     - 16 at ss_cold
     - met
   * - wake_time, wake_duty_min, wake_duty_max, wake_lock_096
     - 1000 ns, 45 to 55%, 16
     - 493 ns, 47.2 to 48.5%, 16 at ss_cold
     - met
   * - ilfd_cost
     - at most 1.0
     - 3.71 at tt (VCO 791 uA, ILFD 811 uA)
     - missed, as before
   * - ilfd_lock_range (stretch)
     - at least 15%
     - 59.4% at tt
     - met

Two rows need more work before the trial can replace the design. Without MIM units the ILFD's
nodes carry less than twice the VCO node's capacitance, so the free-running ILFD runs 11 to 32%
above half the VCO. Its load units must come back. With six 3.15 x 3.15 um units added to copies
of the extracted ilfd_track runs, track_pct read -11.4 to -9.9% at ff_cold, -7.0 to -4.4% at tt
and -4.8 to +0.8% at ss_hot (3.55 um units gave -16.0 to -4.9%), so ilfd_track_max holds with
3.15 um units. ilfd_track_min is still missed, with a spread of 12% over corners (21% before).
Drawn into the trial's array, the units' own wiring added 6 to 7 fF to each ILFD node, and
ilfd_track on the extracted macro read -17.7% (ff_cold) to -5.2% (ss_hot), so the units must
shrink to about 2.5 um to bring the highest figure back near +2%.
The power-down current rose from 3.78 to 6.33 uA at ff_hot. Removing devices from a copy of the
trial's extracted pd_current run split it: the four replica load pieces (12 um of PMOS in all)
carry 2.16 uA, and the four loads on the nodes that the presets pull low (P0 and N2 of each ring,
12 um) carry 2.15 uA. Each leaks through a single off PMOS with the whole supply across it. Three
cures were tried on copies of the extracted runs:

- A PMOS switch (w=12 um, gate on PD) in series with each replica load brought pd_current to
  4.25 uA, but its drop lowered the replica current and the swing, and tune_high at ss_cold fell
  from 1.12 to 0.50 GHz.
- High-threshold PMOS for every ring load and replica load brought pd_current to 0.94 uA, but the
  weaker loads took tune_high at ss_cold to 0.69 GHz, and loads wide enough to win it back would
  put the macro over its 6 mW.
- Each ring load and replica load drawn as two PMOS in series (both gates on the load's Vctrl)
  stacks the leakage. With a 9 um device at the supply and a 6 um device at the node in place of
  each 3 um load, pd_current read 1.28 uA at ff_hot, and tune read 0.596 to 1.016 GHz at ss_cold,
  0.365 to 2.17 GHz at tt and 0.461 to 3.03 GHz at ff_hot, so tune_low and tune_high still hold,
  by 7% and 6% at ss_cold. Equal 6 um devices gave 1.19 uA but only 0.925 GHz at ss_cold, and 12 um
  at the supply raised the lowest frequency at ss_cold to 0.657 GHz.

The stacked load is the cure carried forward. Drawn into the core (with the ILFD load units at
2.5 um first), it gives pd_current 1.28 uA at ff_hot, and every VCO node gains about 1 to 1.5 fF
of wiring. The tune figures above, and a first tune_high of 0.9595 GHz at ss_cold, were read
before Vctrl had settled from power-down release; the next note gives the cause and the fix. With
Vctrl settled, tune reads 0.349 to 1.413 GHz at ss_cold and 0.381 to 2.516 GHz at tt.

With 2.5 um load units ilfd_track read -8.9% (ff_cold) to +7.7% (ss_hot), over ilfd_track_max.
The units are now 2.85 um, which moves every corner down by about 4.5%. ``signoff sim
signoff/outpace_clock.toml ilfd_track --samples 0`` at each corner, extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - track_pct (%)
     - Free-running swing at IL_P (V)
   * - tt
     - -8.5 to -4.7
     - 0.71 to 0.78
   * - ss_cold
     - -8.8 to -2.6
     - 0.49 to 0.53
   * - ss_hot
     - -3.5 to +3.2
     - 0.55 to 0.59
   * - ff_cold
     - -12.4 to -10.2
     - 0.93 to 0.97
   * - ff_hot
     - -5.3 to -1.9
     - 0.89 to 0.98

The spread over corners is 15.6%, against 21% on the schematic of the first design, and the
error still follows the swing. ilfd_track_max holds with 1.8% in hand at ss_hot, and
ilfd_track_min stays missed at ff_cold. The load fault is made again for both views: it enters
the six load units at 1.4 um a side in ilfd.sp and in the layout script's size table, and
``make layout`` draws it.

Both rings now draw twice their former current. ``signoff sim signoff/outpace_clock.toml power_split
--corner tt --samples 0`` (extracted core, Vctrl 0.603 V) gave VCO 828 uA, ILFD 843 uA, dividers
217, 216 and 216 uA, buffer 313 uA, bias 63 uA and sequencer 2.8 uA, so ilfd_over_div1 is 3.88
against 2.04 before, and power read 4.86 mW at tt against its 6 mW limit. The clean-clone CI run of
6317a15 (in the README) read 3.08 to 4.39 for ilfd_over_div1 over the corners and 4.83 mW. The
extracted core meets core_divide at its three corners (``signoff run signoff/ring_core.toml``,
SIGNOFF PASS, 160.76 x 138.45 um), and the macro's rows simulate it.

Vctrl lifted by power-down release
----------------------------------

In power-down each ring's load gate line is clamped to VDDA, so that the presets draw no current,
and PD's release connects it to that ring's Vctrl pin. The stacked loads put 120 um of 0.15 um
PMOS gate on each ring's line (six loads of 9 and 6 um and the replica's 18 and 12 um), against
12 um in the first design, and at release that gate charge comes from the pin. Through the
bench's 10 kOhm and 2 pF, with both pins on one source at 0.5 V (the core deck that ``signoff sim
signoff/ring_core.toml core --corner tt`` wrote, run by hand on the extracted core), Vctrl rose to
0.665 V 3 ns after release, was 0.560 V at 30 ns and 0.503 V at 100 ns, decaying with about 24 ns.

The Vctrl map timed its grid points from 15 to 30 ns after release, so it read the VCO slow: five
periods from 15 ns gave 0.995 GHz in that run, and from 100 ns 1.40 GHz. Its one correcting run
then stepped along a wrong slope, and the core bench found no value at its 0.64 GHz point at tt
and ff_hot, where the VCO ran at 0.50 and 0.58 GHz at the Vctrl that the map chose. tune, which
takes its figures from the grid, read 0.9595 GHz at ss_cold.

The grid reads the static curve f_VCO(Vctrl), so each of its points now holds Vctrl through
10 Ohm (the bench's series resistors altered after each reset) and is timed from 15 ns as before.
The correcting runs, and every run after them, keep the bench's 10 kOhm and 2 pF and wait
150 ns; at 100 ns the last 3 mV of the lift still put f_VCO 1% under its settled value, and divide
at tt read 0.972 GHz where the map aimed at 0.96 GHz. tune judges the grid's own figures, so its
grid keeps 10 kOhm and times each point from 85 to 100 ns. The two grids agree: at tt the core
bench found 0.6036 and 0.6888 V for 0.96 and 0.64 GHz with the held grid, against 0.6042 and
0.6886 V with the grid through 10 kOhm at 85 to 100 ns, and ratio_il = 2 at both. Holding the grid
also made the divide run at tt take 7.3 minutes instead of 10.9, with the same machine load.

A user sees the same lift: the loop filter that drives VCTRL takes the gate charge at every wake.
It belongs in the datasheet, which is not written yet.

Held grid found no pair around 0.64 GHz at a crossing
-----------------------------------------------------

The first ``make crossings`` with the held grid ended wake at ss, 1.98 V, -40 C with no figure:
the grid read 0.66 GHz at Vctrl 0.7 V and a dead ring at 0.8 V, so no pair of live points
bracketed 0.64 GHz, although the ring reaches it below the map's last timed point. There f_VCO falls
steeply, and the grid taken before Vctrl had settled had read every point slow, which had hidden
this. The map now bisects between the last live and the first dead grid point, up to three points
held and timed as the grid's, for a live point at or below 0.64 GHz, and interpolates with it.
There the first of them found 0.483 GHz at 0.75 V, and ilfd_track found 0.6386 GHz at 0.698 V
(``signoff sim signoff/crossings.toml ilfd_track --corner ss_cold_198``). The next ``make
crossings`` gave every wake and divide figure (doc/crossings.rst).

Divide and wake runs passed their time caps
-------------------------------------------

The first clean-clone ``.ci/run`` of this change ended SIGNOFF FAIL with no figure from divide,
wake or power: every run passed its ``minutes`` cap (12, 20 and 8). It shared the 8 cores with six
other simulations, but a second run on the idle machine also took about 12 minutes for each divide
run with eight at once, against 4.6 minutes in the last landed run. We cut the divide run itself
and set each cap from runs on this machine. The map's grid now stops at the first dead point above
a live one (tune's full map found the ring dead above that point at every corner), the divide
run and its correcting runs step at 60 ps instead of 50 ps, and the Vctrl steps come at 1.4 and
2.22 us with a 120 ns settle, ending the run at 2.92 us. Side by side at tt this took a divide run
from 9.8 to 7.1 minutes. The worst f_VCO error against its target went from 0.21% to 0.25%
(ff_cold), f_VCO was within 0.06% of its final value 120 ns after each step at tt and ss_cold, and
the 0.64 GHz window closed by 1.30 us at ss_cold. The map's own grid stays at 50 ps, because at
60 ps the ring's period locks to a whole number of steps above about 2 GHz.

Model bench read a released PD as power-down current
----------------------------------------------------

The first model bench at tt wrote i_pd_ua = 3493, where pd_current reads about a nanoamp. The
power-down step of benches/model_chain.sp built PD from a PWL whose held level came after the 5 ns
edge, so PD fell at 5 ns in both steps and the "power-down" average was the running current. PD
now stays at vdd*pdhold after the edge, and the same run at tt reads 0.0013 uA. The chain and macro
decks also ran at their default Vctrl of 0.5 V until the script's value was applied with
alterparam; both now take vc_mid from their include file.

Failed measures at dead map points stopped the model bench
----------------------------------------------------------

benches/model.tcl first stopped at its grid because ngspice logs "Error: measure ... out of
interval" at each dead point, which the script took for a failed simulation. Those errors are the
dead points' expected result, and their rows print f = 0. The script now passes only that message,
and still stops on any other error, a time step too small or an aborted run, and on a missing or
garbled result line.

Model interpolation needs a fine grid in the window
---------------------------------------------------

On the 0.1 V grid alone the VCO changes by 30 to 40% from one point to the next at tt (1.41 GHz
at 0.5 V, 0.99 GHz at 0.6 V, 0.61 GHz at 0.7 V), so a straight line between points would miss the
curve at mid-range by about as much as the 3% that model_agreement allows. The model bench adds
points 20 mV apart from the Vctrl for 0.96 GHz to the Vctrl for 0.64 GHz. With them the model's
CLK_OUT at mid-range Vctrl came within 0.10% of the macro's at tt (49.55 against 49.50 MHz,
``signoff sim signoff/outpace_clock.toml model --corner tt``).

Co-simulated sequencer held in reset
------------------------------------

In the first divide run with rtl/wake_seq.sv under d_cosim, CLK_READY never rose. PD reaches the
RTL through the kit clkinv_1 that loads the PD net as the synthesised sequencer does, so the RTL
saw PD inverted and held its count cleared. The wrapper (benches/wake_seq_cosim.sv) now inverts
that bit again, and READY rose at 404.11 ns at tt against 404.05 ns with the kit cells.

XSPICE devices tightened the analog time step
---------------------------------------------

ngspice lowers trtol from 7 to 1 as soon as a circuit holds an XSPICE device, so the co-simulated
divide run would have stepped the analog blocks differently from the kit-cell runs. divide sets
``xtrtol = 7`` to keep the default, and its Vctrl and f_VCO figures then agreed with the kit-cell
run to four or five digits at ss_cold and tt (``signoff sim signoff/outpace_clock.toml divide``,
one corner each, before and after on the same machine).

One top level for two sequencers
--------------------------------

Placing ``outpace_clock_analog`` inside ``outpace_clock`` as a subcircuit would have renamed every
inner node (xdut.xcore.p0 would gain a level) that wake, power and the Vctrl map probe. Both
subcircuits now include the blocks and wire estimates from circuit/outpace_clock_blocks.inc, so the
names stay as they were.

vlnggen hid a failed Verilator build
------------------------------------

ngspice's vlnggen script ends with quit and exits 0 even when Verilator fails, so make saw a
broken RTL file as built. The Makefile rule now empties the library's folder under build/cosim
first and fails unless the shared library exists afterwards.

logic_bench missed a READY cleared only by a clock edge
-------------------------------------------------------

The first logic_bench entered power-down only while CLK_INT was high. The model forces CLK_INT low
at PD, which gives a falling edge at that moment, so a sequencer that cleared READY on that edge
instead of asynchronously passed every check. The bench now enters power-down with CLK_INT both
high and low, and a copy of wake_seq with the clear moved onto the clock edge fails it with 4
failures. READY set on a rising edge (the planted fault) fails it with 35.

Stock flow stopped without /usr/bin/time
----------------------------------------

The stock OpenROAD flow runs every step through ``env time -f``, and stops at its first step where
Debian's time package is missing, as on a new machine. ``.ci/run`` now installs it.

The Vctrl map's correcting runs read f_VCO low
----------------------------------------------

Each correcting run drove Vctrl through the bench's 10 kOhm and timed f_VCO from 150 to 165 ns
after the release. The rings were still settling then, and the runs read 0.1 to 0.3% below what
the main run later measured at the same Vctrl, so divide's f_VCO landed up to 0.27% above its
target (clean-clone CI run of 43a7ecb). A scratch testbench timed the same points both ways at all
five corners. Held through 10 Ohm and timed from 40 to 55 ns, a point reads within 0.12% of the
main run, and from 15 ns still up to 0.4% high. The correcting runs now hold Vctrl as the grid
does and are timed from 40 ns, which also makes them a third as long. divide's f_VCO then came
within 0.13% of every target at all five corners (``signoff sim signoff/outpace_clock.toml divide
--samples 0``). tune keeps its settled runs, since it judges the curve through the bench's own
resistance.

bypass moved f_VCO by a percent
-------------------------------

``.option bypass=1`` took divide at ss_cold from 81 to 71 s and wake from 158 to 141 s, but
divide's f_VCO came out 1.0 to 1.3% above its targets and wake's CLK_READY came 5 to 9 ns earlier
(``signoff sim`` at ss_cold, both versions side by side). The figures left their tolerance, so
bypass is not used. A 70 ps step in divide saved 8% and put f_VCO at 0.80 GHz 0.4% low at
ff_cold, so divide keeps 60 ps.

Two d_cosim instances crashed ngspice
-------------------------------------

divide's first self-timed version had its Vctrl stimulus in a d_cosim library of its own, beside
the sequencer's. ngspice printed "Duplicate value 1 in cm_irreversible()" and stopped with a
segmentation fault at the first time step. It did the same with two copies of one library and
with both libraries linked -Bsymbolic. The sequencer and the stimulus now share one library
(benches/divide_cosim.sv), and wake, whose sequencer stays in kit cells, has the only d_cosim
instance of its circuit.

Verilator refused a delay passed as an argument
-----------------------------------------------

The stimuli wait a number of nanoseconds passed to a task. Verilator stopped the build with its
ZERODLY warning, since it cannot show that such a delay is never zero. None is, so the stimulus
libraries are built with ``--no-sched-zero-delay``.

The first side-by-side timing missed 60%
----------------------------------------

One run each of divide, wake and power_split at ss_cold, on e7b1b8f and then on 9ae125c, weighted
by their 45, 5 and 5 runs in CI, read 64.7% of the old work. That divide run took 108 s, where the
same deck had taken 87 s alone an hour before. This machine's speed drifts by up to 20% from hour
to hour, and divide carries most of the weight, so the margin was too thin to show. The map then
stopped reading the circuit again at each point (next note), which took divide, wake and
power_split at ss_cold about 5, 6 and 15% shorter with eight runs sharing the machine. Two pairs on
157bc3e, old and new alternating, read 50.3% and 52.2%.

Each map point read the circuit again
-------------------------------------

The map set each point through parameters, which take effect only after a reset, and a reset
reads the whole circuit again with the kit's model files: about 1 s at ss_cold, as long as a 30 ns
grid point, and ilfd_lock's sweep made 21 of them. The map and the testbenches now set Vctrl on DC
sources with alter, and each tran starts from a new operating point without a reset. Without one,
though, d_cosim does not start its library again. In the first try wake's stimulus never released
PD in the map's runs, and divide's stimulus never stepped Vctrl in the main run. The three
testbenches with d_cosim now take the map's runs from plain sources (wake's PD comes from a PWL
source while the map runs) and reset once, before their main run. tune, ilfd_track, ilfd_lock and
core read the same to five digits as before (``signoff sim`` at every corner), and divide and
power_split to every printed digit. wake's Vctrl moved by up to 0.4 mV, t_ready_ns by up to 0.8 ns
and the duty by up to 0.07% (clean-clone CI runs of 9ae125c and 1a39c52).

The flow stalled in ABC with no terminal named
----------------------------------------------

A clean-clone ``.ci/run`` of 9dfae89, started with only PATH, HOME and the tool paths set, ended
SIGNOFF FAIL: the flow bench had not finished after its 3 minutes, and its synthesis log stopped at
the first ABC pass, with ABC's output already written. yosys-abc reads its commands through
readline. With TERM unset or dumb, a command wider than 80 columns stalled it every time: the flow's
synthesis alone in the CI run folder stopped at the 60 s limit of the trial, where it takes 5 s
with TERM=xterm, with COLUMNS=1000, or under a run folder short enough to keep the command narrow.
The run folder's temporary path makes the command that wide. The earlier clean-clone runs had
passed because their shell had named a terminal, and the sequencer's own synthesis because its
TMPDIR is /tmp (its comment had blamed the mount). The flow and the sequencer's synthesis now name
xterm and a wide COLUMNS for ABC, and ``.ci/run`` unsets TERM and COLUMNS, so that CI runs as a batch
machine does and a return of the stall fails the flow bench.

The map's kept resistances failed with one resistor
---------------------------------------------------

The Vctrl map had given its series resistors back as a typed 10 kOhm, right only while every
testbench used that value. The first change kept each bench's value in one vector indexed by the
resistor's place in the list. ilfd_track, with two resistors, read the same as before at tt, but
the clean-clone CI run of eac7cec failed every testbench with one: ngspice makes a vector of one
element a scalar and will not index it. Each resistor now has a vector of its own, named after it.
power (one resistor) and ilfd_track (two) at tt print every figure as in the clean-clone CI run of
b9405bf.

Core redrawn for the smaller stage
----------------------------------

The drawing of the faster stage, with its wide devices in nf=1 pieces and each VCO node carrying
19.5 to 20.4 fF, was made for a ring that drew 0.82 mA. layout/ring_core.tcl now draws each stage
in two rows of multi-finger devices, runs each node down a column beside its own input device, and
keeps each node's MIM unit in a column beside it (README, Core layout). The wire from stage 2 back
to stage 0 runs in metal4, since in metal3 over the presets it carried 8.0 to 8.2 fF. With the
stage as built (next note) each VCO node carries 4.9 fF of extracted wiring, and P2 and N2 6.9 fF.
The core is 6,182 um2 against 22,296 um2, and in ``signoff run signoff/ring_core.toml`` on this
machine core_divide gives 2 at both points at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vctrl for 0.64 GHz
     - Vctrl for 0.96 GHz
   * - tt
     - 0.669 V
     - 0.565 V
   * - ss_cold
     - 0.345 V
     - 0.249 V
   * - ff_hot
     - 1.057 V
     - 0.934 V

The ILFD's tail gates carry 14.1 to 15.4 fF of wiring. They first ran on adjacent tracks, and two
of them coupled 3.8 fF to each other, so the tracks now lie between VSS shields and the ILFD's
replica node.

Drawing slips met on the way:

- The generator alternates the gate heads of 0.15 um fingers top and bottom, since heads side by
  side would break the poly spacing. A poly bar over the channel ends joins the fingers, and the
  bottom heads lose their contacts, because a source strip's tie to the guard ring met them and
  shorted the replica load's gate to VDDA.
- Magic extracts a high_po snake 4.16 um short over its two ends and 0.13 um long at each bend
  (measured with 3 and 15 fingers), so the old allowance of 0.33 um a bend left the 42 um resistors
  at 38.76 um. The fingers are now drawn to that rule.
- The ground via of an ILFD load unit sat on the PD_B feed at the same height and shorted PD_B to
  VSS. The units now sit level with the VGL line, which stays inside the stage.
- The rail under the tail-gate resistors first reached down across the dummy inputs' resistors and
  shorted one dummy input's gates to VSS. Each row of resistors now has its own rail.
- MIM units stacked at their own height plus 1.2 um came inside the 1.34 um spacing to unrelated
  metal3 of the next stage's units once the units grew. They now sit at a third of the stage pitch,
  which holds units up to 2 um a side (``make layout`` stays DRC clean from 1.46 to 2.0 um for the
  injection unit and 1.0 to 1.9 um for the load unit).

Stage sized for 15% over 0.96 GHz on the drawn core
---------------------------------------------------

The first cut of the leaner stage took every ring device to about a fifth (input pair two 1.68 um
fingers, loads 2 and 1.26 um, tails three 0.64 um fingers, replica diode four). On the schematic with
7 fF added to each VCO node it reached 1.22 GHz at ss_cold and Vctrl 0.2 V. Drawn and extracted,
tune read 1.21 GHz at ss_cold, 26% over 0.96 GHz, and power_split read ilfd_over_div1 from 0.74
(ff_hot) to 1.09 (ss_cold), with VCO 196 uA and ILFD 198 uA at tt. Both figures asked for a smaller
stage, because at a fixed 0.96 GHz the rings' current goes with their node capacitance, and the
devices were still more than half of it.

The stage is now the next width bins down: input pair two 1.26 um fingers, loads 1.68 and 1 um,
tails three 0.55 um fingers, and the replica two fingers of each load device on four 0.55 um
fingers, so each ratio stays in equal fingers of one width. The injection units shrink with the
tail gate to 1.54 um. On the extracted core (``signoff sim signoff/outpace_clock.toml tune
--corner ss_cold --samples 0``) tune_high reads 1.117 GHz, 16% over 0.96 GHz, and power_split reads
ilfd_over_div1 0.64 to 0.98 over the five corners (VCO 173 uA and ILFD 174 uA at tt), so ilfd_cost
is met at every corner for the first time.

The ILFD ran slow when the ring shrank alone
--------------------------------------------

With the smaller stage and the first divider's clock input left at two 1.68 um fingers behind
5 um coupling units, the ILFD's fixed load grew against the ring, and ilfd_track read -20.2%
(ff_cold) to -6.5% (ss_hot) on the extracted core, against -13.6% to +1.4% with the first cut.
The first divider's clock input, and the four dummies of it on the ILFD, shrink with the ring
while its tail stays.

The first try took the clock pair to two 1.26 um fingers behind 4.3 um units. ilfd_track read
-12.1% (ff_cold) to +1.6% (ss_hot), but the narrower pair needs more gate voltage, and at ss_cold
it pushed the first divider's tail towards triode: the divider drew 137 uA where it had drawn
146 uA, and ilfd_over_div1 rose to 1.04 there. 3.8 um units read the same tracking within 0.2%,
because the gates dominate the series load. The pair therefore keeps its two 1.68 um fingers and
only the coupling units shrink, to 3.5 um, which puts about the same series load on the node.
ilfd_track reads -11.9% (ff_cold) to +3.1% (ss_hot), the first divider draws 144 uA at ss_cold,
and ilfd_over_div1 reads 0.65 to 0.99 over the corners. Each input's corner stays below 23 MHz,
under a tenth of its lowest clock of 0.32 GHz, and divide at ss_cold with two mismatch samples
reads 16 everywhere.

The ILFD's load units are the smallest the kit draws (1 um), and each is worth about 10% of the
ILFD's frequency. With the six units left out (the load fault), ilfd_track read +18.9% at ss_hot
and +6.0% at tt on the extracted core.

Half-size clock pair starved the tail at ss_cold
------------------------------------------------

Halving the second and third dividers' clock pair with their tails (one 1.68 um finger at 55 uA)
put the tail node at 0.10 V at ss_cold, so the tail fell to 66.5 uA and the swing to 0.39 V. The
half stages keep two 1.68 um fingers, which puts the tail node at 0.13 V and gives 74.7 uA and a
0.45 V swing, and the lower overdrive steers harder on the bias offset. Their tails, data and hold
pairs are half the first divider's, with 11.1k loads for the same drop, and their coupling units
(7 and 10 um) set each input's corner below a tenth of its lowest clock. The third divider at half
its former tail costs CLK_OUT about 0.25% of duty at ss_cold (wake on the schematic, with the
former and the new cell), so it was not taken lower.

Schematic-only mismatch runs of the smaller ring
------------------------------------------------

Run on the schematic with no wiring, the smaller ring's ILFD carried the first divider's input and
its dummies against bare VCO nodes and ran 31% slow at tt. In divide at ss_cold with six mismatch
samples, one sample locked its ILFD at a quarter of the VCO, so CLK_OUT ran at 20 MHz and no window
was measured, and another found no live map point. Both were read again on the extracted core,
which is what every row simulates (next entries and the README).

Comparison chain
----------------

``make compare`` sets the macro against the same chain with a cml_div2 on the VCO in the ILFD's
place. Its first runs met these:

- signoff supplies only the cells a deck instantiates, and the compare deck has no ring_core, so it
  found no vco subcircuit. The deck includes the VCO's own files.
- The former divider's clock input (0.24 pF into two 16 um gates) put about 44 fF on each VCO node
  against 3.5 fF from the ILFD's injection, and the smaller ring reached only 0.87 GHz at tt. The
  chain now uses the first divider as built.
- At ff_hot the divider's clock bias settled after the map's runs, which read f_VCO 4% high, and
  CLK_OUT came out at 58.75 MHz. The deck makes two more held runs timed from 300 ns and corrects
  Vctrl once more from them.
- scripts/compare.tcl first took any "Error:" in a run log for a failed run, but the map's
  expected measure failures print exactly that. Each run is judged by signoff's own line.

One ss_cold sample in 40 lost its swing
---------------------------------------

The first whole run of the leaner core (clean-clone ``.ci/run`` of b00e972) lost divide sample 8 at
ss_cold: every map point swung 0.28 to 0.30 V where the nominal ring swings 0.42 V, so no point was
live and nothing was measured. The other 39 samples and every corner read 16. tune at ss_cold with
eight samples read f_high from 0.98 to 1.15 GHz against 1.12 GHz nominal, and sample 8 was live
only at 0.2 V. At a fixed current the spread of a mirror's ratio goes as 1/L, whatever the width,
and the tails and the replica diode are 0.5 um long at a low overdrive. Each variant below was
drawn, extracted and run (tune at ss_cold with eight samples, then the benches named):

1. Tails and diode widened at 0.5 um (three and four 1 um fingers): sample 8 still dead, and the
   nominal fell to 1.075 GHz. A 2.07 um injection unit for the wider tail gate took the VCO to
   0.92 GHz.
2. Tails and diode at 1 um long with twice the width: sample 8 at 1.05 GHz and the eight samples
   0.98 to 1.12 GHz, but four times the gate behind each injection unit slowed the VCO to 1.05 GHz
   nominal and weakened the injection.
3. Tails and diode at 1 um long with their widths kept: the eight samples read 1.07 to 1.18 GHz,
   and divide with six samples at ss_cold and six at ss_hot read 16 everywhere. But the longer
   diode raised the replica's gate voltage, so the replica PMOS carried less and the ILFD's
   free-running swing fell to 0.36 V at ss_hot. ilfd_track moved up by 5% (load units of 1.25 um
   put it back at -13.2% to +3.3%), the locking range at tt fell from 47% to 26%, and the model
   bench found no locked point beside the centre at ff_hot.
4. As 3 with 0.42 um fingers: samples 1.13 to 1.17 GHz, but the ILFD's swing fell to 0.32 V at
   ss_hot, next to ilfd_swing's 0.3 V.
5. As 3 with the tails carrying the whole replica current (three fingers each): the swing doubled
   to 1 V at tt, the loads left triode, and the VCO reached only 0.82 GHz at ss_cold.

A tail ratio between 0.75 and 1 needs other finger counts, and the drawing takes only the tails'
three fingers and the diode's four: with four tail fingers on five, and with five 0.42 um tail
fingers on six, ``make layout`` drew the core but LVS did not match. The stage stays as it is, and the three divide mismatch rows stand in signoff/pending
with sample 8 as their best figure. The next step is a longer tail with an injection unit scaled
to its gate, sized together against the locking range.

Model grid missed 0.64 GHz at ff_cold
-------------------------------------

In the same run the model bench stopped at ff_cold, because its coarse grid, 0.1 V apart, found
0.648 GHz at 0.8 V and the ring dead at 0.9 V, so no live pair bracketed 0.64 GHz. The grid is now
0.05 V apart. Its VCO loop also stopped at the first dead point even below the live span, as at
ss_hot in variant 3 above, where 0.2 V read dead. It now stops only at a dead point above a live
one, as its comment says. As the model bench had no value at ff_cold, the model's load fault could
not be judged there, and signoff reported that model_track_max failed without the fault. With both
changes the model bench runs at all five corners (freq_err_pct 0.03 to 0.10%).

Comparison chain missed ff_hot on the schematic
-----------------------------------------------

``make compare`` on the final design gave no figure for the macro at ff_hot. On the schematic the
leaner ring, with none of its drawn wiring, runs near 4.4 GHz at Vctrl 0.2 V there, and at 0.4 V
the map's timing of five periods at its 50 ps step read a negative period, so the map took the
ring for dead from 0.4 V up and found no point near 0.96 GHz, which lies near 1.1 V. The extracted
core runs at 2.8 GHz at 0.2 V and is timed correctly in every CI testbench. The comparison stays
on the schematic, as it is meant to compare the circuits alone. The run on 6261599, after the
dummy clock inputs moved to VCM_CK, timed every map point at ff_hot and gave the macro's column:
the map's five periods of about 0.23 ns still lie close to its 50 ps step there, so the ff_hot
column of the comparison can be lost again.

ILFD dummy clock inputs held their gates above the kit's rating
---------------------------------------------------------------

The dummies of the first divider's clock input on the ILFD's nodes P1 to N2 returned their nfet
gates to VDDA through their bias resistors. The divider biases its own clock gates from VCM_CK, at
about two thirds of VDDA, so the comment that the dummy was biased "as the divider's bias does" was
wrong. The ring swing coupled through the 3.5 um MIMs rode above VDDA, and at each PD release the
ring nodes' step from their preset levels added more, which decayed through the bias resistors
over tens of nanoseconds. wake, which now reads these four gates over its whole run, gave 2.69 V
at tt and 2.89 V at ff_cold against the 1.95 V that the kit gives nfet_01v8 (``signoff sim
signoff/outpace_clock.toml wake`` at each corner, extracted ring_core). No testbench had read a
device terminal before.

The dummy's resistors now return to VCM_CK, which ring_core takes as a new pin, so its gates sit
where the divider's sit and fall to VSS with VCM_CK in power-down. The drawing joins the resistors'
far ends by the metal2 line that went to VDDA_I, and labels it VCM_CK. The core's outline and
its ring-node wiring are unchanged. wake then read 1.61 V at tt and 1.66 V at ff_cold, the lowest
gate -0.05 V. The gates remain in inversion, and the free-running ILFD ran 0.2 to 0.9% faster
(ilfd_track at the five corners: lowest -11.7% at ff_cold, highest +3.7% at ss_hot). The locking
range at tt read 49.5% (ilfd_lock), ilfd_cost 0.99 at ss_cold (power_split), and pd_current
1.03 uA at ff_hot. ``signoff run signoff/ring_core.toml`` passed, with core_divide met at its
three corners and both core faults caught.

Model bench read the free-running ILFD before its dummy inputs had settled
--------------------------------------------------------------------------

With the dummy clock inputs on VCM_CK, the clean-clone ``.ci/run`` of 2cfd933 read the model's
tracking error 3% higher than before at tt and ss_hot (model_track_max +4.5% at ss_hot), while
ilfd_track had moved by under 1%. The model bench timed the free-running ILFD from 30 ns after the
release. The dummies' gates now start from VSS and rise with VCM_CK, which itself takes some
200 ns to settle at ss_hot, and until then they carry less gate capacitance. A short deck of the
bias, core and first two dividers with the VCO stopped read the ILFD 1.4% faster from 30 ns than
from 300 ns at tt, and 3.6% at ss_hot, against at most 0.5% from 100 ns. model_grid and model_lock
now time the free-running ILFD from 100 ns, as ilfd_track does. In the clean-clone CI run of 6261599
the model read -6.9% at tt, +1.3% at ss_hot and -11.4% at ff_cold, within 0.2 points of ilfd_track
at 0.80 GHz at every corner. Both moved from their figures before the dummies' change by 0.2 to 1.4
points (the model at tt from -7.7%, ilfd_track at 0.80 GHz from -7.2%).

Chain window missed the fifth CLK_INT rise under the load fault
---------------------------------------------------------------

The same CI run did not catch ilfd_load_equal_model: at ss_hot the model bench stopped on a failed
measure in model_chain, so model_track_max had no value there and no item went from pass to fail.
The chain times four CLK_INT periods between the first and fifth rises after t_end less five
nominal periods. The first rise fell 0.05 ns before that window opened and the VCO ran 0.2% under
f_mid, so the fifth rise came 0.2 ns after the run's end. The window is now six nominal periods. The
faulted copy then read model_track_max +19.7% at ss_hot, which fails as it should.
