Loop filter alone and with the oscillator's VTUNE input
.include @{header}
.include @{netlist}

VDDA vdda 0 {vdd}
VVMID vmid 0 {(vdd - 0.1) / 2}
RHOLD hold 0 1k

* filter alone, CP held at its level through 1 GOhm
VCPA cpabias 0 @{vcp}
RCPA cpabias cpa 1g
IACA 0 cpa dc 0 ac 1
XFA cpa vtunea hold vmid 0 loopfilter

* filter with the oscillator in its band, at rest
VCPB cpbbias 0 @{vcp}
RCPB cpbbias cpb 1g
IACB 0 cpb dc 0 ac 1
XFB cpb vtuneb hold vmid 0 loopfilter
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid_bias bias
Xvco vdda 0 vtuneb b0 b1 b2 b3 tp tn ib_vco vco
Xcoil tp tn 0 coil
RAMP ib_amp 0 40k
RDIV ib_div 0 20k
RBUF ib_buf 0 20k
@{controls}

* The tank at rest has a stable operating point, so source stepping finds it at once
.option gminsteps=0

.control
ac dec 8 10k 1g
let za_re = real(v(cpa))
let za_im = imag(v(cpa))
let ha_re = real(v(vtunea) / v(cpa))
let ha_im = imag(v(vtunea) / v(cpa))
let zb_re = real(v(cpb))
let zb_im = imag(v(cpb))
let hb_re = real(v(vtuneb) / v(cpb))
let hb_im = imag(v(vtuneb) / v(cpb))
wrdata @{table} za_re za_im ha_re ha_im zb_re zb_im hb_re hb_im
.endc
.end
