* ring_stage: differential delay cell shared by the VCO and the ILFD

.subckt ring_stage VDDA VSS INP INN OUTP OUTN NT VGL
* input pair
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ gm against the triode load sets a stage gain above 2
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ matches XM1

* loads on Vctrl
XP1 OUTN VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ triode resistor, sized with the node cap for 1 GHz at ss_cold with Vctrl at 0.2 V
XP2 OUTP VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XP1

* tail
XM3 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=0.5 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ 0.76 of the replica diode's current, which follows the load on Vctrl, so the swing follows its overdrive
.ends ring_stage
