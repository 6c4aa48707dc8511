* CML divide-by-2, master-slave latches with QN fed back to D
.subckt cml_div2 VDDA VSS PD CKP CKN QP QN NB VCM_CK
* PD drives nothing here. NB and VCM_CK fall to VSS in power-down, which stops every path.

* clock coupling
XCCP CKP GP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF, about 7x the clock gate, 3 MHz corner with 220k
XCCN CKN GN sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ matches XCCP

* clock bias
* GP sits 10% of VCM_CK below GN (95 to 130 mV over corners), so an undriven stage holds
* with the master latched. At 6.7% the last stage still ran by itself at ss_cold. The offset
* is a resistor ratio because a mirrored sink would spread 3x with the bias current and did
* not hold still at ss_cold.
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
XRMP VDDA MP VSS sky130_fd_pr__res_high_po w=1 l=16 $ 5.6k, 0.39 V swing at ss_cold
XRMN VDDA MN VSS sky130_fd_pr__res_high_po w=1 l=16 $ matches XRMP
XMD1 MN QN SMD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches fully on a 0.35 V swing
XMD2 MP QP SMD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMD1
XMX1 MN MP SMX VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3x the data pair, strong hold keeps an undriven stage still
XMX2 MP MN SMX VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XMX1
XMC1 SMD GP TM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low overdrive, steers on the bias offset and leaves tail headroom
XMC2 SMX GN TM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMC1
XMT1 TM NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10x the reference, about 110 uA at tt

* start-up skew
* The loads pull both sides of every latch to VDDA in power-down and the tails start from
* zero, so a noiseless start is symmetric. This sink takes 2% of a tail from MP, which
* decides the master's state as the bias comes up. A PD pull-down would decay through
* the load long before NB rises and would draw VDDA over 5.6k in power-down.
XMSK MP NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, about 2 uA

* slave latch, tracks while GN is high
XRSP VDDA QP VSS sky130_fd_pr__res_high_po w=1 l=16 $ as XRMP
XRSN VDDA QN VSS sky130_fd_pr__res_high_po w=1 l=16 $ as XRMP
XSD1 QN MP SSD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMD1
XSD2 QP MN SSD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMD1
XSX1 QN QP SSX VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMX1
XSX2 QP QN SSX VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMX1
XSC1 SSD GN TS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMC1
XSC2 SSX GP TS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMC1
XST1 TS NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMT1
.ends cml_div2
