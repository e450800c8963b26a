* CML output buffer

.subckt cmlbuf VDD VSS INP INN OUTP OUTN IB_BUF

* mirror the tails from IB_BUF
XMB IB_BUF IB_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA reference
XMT1 T1 IB_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3 $ 1.5 mA, 30 times
XMT2 T2 IB_BUF VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8 $ 4 mA, 80 times

* switch the first stage
XM1P M1N INP T1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ small for the 40 fF input limit, LVT keeps T1 off the floor
XM1N M1P INN T1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XR1P VDD M1P VSS sky130_fd_pr__res_high_po w=2.85 l=2.25 $ 400 Ohm, 0.6 V swing
XR1N VDD M1N VSS sky130_fd_pr__res_high_po w=2.85 l=2.25
CwM1P M1P VSS 10f $ estimated wire load
CwM1N M1N VSS 10f $ estimated wire load

* drive the output load
XM2P OUTN M1P T2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ switches 4 mA with 0.3 V of drive
XM2N OUTP M1N T2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XR2P VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 Ohm, 70 ps with the load
XR2N VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=1.36
CwOUTP OUTP VSS 10f $ estimated wire load
CwOUTN OUTN VSS 10f $ estimated wire load

.ends cmlbuf
