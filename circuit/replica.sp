* replica: tail bias of one ring, following that ring's load on Vctrl

.subckt replica VDDA VSS VGL NT PD
XP1A NA VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ twice a load's supply-side device, as the load is stacked
XP1B NT VGL NA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice a load's node-side device, four times the area of a half-size one, whose mismatch moves every tail of the ring
XM1 NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=11.6 l=0.5 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ diode, same length as the tails, which carry 0.76 of its current; twice the first cut's 5.8 um with the loads

* power-down clamp
XM2 NT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum size, only holds the tails off
.ends replica
