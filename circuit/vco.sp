* vco: three-stage differential ring with its own replica tail bias

.subckt vco VDDA VSS VGL PD PD_B P0 N0 P1 N1 P2 N2
XREP VDDA VSS VGL NT PD replica

* ring, inverted once at stage 0
* No MIM load: the drawn node wiring (at most 8 fF) sets the frequency with the devices.
X0 VDDA VSS N2 P2 P0 N0 NT VGL ring_stage
X1 VDDA VSS P0 N0 P1 N1 NT VGL ring_stage
X2 VDDA VSS P1 N1 P2 N2 NT VGL ring_stage

* power-down preset
XPRE VDDA VSS PD PD_B P0 N0 P1 N1 P2 N2 ring_preset
.ends vco
