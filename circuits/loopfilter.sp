* Passive third-order loop filter
.subckt loopfilter CP VTUNE HOLD VMID VSS

* shunt capacitor C2
XC2 CP VSS sky130_fd_pr__cap_mim_m3_1 w=31.9 l=31.9 $ 2.1 pF, with R3 puts the upper true pole near 30 MHz

* zero branch R1 + C1
XR1 CP c1top VSS sky130_fd_pr__res_high_po w=1 l=16.07 $ 5.6 k, centres the crossover on 1 MHz with Icp at S = 4
XC1 c1top VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=88 mult=88 $ 88 x 2 pF = 176 pF, zero at 162 kHz

* output resistor R3
* C3 is the oscillator's own VTUNE input and its decoupling capacitor, 2.1 to 2.8 pF
* over the corners and the window, so the filter carries no C3 of its own.
XR3 CP VTUNE VSS sky130_fd_pr__res_high_po w=1 l=18.93 $ 6.5 k, lower true pole near 4 MHz

* hold switches to VMID
XMH1 c1top HOLD VMID VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 57 ohm, small beside the 700 ohm VMID source
XMH2 CP HOLD VMID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.35 k into C2, 4 ns
XMH3 VTUNE HOLD VMID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.35 k into the oscillator's VTUNE input, 3 ns

* load CP and VTUNE, about 200 um each across the capacitor array at 0.1 fF/um
CwCP CP VSS 20f $ estimated wire load
CwVTUNE VTUNE VSS 20f $ estimated wire load
.ends loopfilter
