* CML divide-by-2, master-slave latches with QN fed back to D
* scale is the tail current and latch widths against the first divider (1 or 0.5), load the load
* length and couple the coupling MIM's side.
.subckt cml_div2 VDDA VSS PD CKP CKN QP QN NB VCM_CK scale=1 load=16 couple=5
* PD drives nothing here. NB and VCM_CK fall to VSS in power-down, which stops every path.

* clock coupling
XCCP CKP GP sky130_fd_pr__cap_mim_m3_1 w={couple} l={couple} $ with the 280k bias, sets the corner below a tenth of the stage's lowest clock
XCCN CKN GN sky130_fd_pr__cap_mim_m3_1 w={couple} l={couple} $ matches XCCP

* clock bias
* GP sits 10% of VCM_CK below GN (95 to 130 mV over corners), so an undriven stage holds
* with the master latched. At 6.7% the last stage still ran by itself at ss_cold. The offset
* is a resistor ratio because a mirrored sink would spread 3x with the bias current and did
* not hold still at ss_cold. The first divider has the least margin, because its clock pair is
* narrow for its tail: at ss_cold it ran by itself with a 5% offset and held with 6.7%.
XRBN VCM_CK GN VSS sky130_fd_pr__res_high_po w=0.35 l=280 $ equals the tap's 180k plus XRBP, so both gates settle together
XRO0 VCM_CK VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ top of the offset divider, 10% of VCM_CK
XRO1 VCMO VO1 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ XRO1 to XRO6 give 1.8M, 0.6 uA from VCM_CK at tt
XRO2 VO1 VO2 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRO3 VO2 VO3 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRO4 VO3 VO4 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRO5 VO4 VO5 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRO6 VO5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBP VCMO GP VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k from the tap

* master latch, tracks while GP is high
XRMP VDDA MP VSS sky130_fd_pr__res_high_po w=1 l={load} $ 5.6k at l=16 for the full tail, 11.1k at l=33 for half, the same drop
XRMN VDDA MN VSS sky130_fd_pr__res_high_po w=1 l={load} $ matches XRMP
XMD1 MN QN SMD VSS sky130_fd_pr__nfet_01v8 w={4*scale} l=0.15 nf=1 ad={1.16*scale} as={1.16*scale} pd={8*scale+0.58} ps={8*scale+0.58} $ switches fully on a 0.35 V swing
XMD2 MP QP SMD VSS sky130_fd_pr__nfet_01v8 w={4*scale} l=0.15 nf=1 ad={1.16*scale} as={1.16*scale} pd={8*scale+0.58} ps={8*scale+0.58} $ matches XMD1
XMX1 MN MP SMX VSS sky130_fd_pr__nfet_01v8 w={12*scale} l=0.15 nf=1 ad={3.48*scale} as={3.48*scale} pd={24*scale+0.58} ps={24*scale+0.58} $ 3x the data pair, strong hold keeps an undriven stage still
XMX2 MP MN SMX VSS sky130_fd_pr__nfet_01v8 w={12*scale} l=0.15 nf=1 ad={3.48*scale} as={3.48*scale} pd={24*scale+0.58} ps={24*scale+0.58} $ matches XMX1
XMC1 SMD GP TM VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ two fingers round a shared drain, as the ILFD's dummy input. Two 1.26 um fingers cut the first divider's tail to 137 uA at ss_cold, and one 1.68 um finger at half a tail left TM at 0.10 V and a 0.39 V swing there
XMC2 SMX GN TM VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ matches XMC1
XMT1 TM NB VSS VSS sky130_fd_pr__nfet_01v8 w={20*scale} l=1 nf=1 ad={5.8*scale} as={5.8*scale} pd={40*scale+0.58} ps={40*scale+0.58} $ 10x the reference at scale 1, about 110 uA at tt

* start-up skew
* The loads pull both sides of every latch to VDDA in power-down and the tails start from
* zero, so a noiseless start is symmetric. This sink takes 2% of a tail from MP, which
* decides the master's state as the bias comes up. A PD pull-down would decay through
* the load long before NB rises and would draw VDDA over 5.6k in power-down.
XMSK MP NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={1/scale} nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, about 2 uA at scale 1, longer at half

* slave latch, tracks while GN is high
XRSP VDDA QP VSS sky130_fd_pr__res_high_po w=1 l={load} $ as XRMP
XRSN VDDA QN VSS sky130_fd_pr__res_high_po w=1 l={load} $ as XRMP
XSD1 QN MP SSD VSS sky130_fd_pr__nfet_01v8 w={4*scale} l=0.15 nf=1 ad={1.16*scale} as={1.16*scale} pd={8*scale+0.58} ps={8*scale+0.58} $ as XMD1
XSD2 QP MN SSD VSS sky130_fd_pr__nfet_01v8 w={4*scale} l=0.15 nf=1 ad={1.16*scale} as={1.16*scale} pd={8*scale+0.58} ps={8*scale+0.58} $ as XMD1
XSX1 QN QP SSX VSS sky130_fd_pr__nfet_01v8 w={12*scale} l=0.15 nf=1 ad={3.48*scale} as={3.48*scale} pd={24*scale+0.58} ps={24*scale+0.58} $ as XMX1
XSX2 QP QN SSX VSS sky130_fd_pr__nfet_01v8 w={12*scale} l=0.15 nf=1 ad={3.48*scale} as={3.48*scale} pd={24*scale+0.58} ps={24*scale+0.58} $ as XMX1
XSC1 SSD GN TS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ as XMC1
XSC2 SSX GP TS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ as XMC1
XST1 TS NB VSS VSS sky130_fd_pr__nfet_01v8 w={20*scale} l=1 nf=1 ad={5.8*scale} as={5.8*scale} pd={40*scale+0.58} ps={40*scale+0.58} $ as XMT1
.ends cml_div2
