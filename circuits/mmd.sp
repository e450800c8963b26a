* Multi-modulus divider, 16 to 31

* Modulus timing. The word P set just after DIV edge k sets the DIV period
* from edge k+1 to edge k+2 (latency L = 1). Cells 1 to 3 read P0 to P2 from
* a hold register loaded on the rising edge of MODOUT of cell 3, and cell 4
* reads P3 at about the same moment. That moment falls 6 input cycles before
* the DIV edge that starts the period it sets. At 2.9 GHz and modulus 19 it
* comes at least 4.5 ns after the previous DIV edge and 2.0 ns before the next
* one, well clear of the window 0.2 to 1.5 ns after DIV in which P may move.
* The register is needed because cells 2 and 1 use their bits 6 and 7 cycles
* after cell 4, at or just after the DIV edge and so inside that window.

.subckt mmd VDD VSS INP INN P0 P1 P2 P3 DIV IB_DIV

* divider chain, cell 4 always enabled
XCELL1 VDD VSS INP INN mod2 hold0 mod1 out1 IB_DIV div23_cml
XCELL2 VDD VSS out1 mod3 hold1 mod2 out2 div23_tspc
XCELL3 VDD VSS out2 mod4 hold2 mod3 out3 div23_tspc
XCELL4 VDD VSS out3 VDD P3 mod4 out4 div23_tspc
Cw1 out1 VSS 5f $ estimated wire load
Cw2 mod2 VSS 3f $ estimated wire load
Cw3 mod3 VSS 3f $ estimated wire load

* retime flop, samples MODOUT of cell 2 on the cell 1 output
XRP1 ra out1 rx VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two PMOS in series, half of a 1.45 GHz cycle
XRP2 VDD mod2 ra VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XRP1
XRN1 rx mod2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single device
XRP3 VDD out1 ry VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge as in the TSPC cell
XRN2 ry rx rn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in the TSPC cell
XRN3 rn1 out1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in the TSPC cell
XRP4 VDD ry rq_b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one small inverter
XRN4 rq_b out1 rn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series against one PMOS
XRN5 rn2 ry VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XRN4

* DIV buffer, three stages into 30 fF
XBP1 div1 rq_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage, light load on rq_b
XBN1 div1 rq_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ balanced against XBP1
XBP2 div2 div1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of three
XBN2 div2 div1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balanced against XBP2
XBP3 DIV div2 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 30 fF in about 50 ps
XBN3 DIV div2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16 $ balanced against XBP3
Cw4 DIV VSS 5f $ estimated wire load

* hold register for P0 to P2, loaded as MODOUT of cell 3 rises
XH0P1 h0a mod3 h0x VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow clock, minimum useful size
XH0P2 VDD P0 h0a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XH0P1
XH0N1 h0x P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device
XH0P3 VDD mod3 h0y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XH0N2 h0y h0x h0n1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ evaluate
XH0N3 h0n1 mod3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ evaluate
XH0P4 VDD h0y h0q_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output stage
XH0N4 h0q_b mod3 h0n2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output stage
XH0N5 h0n2 h0y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output stage
XH0P5 hold0 h0q_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 12 um P switch in cell 1
XH0N6 hold0 h0q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against XH0P5
XH1P1 h1a mod3 h1x VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XH1P2 VDD P1 h1a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XH1N1 h1x P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH1P3 VDD mod3 h1y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XH1N2 h1y h1x h1n1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH1N3 h1n1 mod3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH1P4 VDD h1y h1q_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XH1N4 h1q_b mod3 h1n2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH1N5 h1n2 h1y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH1P5 hold1 h1q_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two TSPC gates
XH1N6 hold1 h1q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ balanced against XH1P5
XH2P1 h2a mod3 h2x VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XH2P2 VDD P2 h2a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XH2N1 h2x P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH2P3 VDD mod3 h2y VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XH2N2 h2y h2x h2n1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH2N3 h2n1 mod3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH2P4 VDD h2y h2q_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XH2N4 h2q_b mod3 h2n2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH2N5 h2n2 h2y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 0
XH2P5 hold2 h2q_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 1
XH2N6 hold2 h2q_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as bit 1

.ends mmd
