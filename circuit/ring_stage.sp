* ring_stage: differential delay cell shared by the VCO and the ILFD

.subckt ring_stage VDDA VSS INP INN OUTP OUTN NT VGL
* input pair
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm against the triode load sets a stage gain above 2
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ matches XM1

* loads on Vctrl
XP1 OUTN VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode resistor, twice the first cut's width so the extracted wiring still allows 1 GHz at ss_cold, Vctrl 0.2 V
XP2 OUTP VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XP1

* tail
XM3 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 nf=1 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ 0.76 of the replica diode's current, which follows the load on Vctrl, so the swing follows its overdrive
.ends ring_stage
