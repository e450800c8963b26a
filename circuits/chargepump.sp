* Charge pump with steered cascoded sources
.subckt chargepump VDD VSS UP UPB DN DNB IB_AMP VMID HOLD T0 T1 T2 T3 T4 S0 S1 S2 CP

* take the amplifier bias
XMB IB_AMP IB_AMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 20 uA in, 5 uA a finger at 0.19 V overdrive

* force VMID across Rref
XMRT ref_tail IB_AMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.3 uA keeps the loop slow
XMRP ref_mir rnode ref_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 1 for low offset
XMRN vg_up VMID ref_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MRP
XMRLD ref_mir ref_mir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sits near vg_up, so the pair drains match
XMRLO vg_up ref_mir VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MRLD
XM0 m0_d vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 $ 20 units carry I0, 0.14 V overdrive at S = 4
XM0C rnode vcasp m0_d VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same density as MUPC

* switch the Rref branches, I0 = 3.125 uA x (8 + S)
XRREF rnode VSS VSS sky130_fd_pr__res_high_po w=1 l=103.51 $ 34 k at tt, 25 uA from 0.85 V
XRS0 rnode rs0 VSS sky130_fd_pr__res_high_po w=1 l=836.3 $ 272 k, adds I0 / 8
XRS1 rnode rs1 VSS sky130_fd_pr__res_high_po w=1 l=417.5 $ 136 k, adds I0 / 4
XRS2 rnode rs2 VSS sky130_fd_pr__res_high_po w=1 l=208.2 $ 68 k, adds I0 / 2
XMS0 rs0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 mV drop, 0.2 % of the branch
XMS1 rs1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 mV drop, 0.2 % of the branch
XMS2 rs2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 mV drop, 0.2 % of the branch

* copy I0 into the NMOS side
XMP1 p1_d vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 $ same 20 units as M0
XMP1C gn vcasp p1_d VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ same density as M0C
XMND nd_d gn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ 4 units of I0 / 4, 0.15 V overdrive
XMNDC gn vcasn nd_d VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same density as MDNC

* bias the cascodes
XMP2 p2_d vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5 $ I0 / 4
XMP2C vcasn vcasp p2_d VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ same density as M0C
XMBN vcasn vcasn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/6 of a unit's W/L, vcasn 0.98 V
XMN2 n2_d gn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ I0 / 4
XMN2C vcasp vcasn n2_d VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same density as MNDC
XMBP vcasp vcasp VDD VDD sky130_fd_pr__pfet_01v8 w=2.3 l=1 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ vcasp 0.45 V, up units 0.17 V above saturation
* MSU draws 1.6 uA from vcasp at all times, so the cascode bias cannot rest at zero current.
XMSU vcasp IB_AMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and weak, start-up only

* source the up current
XMUP up_a vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=144 $ 144 units, 0.9 Icp
XMUT0 ut0 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trim bit 0, 1 unit
XMTS0 ut0 tb0 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 mV drop
XMUT1 ut1 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 $ trim bit 1, 2 units
XMTS1 ut1 tb1 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 10 mV drop
XMUT2 ut2 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ trim bit 2, 4 units
XMTS2 ut2 tb2 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 10 mV drop
XMUT3 ut3 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 $ trim bit 3, 8 units
XMTS3 ut3 tb3 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 10 mV drop
XMUT4 ut4 vg_up VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 $ trim bit 4, 16 units
XMTS4 ut4 tb4 up_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ 10 mV drop
XMUPC x_up vcasp up_a VDD sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22 $ short and folded to keep x_up light

* sink the down current
XMDN dn_a gn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=32 $ 32 units, 8 I0
XMDNC x_dn vcasn dn_a VSS sky130_fd_pr__nfet_01v8 w=48 l=0.25 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ short and folded to keep x_dn light

* steer the up current
* MRU and MRD copy the HOLD switches into the dummy paths, so the x nodes sit at the
* same voltage whichever way they are steered and trade little charge with CP at the edges.
XMSUC x_up UPB y_up VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ LVT conducts down to CP = 0.3 V
XMHU CP HOLD y_up VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 70 mV at 300 uA
XMSUD x_up UP z_up VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ matches MSUC
XMRU dummy VSS z_up VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ matches MHU
XMPU x_up holdb dummy VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ parks the current while HOLD

* steer the down current
XMSDC x_dn DN y_dn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 75 mV at 300 uA
XMHD CP holdb y_dn VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 56 mV at 300 uA
XMSDD x_dn DNB z_dn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches MSDC
XMRD dummy VDD z_dn VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches MHD
XMPD x_dn HOLD dummy VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parks the current while HOLD

* invert the static controls
XMIHN holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMIHP holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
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

* follow CP on the dummy node, NMOS half
XMDBT bn_tail IB_AMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 36 uA, above the 34 uA trim excess while HOLD
XMDBN1 bn_mir CP bn_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ LVT, this half covers CP from 0.6 V up
XMDBN2 dummy dummy bn_tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches MDBN1
XMDBL1 bn_mir bn_mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT leaves the pair 0.5 V at CP = 1.25 V
XMDBL2 dummy bn_mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches MDBL1

* follow CP on the dummy node, PMOS half
XMDPF pb IB_AMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 20 uA
XMDPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 2x tail
XMDPT bp_tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 40 uA
XMDBP1 bp_mir CP bp_tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT, this half covers CP up to 1.3 V
XMDBP2 dummy dummy bp_tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches MDBP1
XMDBM1 bp_mir bp_mir VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT leaves the pair 0.13 V at CP = 0.3 V
XMDBM2 dummy bp_mir VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MDBM1
XCD dummy VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF holds the dummy node through the pulses

* load the output and dummy nodes, about 100 um to the filter and 50 um across the dummy buffer
CwCP CP VSS 10f $ estimated wire load
Cwdummy dummy VSS 5f $ estimated wire load

* load the mirror gate lines, about 200 um along the up array, 100 um for vcasp, 50 um for the down side
Cwvg_up vg_up VSS 20f $ estimated wire load
Cwvcasp vcasp VSS 10f $ estimated wire load
Cwgn gn VSS 5f $ estimated wire load
Cwvcasn vcasn VSS 5f $ estimated wire load

* load the small mirror gates, about 10 um each
Cwref_mir ref_mir VSS 1f $ estimated wire load
Cwbn_mir bn_mir VSS 1f $ estimated wire load
Cwbp_mir bp_mir VSS 1f $ estimated wire load
Cwpb pb VSS 1f $ estimated wire load

* load the switch nodes, about 20 um from each cascode and 10 um past each switch
Cwx_up x_up VSS 2f $ estimated wire load
Cwx_dn x_dn VSS 2f $ estimated wire load
Cwy_up y_up VSS 1f $ estimated wire load
Cwz_up z_up VSS 1f $ estimated wire load
Cwy_dn y_dn VSS 1f $ estimated wire load
Cwz_dn z_dn VSS 1f $ estimated wire load
.ends chargepump
