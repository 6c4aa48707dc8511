* ring_core: VCO and injection-locked divide-by-2, drawn as one cell

* Each ring has its own supply pin, so that an extracted core still shows each ring's current.
* VCM_CK biases the ILFD's dummy clock inputs as it biases the first divider's clock gates.

.subckt ring_core VDDA_V VDDA_I VSS PD VCTRL_V VCTRL_I VCM_CK IL_P IL_N
XP0 PD_B PD VDDA_V VDDA_V sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ small inverter, drives four gates
XM0 PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ small inverter

* load gate lines
* In power-down each ring's loads are turned off, so the presets draw no current.
XMV1 VCTRL_V PD_B VGL_V VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ pass gate into seven gates, settles in picoseconds
XPV1 VCTRL_V PD VGL_V VDDA_V sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pass gate, upper half of the window
XPV2 VGL_V PD_B VDDA_V VDDA_V sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ off clamp
XMI1 VCTRL_I PD_B VGL_I VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as XMV1
XPI1 VCTRL_I PD VGL_I VDDA_I sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ as XPV1
XPI2 VGL_I PD_B VDDA_I VDDA_I sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as XPV2

* rings
* Tails 0, 1 and 2 take VCO phases 0, 120 and 240 degrees (P0, P2, N1), as the ILFD tails run at 2f with that progression.
XVCO VDDA_V VSS VGL_V PD PD_B P0 N0 P1 N1 P2 N2 vco
XILFD VDDA_I VSS VGL_I VCM_CK PD PD_B P0 P2 N1 N0 P1 N2 IL_P IL_N ilfd
.ends ring_core

