* Passive third-order loop filter
.subckt loopfilter CP VTUNE HOLD VMID VSS

* shunt capacitor C2
XC2 CP VSS sky130_fd_pr__cap_mim_m3_1 w=36.25 l=36.25 m=2 $ 2 x 2.65 pF = 5.3 pF

* zero branch R1 + C1
XR1 CP c1top VSS sky130_fd_pr__res_high_po w=1 l=19.46 $ 6.7 k, zero at 170 kHz
XC1 c1top VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=70 $ 70 x 2 pF = 140 pF

* output pole R3 + C3
XR3 CP VTUNE VSS sky130_fd_pr__res_high_po w=1 l=19.46 $ 6.7 k, same geometry as R1
XC3 VTUNE VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF

* hold switches to VMID
XMH1 c1top HOLD VMID VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 57 ohm, small beside the 700 ohm VMID source
XMH2 CP HOLD VMID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.35 k into C2, 7 ns
XMH3 VTUNE HOLD VMID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.35 k into C3, 3 ns

* load CP and VTUNE, about 200 um each across the capacitor array at 0.1 fF/um
CwCP CP VSS 20f $ estimated wire load
CwVTUNE VTUNE VSS 20f $ estimated wire load
.ends loopfilter
