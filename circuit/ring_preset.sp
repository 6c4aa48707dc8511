* ring_preset: power-down start state of one ring, with a dummy of each preset on every node

.subckt ring_preset VDDA VSS PD PD_B P0 N0 P1 N1 P2 N2
* The ring starts from P0 low and N0 high, since a noiseless transient never leaves the balanced point.
* N2 is pulled low too: it turns off the stage-0 device between N0 and P0, which would otherwise carry
* the two presets' current through the pair, and it is the state that P0 low and N0 high follow from.
XM1 P0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum width, long for low leakage at ff, 125 C
XP1 N0 PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XM1
XM2 N2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ as XM1

* preset dummies
* Every node carries one preset-sized nfet and pfet, so all six stay equally loaded.
XDP0 P0 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, preset size
XDN0 N0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, preset size
XDM1 P1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, preset size
XDP1 P1 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, preset size
XDM2 N1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, preset size
XDP2 N1 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, preset size
XDM3 P2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, preset size
XDP3 P2 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, preset size
XDP4 N2 VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, preset size
.ends ring_preset
