* Complementary LC oscillator
.subckt vco VDD VSS VTUNE B0 B1 B2 B3 TP TN IB_VCO

* tail mirror
XMBIAS IB_VCO IB_VCO VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA diode, one finger of the tail
XMTAIL tail IB_VCO VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 40 fingers, about 3.7 mA at tt with its low VDS

* cross-coupled pairs
XMN1 TP TN tail VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ LVT and wide for low VGS, so the tail keeps headroom at rest at ss and -40 C
XMN2 TN TP tail VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ matches XMN1
XMP1 TP TN VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 $ twice the NMOS, puts the tank common mode near 1 V
XMP2 TN TP VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 $ matches XMP1

* tank common mode for the open plates
XRCMP TP vcm VSS sky130_fd_pr__res_high_po w=0.35 l=49 $ 50 kOhm, 0.3 % of the tank loss
XRCMN TN vcm VSS sky130_fd_pr__res_high_po w=0.35 l=49 $ matches XRCMP
XCCM vcm VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF holds vcm against the plate currents

* fixed tank capacitance
XCFIX TP TN sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7 $ 1.15 pF, centres the bands between ss and ff

* varactor bias ladder
XRL0 VDD vbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.31 $ 6.25 kOhm, vbias3 at 1.55 V, low enough that its gates stay under 1.95 V at ff
XRL1 vbias3 vbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=12.84 $ 13.75 kOhm, vbias2 at 1.00 V
XRL2 vbias2 vbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.35 $ 16.25 kOhm, vbias1 at 0.35 V
XRL3 vbias1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.82 $ 8.75 kOhm, 40 uA through the ladder, so the taps settle in 10 ns
XCL1 vbias1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds vbias1 against the varactors' overlap currents

* decouple VTUNE
XCDEC VTUNE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about the most that the loop filter leaves room for in C3

* The wells sit on VTUNE and the channel never inverts, because each gate stays above
* its source and drain. Sources and drains of the upper two segments sit on vbias1, so
* their gate oxide sees at most the gate's peak less 0.35 V, and vbias1 stays below
* the window's 0.45 V, so no junction is forward biased.

* varactor segment 1
XCC1P TP vgate1p sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45 $ 1.31 pF coupling, about 3.5 times the varactor's peak C
XRB1P vgate1p vbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 10 kOhm, gate bias pole near 10 MHz
XMV1P VSS vgate1p VSS VTUNE sky130_fd_pr__pfet_01v8 w=92 l=0.5 nf=46 ad=13.34 as=13.92 pd=105.34 ps=109.92 $ low segment, width set for flat Kvco and V of 55 MHz at ss
XCC1N TN vgate1n sky130_fd_pr__cap_mim_m3_1 w=25.45 l=25.45 $ matches the TP side
XRB1N vgate1n vbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1 $ matches the TP side
XMV1N VSS vgate1n VSS VTUNE sky130_fd_pr__pfet_01v8 w=92 l=0.5 nf=46 ad=13.34 as=13.92 pd=105.34 ps=109.92 $ matches the TP side

* varactor segment 2
XCC2P TP vgate2p sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ 1.44 pF coupling, about 3.5 times the varactor's peak C
XRB2P vgate2p vbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 10 kOhm, gate bias pole near 10 MHz
XMV2P vbias1 vgate2p vbias1 VTUNE sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08 $ middle segment, width set for flat Kvco and V of 55 MHz at ss
XCC2N TN vgate2n sky130_fd_pr__cap_mim_m3_1 w=26.64 l=26.64 $ matches the TP side
XRB2N vgate2n vbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1 $ matches the TP side
XMV2N vbias1 vgate2n vbias1 VTUNE sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08 $ matches the TP side

* varactor segment 3
XCC3P TP vgate3p sky130_fd_pr__cap_mim_m3_1 w=23.22 l=23.22 $ 1.09 pF coupling, about 3.5 times the varactor's peak C
XRB3P vgate3p vbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 10 kOhm, gate bias pole near 10 MHz
XMV3P vbias1 vgate3p vbias1 VTUNE sky130_fd_pr__pfet_01v8 w=88 l=0.5 nf=44 ad=12.76 as=13.34 pd=100.76 ps=105.34 $ top segment, width set for flat Kvco and V of 55 MHz at ss
XCC3N TN vgate3n sky130_fd_pr__cap_mim_m3_1 w=23.22 l=23.22 $ matches the TP side
XRB3N vgate3n vbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1 $ matches the TP side
XMV3N vbias1 vgate3n vbias1 VTUNE sky130_fd_pr__pfet_01v8 w=88 l=0.5 nf=44 ad=12.76 as=13.34 pd=100.76 ps=105.34 $ matches the TP side

* Each bit's plates hang from its pbias node through 20 kOhm. A resistor conducts alike
* both ways, so an open plate's mean stays on the tank common mode. A long pfet in its
* place conducted harder above vcm than below and let open plates sink by 0.4 V over
* 400 ns, and then forward bias the switch's junctions. Closed plates sit on vbias1
* rather than VSS, because they ride the tank's 2 f0 common-mode ripple, and on VSS
* they dipped 50 mV below ground at ff.

* band bit 0
XMI0P bbar0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ B high opens the bit, so frequency rises with the code
XMI0N bbar0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drives gates only
XMU0 pbias0 bbar0 vcm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, puts an open bit on the tank common mode
XMD0 pbias0 bbar0 vbias1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, puts a closed bit on vbias1
XCB0P TP plate0p sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ 105 fF, LSB, step near 23 MHz at 2.34 GHz
XRP0P plate0p pbias0 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1 $ 20 kOhm, plate settles in 20 ns and costs 1 % of the tank loss
XCB0N TN plate0n sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ matches the TP side
XRP0N plate0n pbias0 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1 $ matches the TP side
XMS0 plate0p bbar0 plate0n VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 32 ohm on, bit Q near 40 at 2.4 GHz

* band bit 1
XMI1P bbar1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMI1N bbar1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMU1 pbias1 bbar1 vcm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMU0
XMD1 pbias1 bbar1 vbias1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD0
XCB1P TP plate1p sky130_fd_pr__cap_mim_m3_1 w=7.1 l=14.35 $ 210 fF, 2 LSB
XRP1P plate1p pbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1 $ as XRP0P
XCB1N TN plate1n sky130_fd_pr__cap_mim_m3_1 w=7.1 l=14.35 $ matches the TP side
XRP1N plate1n pbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1 $ matches the TP side
XMS1 plate1p bbar1 plate1n VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ scaled with its capacitors

* band bit 2
XMI2P bbar2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMI2N bbar2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMU2 pbias2 bbar2 vcm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMU0
XMD2 pbias2 bbar2 vbias1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD0
XCB2P TP plate2p sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35 $ 420 fF, 4 LSB
XRP2P plate2p pbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1 $ as XRP0P
XCB2N TN plate2n sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35 $ matches the TP side
XRP2N plate2n pbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1 $ matches the TP side
XMS2 plate2p bbar2 plate2n VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ scaled with its capacitors

* band bit 3
XMI3P bbar3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMI3N bbar3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMU3 pbias3 bbar3 vcm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMU0
XMD3 pbias3 bbar3 vbias1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMD0
XCB3P TP plate3p sky130_fd_pr__cap_mim_m3_1 w=14.35 l=28.85 $ 841 fF, 8 LSB
XRP3P plate3p pbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1 $ as XRP0P
XCB3N TN plate3n sky130_fd_pr__cap_mim_m3_1 w=14.35 l=28.85 $ matches the TP side
XRP3N plate3n pbias3 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1 $ matches the TP side
XMS3 plate3p bbar3 plate3n VSS sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9 $ scaled with its capacitors

* load the tank rails, about 250 um of 3 um wide metal3 at 0.12 fF/um through the bank and varactors
CwTP TP VSS 30f $ estimated wire load
CwTN TN VSS 30f $ estimated wire load

* load the varactor gates, about 30 um from each coupling capacitor
Cwvgate1p vgate1p VSS 3f $ estimated wire load
Cwvgate1n vgate1n VSS 3f $ estimated wire load
Cwvgate2p vgate2p VSS 3f $ estimated wire load
Cwvgate2n vgate2n VSS 3f $ estimated wire load
Cwvgate3p vgate3p VSS 3f $ estimated wire load
Cwvgate3n vgate3n VSS 3f $ estimated wire load

* load the ladder taps and VTUNE, about 50 um a tap and 100 um of VTUNE over the wells
Cwvbias1 vbias1 VSS 5f $ estimated wire load
Cwvbias2 vbias2 VSS 5f $ estimated wire load
Cwvbias3 vbias3 VSS 5f $ estimated wire load
Cwvcm vcm VSS 5f $ estimated wire load
CwVTUNE VTUNE VSS 10f $ estimated wire load

* load the tail and its mirror gate, about 50 um along the 40 fingers
Cwtail tail VSS 5f $ estimated wire load
CwIB_VCO IB_VCO VSS 5f $ estimated wire load

* load the bank plates, about 20 um from each capacitor to its switch, and the bias nodes
Cwplate0p plate0p VSS 2f $ estimated wire load
Cwplate0n plate0n VSS 2f $ estimated wire load
Cwplate1p plate1p VSS 2f $ estimated wire load
Cwplate1n plate1n VSS 2f $ estimated wire load
Cwplate2p plate2p VSS 2f $ estimated wire load
Cwplate2n plate2n VSS 2f $ estimated wire load
Cwplate3p plate3p VSS 2f $ estimated wire load
Cwplate3n plate3n VSS 2f $ estimated wire load
Cwpbias0 pbias0 VSS 2f $ estimated wire load
Cwpbias1 pbias1 VSS 2f $ estimated wire load
Cwpbias2 pbias2 VSS 2f $ estimated wire load
Cwpbias3 pbias3 VSS 2f $ estimated wire load

.ends vco
