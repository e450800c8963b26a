* Beta-multiplier bias and VMID buffer

.subckt bias VDD VSS IB_VCO IB_DIV IB_BUF IB_AMP VMID

* set the core current
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ weak inversion at 10 uA, so the current is PTAT over R
XM2 VP VN NS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ K = 4
XRS NS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5 $ 5.9 kOhm for 10 uA with K = 4
XM3 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5 uA a finger, same finger as the outputs
XM4 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ reference diode of every PMOS output

* kick the core out of zero current
XMS1 SX VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
XMS2 SX VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, pulls SX low while VN sits in the stuck state at ss and -40 C
XMS3 VP SX VN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick current from VP into VN

* mirror the delivered currents
XMO1 IB_VCO VP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 100 uA
XMO2 IB_DIV VP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 50 uA
XMO3 IB_BUF VP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 50 uA
XMO4 IB_AMP VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 uA

* divide VDD for VMID
XRT VDD VREF VSS sky130_fd_pr__res_high_po w=0.35 l=44.1 $ 45 kOhm, ratio set 3 mV high against the follower offset
XRB VREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.6 $ 40 kOhm, 21 kOhm Thevenin
XCR VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against replica kickback

* shift the output gates by one diode drop each way
XMU1 VA VP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA source
XMR1 VA VA VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT keeps VA under 1.45 V for XMU1 at 1.71 V
XMR2 VC VC VREF VREF sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well on its source, no body effect
XMD1 VC VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA sink, matches XMU1

* drive VMID push-pull
XMN VDD VA VMID VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ 12 times XMR1, 60 uA quiescent
XMP VSS VC VMID VMID sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ 12 times XMR2, well on VMID

* load the delivered lines and VMID, about 50 um of metal1 at 0.1 fF/um to each pin
CwIB_VCO IB_VCO VSS 5f $ estimated wire load
CwIB_DIV IB_DIV VSS 5f $ estimated wire load
CwIB_BUF IB_BUF VSS 5f $ estimated wire load
CwIB_AMP IB_AMP VSS 5f $ estimated wire load
CwVMID VMID VSS 5f $ estimated wire load

* load the mirror gate line, about 100 um across the output mirrors
CwVP VP VSS 10f $ estimated wire load

.ends bias
