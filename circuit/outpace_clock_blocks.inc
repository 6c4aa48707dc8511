* outpace_clock: the blocks and wiring estimates of the top level, less the sequencer
XBIAS VDDA VSS PD NB_CML NB_BUF VCM_CK bias
XCORE VDDA VDDA VSS PD VCTRL VCTRL VCM_CK IL_P IL_N ring_core
XDIV1 VDDA VSS PD IL_P IL_N Q1P Q1N NB_CML VCM_CK cml_div2 scale=1 load=16 couple=3.5 $ coupling unit as the ILFD's dummy, shrunk with the ring, corner at most 23 MHz against 0.32 GHz
XDIV2 VDDA VSS PD Q1P Q1N Q2P Q2N NB_CML VCM_CK cml_div2 scale=0.5 load=33 couple=7 $ half the tail, corner at most 7 MHz against 0.16 GHz
XDIV3 VDDA VSS PD Q2P Q2N Q3P Q3N NB_CML VCM_CK cml_div2 scale=0.5 load=33 couple=10 $ half the tail, which costs CLK_OUT 0.3% of duty at ss_cold, corner at most 3.4 MHz against 0.08 GHz
XBUF VDDA VSS PD Q3P Q3N NB_BUF CLK_READY VCM_CK CLK_INT CLK_OUT cml2cmos

* wiring estimates
CW1 IL_P VSS 8f
CW2 IL_N VSS 8f
CW3 Q1P VSS 8f
CW4 Q1N VSS 8f
CW5 Q2P VSS 8f
CW6 Q2N VSS 8f
CW7 Q3P VSS 8f
CW8 Q3N VSS 8f
CW9 CLK_INT VSS 10f
CW10 CLK_OUT VSS 30f
CW11 CLK_READY VSS 10f
CW12 PD VSS 40f
CW13 VCTRL VSS 15f
CW14 NB_CML VSS 20f
CW15 VCM_CK VSS 20f
