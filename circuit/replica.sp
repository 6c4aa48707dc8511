* replica: tail bias of one ring, following that ring's load on Vctrl

.subckt replica VDDA VSS VGL NT PD
XP1A NA VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ two fingers of a load's supply-side device, as the load is stacked
XP1B NT VGL NA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ two fingers of a load's node-side device, four times the area of a half-size one, whose mismatch moves every tail of the ring
XM1 NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 nf=4 ad=0.319 as=0.4785 pd=3.38 ps=5.07 $ diode, four fingers of the tails' 0.55 um at their length, so each tail carries 3/4 of its current

* power-down clamp
XM2 NT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum size, only holds the tails off
.ends replica
