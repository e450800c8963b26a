* Tri-state phase-frequency detector

* inverter
.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84 lenn=0.15 lenp=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice wn for balanced edges unless set
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum width unless set
.ends pfd_inv

* two-input NAND, input a next to the output
.subckt pfd_nand2 a b y vdd vss wn=0.84 wp=0.84
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches one inverter pull-up
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches one inverter pull-up
XNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ doubled for the two-high stack
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ doubled for the two-high stack
.ends pfd_nand2

* three-input NAND, input a next to the output
.subckt pfd_nand3 a b c y vdd vss wn=1.26 wp=0.84
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches one inverter pull-up
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches one inverter pull-up
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches one inverter pull-up
XNA y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ tripled for the three-high stack
XNB mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ tripled for the three-high stack
XNC mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ tripled for the three-high stack
.ends pfd_nand3

* two-input NOR, input a next to the output
.subckt pfd_nor2 a b y vdd vss wn=0.42 wp=1.68
XPB mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ doubled for the two-high stack
XPA y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ doubled for the two-high stack
XNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum width unless set
XNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum width unless set
.ends pfd_nor2

* resettable flop, D tied high, clear active low
.subckt pfd_flop ck clrb q vdd vss
X1 n4 n2 n1 vdd vss pfd_nand2
X2 ck clrb n1 n2 vdd vss pfd_nand3 wn=1.68 wp=2.52 $ fast clock-to-Q fall and fast clear of n2
X3 n2 ck n4 n3 vdd vss pfd_nand3
X4 n3 clrb n4 vdd vss pfd_nand2
X5 n2 qb q vdd vss pfd_nand2 wn=3.36 wp=3.36 $ drives the output pair, tap and wiring; a fast clear keeps the overlap under 350 ps at ss
X6 clrb n3 q qb vdd vss pfd_nand3 wn=2.52 wp=2.52 $ fast clear of qb, clrb next to the output
.ends pfd_flop

* edge-triggered D flop
.subckt pfd_dff ck d q vdd vss
X1 n4 n2 n1 vdd vss pfd_nand2
X2 ck n1 n2 vdd vss pfd_nand2
X3 n2 ck n4 n3 vdd vss pfd_nand3
X4 n3 d n4 vdd vss pfd_nand2
X5 n2 qb q vdd vss pfd_nand2
X6 q n3 qb vdd vss pfd_nand2
.ends pfd_dff

* true and complement outputs
.subckt pfd_outpair q out outb vdd vss
X1 q qn vdd vss pfd_inv wn=0.84 wp=1.68 $ fanout of three into X2
X2 qn out vdd vss pfd_inv wn=2.52 wp=5.04 $ 25 fF of pump input gates in about 50 ps

* pass gate in place of an inversion, so both outputs see two stages of delay
XTN q vdd qt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay near that of X1
XTP q vss qt vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay near that of X1
X3 qt outb vdd vss pfd_inv wn=2.52 wp=5.04 $ same drive as X2

* cross-coupled pair pulls the crossings together
X4 out outb vdd vss pfd_inv wn=0.84 wp=0.84 $ weak against X2 and X3
X5 outb out vdd vss pfd_inv wn=0.84 wp=0.84 $ weak against X2 and X3
.ends pfd_outpair

.subckt pfd VDD VSS REF DIV UP UPB DN DNB EARLY PWIN REFCK

* reference input and REFCK
XRIN1 REF refb VDD VSS pfd_inv wn=10 wp=40 $ wide, so the slow REF edge adds little delay at any corner
XRIN2 refb refi VDD VSS pfd_inv wn=0.84 wp=1.68 $ drives one flop clock
XRCK1 refi rckb VDD VSS pfd_inv wn=0.42 wp=0.84 $ light load on refi
XRCK2 rckb REFCK VDD VSS pfd_inv wn=1.26 wp=2.52 $ 20 fF logic load
Cwrefck REFCK VSS 2f $ estimated wire load

* divider input, a copy of the reference path
XDIN1 DIV divb VDD VSS pfd_inv wn=10 wp=40 $ same as XRIN1
XDIN2 divb divi VDD VSS pfd_inv wn=0.84 wp=1.68 $ same as XRIN2
XDCK1 divi dckb VDD VSS pfd_inv wn=0.42 wp=0.84 $ dummy of XRCK1 to balance refi and divi

* state flops
XUF refi clrb uq VDD VSS pfd_flop
XDF divi clrb dq VDD VSS pfd_flop

* output drivers
XUO uq UP UPB VDD VSS pfd_outpair
XDO dq DN DNB VDD VSS pfd_outpair

* Buffer the flop outputs before any gate whose output may hold still.
* A reset NAND or arbiter on uq and dq loads the leading flop less than the
* late one and bends UP minus DN by about 8 ps near zero phase.
XUT uq uon VDD VSS pfd_inv wn=1.26 wp=2.52 $ drives reset, arbiter and window gates
XDT dq don VDD VSS pfd_inv wn=1.26 wp=2.52 $ same as XUT

* reset AND and delay
* Two half stacks with their inputs swapped, so the reset comes as fast whichever
* input is last. With one stack the late input at its supply end waited for the
* middle node, and the reset came 14 ps later when DIV was last.
XRA1 uon don rst VDD VSS pfd_nor2 wn=0.42 wp=2.52 $ half of a 5 um stack, sets the 250 ps overlap
XRA2 don uon rst VDD VSS pfd_nor2 wn=0.42 wp=2.52 $ mirror of XRA1
XRD rst clrb VDD VSS pfd_inv wn=2.52 wp=5.04 $ six clear inputs and wiring
Cwclrb clrb VSS 2f $ estimated wire load

* arbiter latch
XMU uon mgd mgu VDD VSS pfd_nor2
XMD don mgu mgd VDD VSS pfd_nor2

* metastability filter
XFUP egub mgu VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the grant off while mgu sits mid-rail
XFUN egub mgu mgd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grants only once mgu exceeds mgd by a threshold
XFDP egdb mgd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of XFUP
XFDN egdb mgd mgu VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XFUN

* EARLY hold latch
XEU egub eb e VDD VSS pfd_nand2
XED egdb e eb VDD VSS pfd_nand2
XEO eb EARLY VDD VSS pfd_inv
XEOD e earlydummy VDD VSS pfd_inv $ balances the latch nodes

* window delay, slow on the rising edge only
XWA uon don anyq VDD VSS pfd_nand2
XW1 anyq w1 VDD VSS pfd_inv wn=0.42 wp=0.84 lenn=1.15 $ long pull-down sets 1.5 ns over four stages
XW2 w1 w2 VDD VSS pfd_inv wn=0.84 wp=0.42 lenp=1.15 $ long pull-up sets 1.5 ns over four stages
XW3 w2 w3 VDD VSS pfd_inv wn=0.42 wp=0.84 lenn=1.15 $ long pull-down sets 1.5 ns over four stages
XW4 w3 late VDD VSS pfd_inv wn=0.84 wp=0.42 lenp=1.15 $ long pull-up sets 1.5 ns over four stages

* window flop, clocked when the later edge arrives
XWC clrb rstw VDD VSS pfd_inv
XWF rstw late PWIN VDD VSS pfd_dff

.ends pfd
