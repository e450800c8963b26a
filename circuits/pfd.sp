* Phase-frequency detector with a linear mode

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

* AND-OR-invert, y = not(a1 a2 + b1 b2), inputs a1 and b1 next to the output
.subckt pfd_aoi22 a1 a2 b1 b2 y vdd vss wn=0.84 wp=1.68
XPA1 y a1 pm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ doubled for the two-high stack
XPA2 y a2 pm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ doubled for the two-high stack
XPB1 pm b1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ doubled for the two-high stack
XPB2 pm b2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ doubled for the two-high stack
XNA1 y a1 na vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ doubled for the two-high stack
XNA2 na a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ doubled for the two-high stack
XNB1 y b1 nb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ doubled for the two-high stack
XNB2 nb b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ doubled for the two-high stack
.ends pfd_aoi22

* resettable flop, D tied high, clear active low and rst active high
* The reset takes q down itself, one stage after rst, rather than through the clear and
* two NANDs. The clear still resets n2 and qb, one stage before rst falls again.
.subckt pfd_flop ck clrb rst q vdd vss wrn=2.52 wrp=5.04
X1 n4 n2 n1 vdd vss pfd_nand2
X2 ck clrb n1 n2 vdd vss pfd_nand3 wn=1.68 wp=2.52 $ fast clock-to-Q fall and fast clear of n2
X3 n2 ck n4 n3 vdd vss pfd_nand3
X4 n3 clrb n4 vdd vss pfd_nand2
X6 clrb n3 q qb vdd vss pfd_nand3 wn=2.52 wp=2.52 $ fast clear of qb, clrb next to the output

* output, q = not(n2 qb + rst)
XPR pm rst vdd vdd sky130_fd_pr__pfet_01v8 w={wrp} l=0.15 nf=1 ad={wrp*0.29} as={wrp*0.29} pd={2*(wrp+0.29)} ps={2*(wrp+0.29)} $ wider than the set pull-ups it feeds
XPA q n2 pm vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the output pair, tap and wiring
XPB q qb pm vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ same as XPA
XNA q n2 mid vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ doubled for the two-high stack
XNB mid qb vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ doubled for the two-high stack
XNR q rst vss vss sky130_fd_pr__nfet_01v8 w={wrn} l=0.15 nf=1 ad={wrn*0.29} as={wrn*0.29} pd={2*(wrn+0.29)} ps={2*(wrn+0.29)} $ last stage of the reset loop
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

* delay of a rising edge, cleared at once by a falling one
* The ramp is an RC charge, so the delay follows the filter's own RC product over
* the corners and its one slow node charges along a smooth curve.
.subckt pfd_delay in out vdd vss len=30
XI in inb vdd vss pfd_inv wn=0.84 wp=1.68 $ drives both switch gates
XG top inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 k, small beside R
XR top ramp vss sky130_fd_pr__res_high_po w=0.35 l={len} $ 31 k unless set, with C and the ramp's wiring sets 1.8 ns at tt
XC ramp vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 $ 46 fF, kT/C noise under 1 ps of delay
XD ramp inb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties C in about 0.1 ns
XO1 ramp o1 vdd vss pfd_inv wn=5.04 wp=5.04 $ wide, so threshold mismatch on the slow ramp spreads the delay by about 1 %
XO2 o1 out vdd vss pfd_inv wn=1.26 wp=2.52 $ one flop clock or one delay and two gates
.ends pfd_delay

.subckt pfd VDD VSS REF DIV LIN UP UPB DN DNB EARLY PWIN REFCK

* reference input and REFCK
XRIN1 REF refb VDD VSS pfd_inv wn=10 wp=40 $ wide, so the slow REF edge adds little delay at any corner
XRIN2 refb refi VDD VSS pfd_inv wn=1.26 wp=2.52 $ two flop clocks, the LIN latch and the REFCK buffer, and their wiring
XRCK1 refi rckb VDD VSS pfd_inv wn=0.84 wp=1.68 $ rckb also drives the LIN latch and the wiring to the REFCK buffer
XRCK2 rckb REFCK VDD VSS pfd_inv wn=2.52 wp=5.04 $ 20 fF logic load, REFCK low within 0.6 ns of REF at ss

* divider input, a copy of the reference path
XDIN1 DIV divb VDD VSS pfd_inv wn=10 wp=40 $ same as XRIN1
XDIN2 divb divi VDD VSS pfd_inv wn=1.26 wp=2.52 $ same as XRIN2
XDCK1 divi dckb VDD VSS pfd_inv wn=0.84 wp=1.68 $ dummy of XRCK1 to balance refi and divi

* take LIN while REF is low
* The logic moves LIN while REF is high, so the mode changes on the falling REF
* edge, 5 ns from any pulse in either mode, and a pulse never starts in one mode
* and ends in the other.
XLTN LIN rckb lm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLTP LIN refi lm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLHN mode refi lm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLHP mode rckb lm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XLI1 lm modeb VDD VSS pfd_inv wn=1.26 wp=2.52 $ holds modeb against the edges of sd3, which runs beside it over 9 fF of wiring
XLI2 modeb mode VDD VSS pfd_inv wn=0.84 wp=1.68 $ four gate inputs and the hold gate

* state flops
XUF refi clrbu rstu uq VDD VSS pfd_flop wrn=5.04 wrp=5.04 $ reset pull-down drives uq and its wiring
XDF divi clrbd rstd dq VDD VSS pfd_flop wrn=5.04 wrp=5.04 $ same as XUF

* linear-mode flops, idle while LIN is low
XAF divi clrba VSS aq VDD VSS pfd_flop
XHF divh clrbu rstu hq VDD VSS pfd_flop wrn=1.26 wrp=2.52 $ light load on hq, so hq falls with uq
XAFD refi afd VDD VSS pfd_inv wn=2.94 wp=3.36 $ dummy of AF's clock input on refi
XHFD clrbd hfd VDD VSS pfd_inv wn=5.04 wp=5.88 $ dummy of HF's clear inputs on clrbd
XHRD rstd hrd VDD VSS pfd_inv wn=1.26 wp=2.52 $ dummy of HF's reset input on rstd

* output drivers
XUO uq UP UPB VDD VSS pfd_outpair
XDO dq DN DNB VDD VSS pfd_outpair

* delay D in two halves
* The first half is shorter than the second by what HF takes from divh to hq, so that
* EARLY's threshold in LIN mode falls where the loop settles.
XHA aq divh VDD VSS pfd_delay len=25.9 $ 11 um shorter than XHB, as above
XHB divh divd VDD VSS pfd_delay len=36.9 $ D stays that of two equal halves
XHBD divd hbd VDD VSS pfd_inv wn=0.84 wp=1.68 $ dummy of XHB's input, so both halves see the same load

* In LIN mode the arbiter compares REF with DIV after D/2. Both of its inputs must fall
* together, or the later one takes the latch, so HF shares UF's clear rather than the
* arbiter taking the middle tap itself.

* Buffer the flop outputs before any gate whose output may hold still.
* A reset NAND or arbiter on uq and dq loads the leading flop less than the
* late one and bends UP minus DN by about 8 ps near zero phase. Each gate on
* dq selects the DIV edge of the mode, and a copy with its select tied sits on uq.
XSU1 uq VDD VSS VSS su1 VDD VSS pfd_aoi22 wn=2.52 wp=3.36 $ drives the UF reset pair and the window gate
XSD1 dq modeb divd mode sd1 VDD VSS pfd_aoi22 wn=2.52 wp=3.36 $ DIV, or DIV after D in LIN mode
XSU2 uq VDD VSS VSS su2 VDD VSS pfd_aoi22 wn=2.52 wp=3.36 $ drives the DF reset pair
XSD2 dq VDD VSS VSS sd2 VDD VSS pfd_aoi22 wn=2.52 wp=3.36 $ DIV in both modes
XSU3 uq VDD VSS VSS su3 VDD VSS pfd_aoi22 wn=2.52 wp=3.36 $ arbiter; fast edges on the wiring to the latch, so device mismatch moves EARLY's threshold little
XSD3 dq modeb hq mode sd3 VDD VSS pfd_aoi22 wn=2.52 wp=3.36 $ DIV, or DIV after D/2 in LIN mode; same as XSU3

* reset ANDs and delay
* Two half stacks with their inputs swapped, so the reset comes as fast whichever
* input is last. With one stack the late input at its supply end waited for the
* middle node, and the reset came 14 ps later when DIV was last.
XRU1 su1 sd1 rstu VDD VSS pfd_nor2 wn=0.42 wp=4.2 $ half of an 8.4 um stack, sets the overlap
XRU2 sd1 su1 rstu VDD VSS pfd_nor2 wn=0.42 wp=4.2 $ mirror of XRU1
XRD1 su2 sd2 rstd VDD VSS pfd_nor2 wn=0.42 wp=4.2 $ same as XRU1
XRD2 sd2 su2 rstd VDD VSS pfd_nor2 wn=0.42 wp=4.2 $ mirror of XRD1
XCU rstu clrbu VDD VSS pfd_inv wn=3.78 wp=5.04 $ six clear inputs, n2 high well before rstu falls
XCD rstd clrbd VDD VSS pfd_inv wn=3.78 wp=5.04 $ same as XCU
XCA rstu modeb clrba VDD VSS pfd_nor2 wn=2.52 $ holds AF clear while LIN is low, and clears it within the short rstu pulse
XCAD rstd VDD cad VDD VSS pfd_nor2 wn=2.52 $ dummy of XCA on rstd

* arbiter latch
XMU su3 mgd mgu VDD VSS pfd_nor2
XMD sd3 mgu mgd VDD VSS pfd_nor2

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

* window delay, half of D
XWA su1 sd1 anyq VDD VSS pfd_nand2 wp=2.52 $ fast rise of anyq on its 15 fF of wiring
XWAD sd2 su2 anyqd VDD VSS pfd_nand2 $ dummy of XWA on the DF reset inputs, smaller because sd2 reaches it on extra wiring
XWD anyq late VDD VSS pfd_delay len=31.4 $ half of D

* window flop, clocked when both flops are set
XWC clrbd rstw VDD VSS pfd_inv wn=1.26 wp=2.52 $ full swing on 21 fF of wiring within the short reset pulse
XWCD clrbu rstwd VDD VSS pfd_inv wn=1.26 wp=2.52 $ dummy of XWC on clrbu
XWF rstw late PWIN VDD VSS pfd_dff

.ends pfd
