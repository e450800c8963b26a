* CML 2/3 divider cell

.subckt div23_cml VDD VSS INP INN MODIN P MODOUT OUT IB_DIV

* bias mirror
XB0 IB_DIV IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device, 50 uA at about 0.8 V
XCB IB_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps tail kickback off the shared gate line

* P filter
* Slow the P edge to a 0.4 ns time constant. A fast edge on the swallow switch gate kicks
* track1 and can flip the state master while it holds.
XRP P p_slow VSS sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kOhm with the 18 fF switch gate

* state master, transparent with the clock low, next F1 = !F1 | (M & P)
XT1 tail1 IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ five units, 250 uA
XK1A track1 INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches fully on a 0.6 Vpp tank swing
XK1B hold1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XK1A
XD1A master_n state_n track1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full 0.5 V input, switches completely
XD1B master_p state_p track1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XD1A
XW1 master_n mod_p swallow1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ six times XD1B, outvotes it when M is high in state A
XS1 swallow1 p_slow track1 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ static switch, about 40 mV drop
XR1A master_n master_p hold1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop gain about 2
XR1B master_p master_n hold1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XR1A
XL1A VDD master_p VSS sky130_fd_pr__res_high_po w=0.35 l=1.268 $ 2.35 kOhm, keeps 0.5 V of swing where headroom caps the tail at ss with low resistors
XL1B VDD master_n VSS sky130_fd_pr__res_high_po w=0.35 l=1.268 $ matches XL1A

* state slave, transparent with the clock high, gives F1
XT2 tail2 IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ as XT1
XK2A track2 INP tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XK1A
XK2B hold2 INN tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XK1A
XD2A state_n master_p track2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full 0.5 V input, switches completely
XD2B state_p master_n track2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XD2A
XR2A state_n state_p hold2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XR1A
XR2B state_p state_n hold2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XR1A
XL2A VDD state_p VSS sky130_fd_pr__res_high_po w=0.35 l=1.268 $ as XL1A
XL2B VDD state_n VSS sky130_fd_pr__res_high_po w=0.35 l=1.268 $ as XL1A

* modulus master, transparent with the clock low, next M = !F1 & MODIN
XT3 tail3 IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ as XT1
XK3A track3 INN tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XK1A
XK3B hold3 INP tail3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XK1A
XS3A select3 MODIN track3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ rail to rail gate, about 50 mV drop
XS3B mod_master_p modin_b track3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ forces M low while MODIN is low
XD3A mod_master_n state_n select3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD1A
XD3B mod_master_p state_p select3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD1A
XR3A mod_master_n mod_master_p hold3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XR1A
XR3B mod_master_p mod_master_n hold3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XR1A
XL3A VDD mod_master_p VSS sky130_fd_pr__res_high_po w=0.35 l=1.268 $ as XL1A
XL3B VDD mod_master_n VSS sky130_fd_pr__res_high_po w=0.35 l=1.268 $ as XL1A

* modulus slave, transparent with the clock high, gives M
XT4 tail4 IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ as XT1
XK4A track4 INP tail4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XK1A
XK4B hold4 INN tail4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XK1A
XD4A mod_n mod_master_p track4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD2A
XD4B mod_p mod_master_n track4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD2A
XR4A mod_n mod_p hold4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XR1A
XR4B mod_p mod_n hold4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XR1A
XL4A VDD mod_p VSS sky130_fd_pr__res_high_po w=0.35 l=1.268 $ as XL1A
XL4B VDD mod_n VSS sky130_fd_pr__res_high_po w=0.35 l=1.268 $ as XL1A

* MODIN inverter
XPI modin_b MODIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one small gate load
XNI modin_b MODIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ balanced against XPI

* OUT converter, followers shift F1 down by about 0.65 V
XF1A VDD state_p shift1_p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near threshold at 50 uA, shift stays under 0.75 V at ss
XF1B VDD state_n shift1_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XF1A
XG1A shift1_p IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 50 uA
XG1B shift1_n IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 50 uA
XE1T ctail1 IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three units, 150 uA
XE1A cmir1 shift1_p ctail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low overdrive keeps the tail node above 0.25 V at ss
XE1B conv1 shift1_n ctail1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XE1A
XM1A cmir1 cmir1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low threshold keeps the diode under 0.9 V at ss
XM1B conv1 cmir1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM1A
XP1A conv1_b conv1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of two into the output inverter
XN1A conv1_b conv1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against XP1A
XP1B OUT conv1_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 25 fF of TSPC clock gates
XN1B OUT conv1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced against XP1B

* MODOUT converter
XF2A VDD mod_p shift2_p VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XF1A
XF2B VDD mod_n shift2_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XF1A
XG2A shift2_p IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 50 uA
XG2B shift2_n IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 50 uA
XE2T ctail2 IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three units, 150 uA
XE2A cmir2 shift2_p ctail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XE1A
XE2B conv2 shift2_n ctail2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XE1A
XM2A cmir2 cmir2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1A
XM2B conv2 cmir2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1A
XP2A conv2_b conv2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP1A
XN2A conv2_b conv2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN1A
XP2B MODOUT conv2_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one CMOS input at most
XN2B MODOUT conv2_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against XP2B

* load the clock lines, about 40 um of metal2 at 0.1 fF/um across the four latches
CwINP INP VSS 4f $ estimated wire load
CwINN INN VSS 4f $ estimated wire load

* load the latch outputs, 10 um to the next latch or 20 um where three stages listen
Cwmaster_p master_p VSS 1f $ estimated wire load
Cwmaster_n master_n VSS 1f $ estimated wire load
Cwstate_p state_p VSS 2f $ estimated wire load
Cwstate_n state_n VSS 2f $ estimated wire load
Cwmod_master_p mod_master_p VSS 1f $ estimated wire load
Cwmod_master_n mod_master_n VSS 1f $ estimated wire load
Cwmod_p mod_p VSS 2f $ estimated wire load
Cwmod_n mod_n VSS 2f $ estimated wire load

* load the control nets, about 10 um each
Cwp_slow p_slow VSS 1f $ estimated wire load
Cwmodin_b modin_b VSS 1f $ estimated wire load

* load the converter nodes, 5 um at the followers and 10 um after them
Cwshift1_p shift1_p VSS 0.5f $ estimated wire load
Cwshift1_n shift1_n VSS 0.5f $ estimated wire load
Cwcmir1 cmir1 VSS 1f $ estimated wire load
Cwconv1 conv1 VSS 1f $ estimated wire load
Cwconv1_b conv1_b VSS 1f $ estimated wire load
CwOUT OUT VSS 1f $ estimated wire load
Cwshift2_p shift2_p VSS 0.5f $ estimated wire load
Cwshift2_n shift2_n VSS 0.5f $ estimated wire load
Cwcmir2 cmir2 VSS 1f $ estimated wire load
Cwconv2 conv2 VSS 1f $ estimated wire load
Cwconv2_b conv2_b VSS 1f $ estimated wire load
CwMODOUT MODOUT VSS 1f $ estimated wire load

.ends div23_cml
