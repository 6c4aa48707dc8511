* ring_stage: differential delay cell shared by the VCO and the ILFD

.subckt ring_stage VDDA VSS INP INN OUTP OUTN NT VGL
* input pair
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 $ two 1.26 um fingers round a shared drain, gm against the triode load sets a stage gain above 2
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2 $ matches XM1

* loads on Vctrl
* Each load is two devices in series, so that in power-down its leakage sees a stack of two off devices.
XP1A XA VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ supply side, a width bin, 1.7x the node side so it adds little resistance
XP1B OUTN VGL XA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ node side, a width bin, 1.12 GHz at ss_cold and Vctrl 0.2 V on the drawn core, 16% over 0.96 GHz
XP2A XB VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XP1A
XP2B OUTP VGL XB VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XP1B

* tail
XM3 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 nf=3 ad=0.319 as=0.319 pd=3.38 ps=3.38 $ three 0.55 um fingers against the replica diode's four, 0.75 of the current that follows the load on Vctrl, so the swing follows its overdrive
.ends ring_stage
