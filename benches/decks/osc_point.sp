Oscillator frequency at one band and VTUNE
.include @{header}
.include @{netlist}
.include @{root}/circuits/mmd.sp

VDDA vdda 0 {vdd}
VTUNE vtune 0 @{vtune}
@{controls}

* oscillator with its loop loads
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
Xvco vdda 0 vtune b0 b1 b2 b3 tp tn ib_vco vco
Xcoil tp tn 0 coil
Xmmd vdda 0 tp tn 0 0 0 vdda div ib_div mmd
Xbuf vdda 0 tp tn outp outn ib_buf cmlbuf
CLOAD outp outn 200f
CDIV div 0 30f

.ic v(tp)=1.0 v(tn)=0.8
.tran 8p 40n 0 8p
.meas tran first_rise when v(tp)=v(tn) rise=40
.meas tran last_rise when v(tp)=v(tn) rise=80
.end
