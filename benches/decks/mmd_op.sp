Divider at the start of the transistor loop
.include @{header}
.include @{netlist}
.include @{mmd}

VDDA vdda 0 {vdd}
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
RIBVCO ib_vco 0 10k
RIBBUF ib_buf 0 20k
RAMP ib_amp 0 40k

* tank at its preset, and the moduli lines low as the bridges hold them before reset release
VTP tp 0 @{tp}
VTN tn 0 @{tn}
Xmmd vdda 0 tp tn p0 p1 p2 p3 div ib_div mmd
RP0 p0 0 1k
RP1 p1 0 1k
RP2 p2 0 1k
RP3 p3 0 1k
CDIV div 0 30f

.control
tran 1p 1p
.endc
.end
