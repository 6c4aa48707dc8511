* ilfd: the VCO's ring again at twice the node load, divided by two through tail injection

.subckt ilfd VDDA VSS VGL VCM_CK PD PD_B INJ0 INJ1 INJ2 DUM0 DUM1 DUM2 P0 N0
XREP VDDA VSS VGL NT PD replica

* ring, inverted once at stage 0
X0 VDDA VSS N2 P2 P0 N0 TG0 VGL ring_stage
X1 VDDA VSS P0 N0 P1 N1 TG1 VGL ring_stage
X2 VDDA VSS P1 N1 P2 N2 TG2 VGL ring_stage

* tail bias and injection
XR0 NT TG0 VSS sky130_fd_pr__res_high_po w=0.35 l=42   $ 40 kOhm, corner near 0.3 GHz with the tail gate and its unit, below the injected 2f of 1.28 GHz and more
XR1 NT TG1 VSS sky130_fd_pr__res_high_po w=0.35 l=42   $ as XR0
XR2 NT TG2 VSS sky130_fd_pr__res_high_po w=0.35 l=42   $ as XR0
XCI0 INJ0 TG0 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=1.54       $ 2.9 times the tail gate's area as before, so it still couples about a third of the VCO swing
XCI1 INJ1 TG1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=1.54       $ as XCI0
XCI2 INJ2 TG2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=1.54       $ as XCI0

* dummy injection inputs
* The three VCO phases that inject nothing see the same cap, resistor and biased gate as the three that do.
XRD0 NT TD0 VSS sky130_fd_pr__res_high_po w=0.35 l=42   $ as XR0
XRD1 NT TD1 VSS sky130_fd_pr__res_high_po w=0.35 l=42   $ as XR0
XRD2 NT TD2 VSS sky130_fd_pr__res_high_po w=0.35 l=42   $ as XR0
XCD0 DUM0 TD0 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=1.54        $ as XCI0
XCD1 DUM1 TD1 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=1.54        $ as XCI0
XCD2 DUM2 TD2 sky130_fd_pr__cap_mim_m3_1 w=1.54 l=1.54        $ as XCI0
XMD0 VSS TD0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 nf=3 ad=0.319 as=0.319 pd=3.38 ps=3.38   $ a ring tail's gate, drain at VSS so it draws nothing
XMD1 VSS TD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 nf=3 ad=0.319 as=0.319 pd=3.38 ps=3.38   $ as XMD0
XMD2 VSS TD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 nf=3 ad=0.319 as=0.319 pd=3.38 ps=3.38   $ as XMD0

* node loads
* Each node carries twice the VCO node's whole capacitance. P0 and N0 drive the first divider's clock
* input, the other four phases drive a dummy of it, and a MIM on every node makes up the rest with the
* drawn wiring.
XC0P P0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest unit, which the load fault can change; with the drawn wiring and the divider's input the node carries about twice the VCO's
XC0N N0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as XC0P
XC1P P1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as XC0P
XC1N N1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as XC0P
XC2P P2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as XC0P
XC2N N2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ as XC0P
XDUM1 VCM_CK VSS P1 N1 cml_input_dummy
XDUM2 VCM_CK VSS P2 N2 cml_input_dummy

* power-down preset
XPRE VDDA VSS PD PD_B P0 N0 P1 N1 P2 N2 ring_preset
.ends ilfd

* dummy clock input: the first divider's coupling cap into its clock-pair gates
.subckt cml_input_dummy VCM_CK VSS P N
XCP P GP sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5                                                        $ as the first divider's coupling cap
XCN N GN sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5                                                        $ as the first divider's coupling cap
XRP VCM_CK GP VSS sky130_fd_pr__res_high_po w=0.35 l=300                                           $ gates at VCM_CK as the divider's clock gates, so the coupled swing stays under the 1.95 V rating
XRN VCM_CK GN VSS sky130_fd_pr__res_high_po w=0.35 l=300                                           $ as XRP
XMP1 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88    $ as a first-divider clock-pair device
XMP2 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88    $ as the other latch's clock-pair device
XMN1 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88    $ as XMP1
XMN2 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88    $ as XMP2
.ends cml_input_dummy
