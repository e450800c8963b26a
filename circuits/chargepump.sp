* Charge pump with steered cascoded sources

* Dummy amplifier
* A folded cascode with both input pairs covers CP from 0.45 V to VDD - 0.55 V,
* and a common-source stage gives the gain and the current that the dummy node takes.
.subckt chargepump_amp VDD VSS INP INN OUT NB

* derive the bias lines from the 5 uA units
XMBP vbp NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 5 uA
XMBPD vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit, 5 uA
XMBC vcp NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XMBCD vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vcp near VDD - 1.35 V, folding sources keep 0.2 V
XMBN vcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit
XMBND vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcn near 1 V, mirror keeps 0.2 V

* input pairs, NMOS for the top of the window and PMOS for the bottom
XMNT ntail NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA keeps gm low for a small Miller capacitor
XMN1A fa INN ntail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ LVT and L = 1, works from CP = 0.6 V
XMN1B fb INP ntail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches MN1A
XMPT ptail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XMP1A ga INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT, works up to CP = 1.2 V at 1.71 V
XMP1B gb INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches MP1A

* fold both pairs into one output
XMP3A fa vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, twice the NMOS pair's side
XMP3B fb vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches MP3A
XMP4A oa vcp fa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMP4B o1 vcp fb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MP4A
XMN4A oa vcn ga VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XMN4B o1 vcn gb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MN4A
XMN3A ga oa VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, oa near the gate voltage of MN5
XMN3B gb oa VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MN3A

* drive the dummy node
XMN5 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 200 uA, gm puts the output pole above 15 MHz with 20 pF
XMP5 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2 $ 40 units, 200 uA covers the trim excess and the unpaired pulses
XRZ o1 zc VSS sky130_fd_pr__res_high_po w=1 l=3 $ about 1 k, moves the Miller zero off the right half plane
XCC zc OUT sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF, 75 degrees or more with 20 pF on the output
.ends chargepump_amp

.subckt chargepump VDD VSS UP UPB DN DNB IB_AMP VMID HOLD LIN T0 T1 T2 T3 T4 S0 S1 S2 CP

* take the amplifier bias
XMB IB_AMP IB_AMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 20 uA in, 5 uA a finger at 0.19 V overdrive

* force VMID across Rref
XMRT ref_tail IB_AMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 35 uA slews the large vg_up line, the pump is on within 1 us
XMRP ref_mir rnode ref_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 1 for low offset
XMRN vg_up VMID ref_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MRP
XMRLD ref_mir ref_mir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sits near vg_up, so the pair drains match
XMRLO vg_up ref_mir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MRLD
XM0 m0_d vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=20 mult=20 $ 20 units carry I0, 0.14 V overdrive at S = 4; L = 2 for matching
XM0C rnode vcasp m0_d VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same density as MUPC

* halve every copy in LIN mode
* Both currents act in every cycle in LIN mode, so the charge per unit of phase
* would double. Twenty more units share I0 there, which halves vg_up's currents.
XM0L m0l_d vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=20 mult=20 $ same 20 units as M0
XM0S m0_d linb m0l_d VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 mV drop at 19 uA

* switch the Rref branches, I0 = 3.125 uA x (8 + S)
XRREF rnode VSS VSS sky130_fd_pr__res_high_po w=1 l=103.51 $ 34 k at tt, 25 uA from 0.85 V
XRS0 rnode rs0 VSS sky130_fd_pr__res_high_po w=1 l=836.3 $ 272 k, adds I0 / 8
XRS1 rnode rs1 VSS sky130_fd_pr__res_high_po w=1 l=417.5 $ 136 k, adds I0 / 4
XRS2 rnode rs2 VSS sky130_fd_pr__res_high_po w=1 l=208.2 $ 68 k, adds I0 / 2
XMS0 rs0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 mV drop, 0.2 % of the branch
XMS1 rs1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 mV drop, 0.2 % of the branch
XMS2 rs2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 mV drop, 0.2 % of the branch

* copy I0 into the NMOS side
XMP1 p1_d vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=20 mult=20 $ same 20 units as M0
XMP1C gn vcasp p1_d VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same density as M0C
XMND nd_d gn VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=4 mult=4 $ 4 units of I0 / 4, 0.15 V overdrive; L = 3 because this copy sets the down current's mismatch
XMNDC gn vcasn nd_d VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same density as MDNC

* bias the cascodes
XMP2 p2_d vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=5 mult=5 $ I0 / 4
XMP2C vcasn vcasp p2_d VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same density as M0C
XMBN vcasn vcasn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/6 of a unit's W/L, vcasn 0.98 V
XMN2 n2_d gn VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ I0 / 4
XMN2C vcasp vcasn n2_d VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same density as MNDC
XMBP vcasp vcasp VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=1 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ vcasp 0.45 V, up units 0.17 V above saturation
* MSU draws 1.6 uA from vcasp at all times, so the cascode bias cannot rest at zero current.
XMSU vcasp IB_AMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and weak, start-up only

* source the up current
XMUP up_a vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=144 mult=144 $ 144 units, 0.9 Icp
XMUT0 ut0 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trim bit 0, 1 unit
XMTS0 ut0 tb0 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 mV drop
XMUT1 ut1 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ trim bit 1, 2 units
XMTS1 ut1 tb1 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 10 mV drop
XMUT2 ut2 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4 $ trim bit 2, 4 units
XMTS2 ut2 tb2 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 10 mV drop
XMUT3 ut3 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 $ trim bit 3, 8 units
XMTS3 ut3 tb3 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 10 mV drop
XMUT4 ut4 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16 mult=16 $ trim bit 4, 16 units
XMTS4 ut4 tb4 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 10 mV drop

* recentre the trim in LIN mode
* In LIN mode the null of code 16 sat 63 ps (11.5 codes) from EARLY's threshold at tt, on the
* side of too little up current, because of the reset paths and the charge shared at the
* steering switches. Twelve more up units, switched in with LIN, put it back mid-range.
XMUL ul vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=12 mult=12 $ 12 units, one trim code each
XMULS ul linb up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ 10 mV drop, as the trim switches

* sink the down current
XMDN dn_a gn VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=3 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=32 mult=32 $ 32 units, 8 I0
XMDNC x_dn vcasn dn_a VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ short and folded to keep x_dn light

* steer the up current
* Both switches of a pair sit on x_up, so it stays between CP and the dummy node.
XMSUC x_up gu_c CP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 0.1 V at the window top, shared drain on x_up
XMSUD x_up gu_d dummy VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches MSUC
XMUPC x_up vcasp up_a VDD sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22 $ short and folded to keep x_up light

* steer the down current
XMSDC x_dn gd_c CP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ narrow, so the pair passes little while both are on at low CP
XMSDD x_dn gd_d dummy VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches MSDC

* drive the up pair, make before break
* m_c = AOI21(UPB, m_d, HOLD) and m_d = NAND(UP, m_c): m_d falls only after m_c has risen,
* so the dummy switch opens after the CP switch has closed, and the reverse at the end.
XAUP1 m_c UPB hu_p VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ turn-on edge, wide enough to settle inside a 250 ps pulse with the drawn wiring
XAUP2 m_c m_d hu_p VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches AUP1
XAUP3 hu_p HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ on outside HOLD, wide to add little delay
XAUN1 m_c UPB au_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack
XAUN2 au_n m_d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two-high stack
XAUN3 m_c HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XBUP1 m_d UP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes the dummy switch first at the end
XBUP2 m_d m_c VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches BUP1
XBUN1 m_d UP bu_n VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ opens the dummy switch inside a 250 ps pulse with the drawn wiring
XBUN2 bu_n m_c VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ two-high stack sets the make-before-break overlap
XIUCP gu_c m_c VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the 16 um switch gate
XIUCN gu_c m_c VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closes the switch in about 40 ps
XIUDP gu_d m_d VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches IUCP
XIUDN gu_d m_d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches IUCN

* drive the down pair, make before break
* n_c = OAI21(DN, n_d, holdb) and n_d = NOR(DNB, n_c), the mirror image of the up pair.
XADP1 ad_p DN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two-high stack
XADP2 n_c n_d ad_p VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two-high stack
XADP3 n_c holdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
XADN1 n_c DN hd_n VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ turn-on edge, sets the zero-width charge near zero with the PFD's own edges
XADN2 n_c n_d hd_n VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches ADN1
XADN3 hd_n holdb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ on outside HOLD, wide to add little delay
XBDP1 bd_p DNB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ opens the dummy switch inside a 250 ps pulse at ss with the drawn wiring
XBDP2 n_d n_c bd_p VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ two-high stack sets the make-before-break overlap
XBDN1 n_d DNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes the dummy switch first at the end
XBDN2 n_d n_c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches BDN1
XIDCP gd_c n_c VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drives the 6 um switch gate
XIDCN gd_c n_c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced against IDCP
XIDDP gd_d n_d VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches IDCP
XIDDN gd_d n_d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches IDCN

* hold the dummy node at CP
* The dummy node takes the whole pump current of an unpaired pulse, so 20 pF keeps
* it within 15 mV of CP over a 1 ns offset while the amplifier catches up.
XAMP VDD VSS CP dummy dummy IB_AMP chargepump_amp
XCD dummy VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=10 mult=10 $ 10 x 2 pF, the filter's unit cell

* invert the static controls
XMIHN holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIHP holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMILN linb LIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMILP linb LIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMIT0N tb0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIT0P tb0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMIT1N tb1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIT1P tb1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMIT2N tb2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIT2P tb2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMIT3N tb3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIT3P tb3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMIT4N tb4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIT4P tb4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
.ends chargepump
