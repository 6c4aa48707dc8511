* vco: three-stage differential ring with its own replica tail bias

.subckt vco VDDA VSS VGL PD PD_B P0 N0 P1 N1 P2 N2
XREP VDDA VSS VGL NT PD replica

* ring, inverted once at stage 0
X0 VDDA VSS N2 P2 P0 N0 NT VGL ring_stage
X1 VDDA VSS P0 N0 P1 N1 NT VGL ring_stage
X2 VDDA VSS P1 N1 P2 N2 NT VGL ring_stage

* unit loads
XC0P P0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5   $ one unit, with the devices reaches 1 GHz at ss_cold inside the window
XC0N N0 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5   $ one unit
XC1P P1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5   $ one unit
XC1N N1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5   $ one unit
XC2P P2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5   $ one unit
XC2N N2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5   $ one unit

* power-down preset
XPRE VDDA VSS PD PD_B P0 N0 P1 N1 P2 N2 ring_preset
.ends vco
