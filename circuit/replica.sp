* replica: tail bias of one ring, following that ring's load on Vctrl

.subckt replica VDDA VSS VGL NT PD
XP1 NT VGL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half a load device, to halve the replica's own current
XM1 NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18        $ diode, same length as the tails; 1/2.44 of a tail sets 0.35 V of swing at ss_cold

* power-down clamp
XM2 NT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum size, only holds the tails off
.ends replica
