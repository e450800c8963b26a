PFD and charge pump: charge per reference cycle against the REF-to-DIV offset
.include @{header}
.include @{netlist}

VDDA vdda 0 {vdd}

* reference: 100 MHz from 50 Ohm with 200 ps edges
VREF refsource 0 PULSE(0 {vdd} @{ref_delay} 200p 200p 4.8n 10n)
RREF refsource ref 50

* divider output as the divider model drives it, one offset a cycle
VDIV divsource 0 PWL(@{div_wave})
RDIV divsource div 200
CDIV div 0 30f

* trim, scale, hold and PFD mode
@{controls}

Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
Xpfd vdda 0 ref div lin up upb dn dnb early pwin refck pfd
Xcp vdda 0 up upb dn dnb ib_amp vmid hold lin t0 t1 t2 t3 t4 s0 s1 s2 cp chargepump
RIBVCO ib_vco 0 10k
RIBDIV ib_div 0 20k
RIBBUF ib_buf 0 20k
CREFCK refck 0 20f

* CP held at the locked VTUNE, so the source's current is the pump's output
VCP cp 0 @{vcp}

.ic v(xpfd.uq)=0 v(xpfd.dq)=0
.option gminsteps=0

.control
set filetype=binary
save v(ref) v(div) v(up) v(dn) i(vcp)
tran @{step} @{stop} 0 @{step}
write @{raw}
.endc
.end
