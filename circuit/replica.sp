* replica: tail bias of one ring, following that ring's load on Vctrl

.subckt replica VDDA VSS VGL NT PD
XP1 NT VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice a load device, four times the area of a half-size one, whose mismatch moves every tail of the ring
XM1 NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=5.8 l=0.5 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ diode, same length as the tails, which carry 0.76 of its current; between 5.6 and 6.0 um for swing and top frequency at ss_cold

* power-down clamp
XM2 NT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum size, only holds the tails off
.ends replica
