Design notes
============

Each entry is a failure met while building the first cut at transistor level, with its cause and
the fix that stands in the circuit or bench now. Figures come from ngspice runs of the schematic.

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
at tt (0.66, 0.82 and 0.98 GHz, ``signoff sim`` of divide on a patched copy). The injection through
the tail gates is strong: with the ILFD's Vctrl held at the 0.80 GHz value, the ILFD locks from
0.32 to 1.58 GHz of VCO input (ilfd_lock at tt). The load error moves the free-running ILFD far less
than that, so divide_tt cannot see it. The fault stays in as a listed miss.
