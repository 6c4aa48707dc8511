* bias: beta multiplier for the CML tails, the buffer and the clock input common mode

.subckt bias VDDA VSS PD NB_CML NB_BUF VCM_CK
XPI PD_B PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ small inverter
XNI PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ small inverter

* beta multiplier core
XP1 NB1 PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide for a low Vsg, keeps M2 saturated at 1.62 V and -40 C
XP2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ mirrors XP1 one to one
XM1 NB1 NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit device, the tails' reference
XM2 PG NB1 RS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ four units, the beta ratio
XRS RS VSS VSS sky130_fd_pr__res_high_po w=1 l=28                                               $ sets 10 uA at tt

* start-up
* The leg pulls PG low while NB1 is low, and is cut by PD so that it draws nothing in power-down.
XPK KICK PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, a fraction of a microamp
XMK KICK NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ overrides XPK once NB1 is up
XMS PG KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pulls PG down hard, so NB1 overshoots past the wrong state
XMKD KICK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the leg off

* outputs
XP3 NB_CML PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copy of XP1
XM3 NB_CML NB_CML VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit reference for the CML tails
XP4 NB_BUF PG VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copy of XP1
XM4 NB_BUF NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit reference for the buffer tail

* clock input common mode, two thirds of VDDA
XPV VTOP PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switch, a few ohms against 30 kOhm
XRV1 VTOP VCM_CK VSS sky130_fd_pr__res_high_po w=0.35 l=30                                     $ 30 kOhm
XRV2 VCM_CK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=61                                      $ 60 kOhm, 20 kOhm seen from the inputs

* power-down clamps
XPC PG PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ holds the PMOS gate line at VDDA
XNC1 NB1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
XNC2 NB_CML PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XNC3 NB_BUF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
.ends bias
