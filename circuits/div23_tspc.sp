* TSPC 2/3 divider cell

.subckt div23_tspc VDD VSS CK MODIN P MODOUT OUT

* state flop stage 1, next F1 = !F1 | (M & P)
XP1 ua CK x VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three PMOS in series must charge x inside a 340 ps low phase
XP2 ub state_b ua VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the clock PMOS
XP3 VDD MODOUT ub VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel pair, either input charges
XP4 VDD P ub VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XP3
XN1 x state_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single device, light load on state_b
XN2 x MODOUT nm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, sized up slightly
XN3 nm P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XN2

* state flop stage 2
XP5 VDD CK y VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within half a cycle
XN4 y x ny VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluates y in about 30 ps
XN5 ny CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XN4

* state flop stage 3, state_b = !F1
XP6 VDD y state_b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both stage 1 networks
XN6 state_b CK nq VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series against one PMOS
XN7 nq y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XN6

* output buffer to the next clock
XP7 OUT state_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 20 fF of clock gates next door
XN8 OUT state_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced against XP7

* modulus flop stage 1, next M = !F1 & MODIN
XP8 um CK xm VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock PMOS as in the state flop
XP9 VDD state_b um VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pair above the clock PMOS
XP10 VDD MODIN um VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XP9
XN9 xm state_b nmm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XN10 nmm MODIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XN9

* modulus flop stage 2
XP11 VDD CK ym VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XP5
XN11 ym xm nym VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN4
XN12 nym CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN5

* modulus flop stage 3, mod_b = !M
XP12 VDD ym mod_b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP6
XN13 mod_b CK nqm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN6
XN14 nqm ym VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XN7

* modulus output buffer
XP13 MODOUT mod_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ own stage 1, the cell before and the hold clock
XN15 MODOUT mod_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced against XP13

* load the clock spine, about 20 um of metal1 at 0.1 fF/um past eight gates
CwCK CK VSS 2f $ estimated wire load

* load the dynamic nodes, about 5 um each
Cwx x VSS 0.5f $ estimated wire load
Cwy y VSS 0.5f $ estimated wire load
Cwxm xm VSS 0.5f $ estimated wire load
Cwym ym VSS 0.5f $ estimated wire load
Cwmod_b mod_b VSS 0.5f $ estimated wire load

* load the flop outputs, 10 to 15 um each
Cwstate_b state_b VSS 1.5f $ estimated wire load
CwOUT OUT VSS 1f $ estimated wire load
CwMODOUT MODOUT VSS 1.5f $ estimated wire load

.ends div23_tspc
