* CML to CMOS clock buffer with enable gate and 2 pF driver
.subckt cml2cmos VDDA VSS PD INP INN NB EN VCM_CK CLK_INT CLK_OUT

* input coupling
XCIP INP GIP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 2 MHz corner with 200k
XCIN INN GIN sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matches XCIP

* input bias
* GIN sits 6.7% of VCM_CK below GIP, so a still divider chain leaves M high and CLK_INT low
* instead of parking the mirror output at its high-gain point.
XRIP VCM_CK GIP VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ equals the tap's 120k plus XRIN
XRO0 VCM_CK VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=130 $ top of the offset divider
XRO1 VCMO VO1 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ XRO1 to XRO6 give 1.8M, 0.6 uA from VCM_CK at tt
XRO2 VO1 VO2 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRO3 VO2 VO3 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRO4 VO3 VO4 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRO5 VO4 VO5 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRO6 VO5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRIN VCMO GIN VSS sky130_fd_pr__res_high_po w=0.35 l=70 $ 70k from the tap

* pair with mirror load
XM1 D GIP TB VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ loads the last divider at least as a divider's clock input does, slews M with the 80 uA tail
XM2 M GIN TB VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM1
XMT TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x the reference, 80 uA; at 40 uA M's slow edges cost 2.5% of duty at ss_cold
XMP1 D D VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long enough to keep the mirror leakage low
XMP2 M D VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMP1

* power-down
* Every PMOS below uses l=0.25. At l=0.15 the pfet leaks about 200 nA/um at ff, 125 C, and
* the output stage alone drew 5 uA in power-down.
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate
XPDP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives one gate
XMPU M PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds M at VDDA once the tail is off

* internal clock
XI1N CLK_INT M VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 30 fF of sequencer inputs and the NAND
XI1P CLK_INT M VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ trip a little above mid-rail, where M's edges cross with equal delay

* enable gate
XNAN1 N1 CLK_INT NS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, each as an inverter NMOS
XNAN2 NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNAN1
XNAP1 N1 CLK_INT VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balances the weak series NMOS
XNAP2 N1 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XNAP1

* output taper
XI2N N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first step of the taper
XI2P N2 N1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x the NMOS
XI3N N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x the stage before
XI3P N3 N2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.3x the NMOS
XI4N CLK_OUT N3 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ fall matched to XI4P's rise into 2 pF, duty 47.5% at ss_cold to 50.3% at ff_hot at 60 MHz
XI4P CLK_OUT N3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ drives the 2 pF rise, wide because of l=0.25
.ends cml2cmos
