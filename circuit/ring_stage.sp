* ring_stage: differential delay cell shared by the VCO and the ILFD

.subckt ring_stage VDDA VSS INP INN OUTP OUTN NT VGL
* input pair
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ gm against the triode load sets a stage gain above 2
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ matches XM1

* loads on Vctrl
* Each load is two devices in series, so that in power-down its leakage sees a stack of two off devices.
XP1A XA VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ supply side, wider so it adds little resistance; with XP1B, 1 GHz at ss_cold and Vctrl 0.2 V with the drawn wiring
XP1B OUTN VGL XA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ node side, narrow to keep its drain off the node; 0.6 GHz at ss_cold still inside the window
XP2A XB VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matches XP1A
XP2B OUTP VGL XB VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XP1B

* tail
XM3 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 nf=1 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ 0.76 of the replica diode's current, which follows the load on Vctrl, so the swing follows its overdrive
.ends ring_stage
