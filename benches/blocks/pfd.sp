PFD block bench
.include {header}
.include {cells}
.option method=trap

* phase offset of DIV against REF, positive when REF leads
.param dt=0
.param tref=4n

* supply
VDD vdd 0 {vdd}

* reference from a 50 Ohm source with 200 ps edges
VREF refsrc 0 pulse(0 {vdd} {tref-100p} 200p 200p 4.8n 10n)
RREF refsrc ref 50

* divider stand-in, 100 ps edges through 200 Ohm
VDIV divsrc 0 pulse(0 {vdd} {tref+dt-50p} 100p 100p 4.9n 10n)
RDIV divsrc div 200

XPFD vdd 0 ref div up upb dn dnb early pwin refck pfd

* pump steering gates, estimated
CUP up 0 10f
CUPB upb 0 10f
CDN dn 0 10f
CDNB dnb 0 10f

* logic loads, REFCK as specified and flop inputs estimated
CREFCK refck 0 20f
CEARLY early 0 5f
CPWIN pwin 0 5f

.control
tran 5p 44n

* fourth cycle, REF edge at 34 ns
meas tran up_on when v(up)=0.9 rise=1 td=29.5n
meas tran up_off when v(up)=0.9 fall=1 td=29.5n
meas tran dn_on when v(dn)=0.9 rise=1 td=29.5n
meas tran dn_off when v(dn)=0.9 fall=1 td=29.5n
meas tran upb_off when v(upb)=0.9 fall=1 td=29.5n
meas tran upb_on when v(upb)=0.9 rise=1 td=29.5n
meas tran dnb_off when v(dnb)=0.9 fall=1 td=29.5n
meas tran dnb_on when v(dnb)=0.9 rise=1 td=29.5n
meas tran refck_on when v(refck)=0.9 rise=1 td=29.5n

* levels at the falling REFCK edge
meas tran early_level find v(early) at=39n
meas tran pwin_level find v(pwin) at=39n

* supply power over three whole cycles
let psupply = -v(vdd)*i(vdd)
meas tran psupply_avg avg psupply from=14n to=44n

* report
let up_width_ps = (up_off - up_on)*1e12
let dn_width_ps = (dn_off - dn_on)*1e12
let up_minus_dn_ps = up_width_ps - dn_width_ps
let overlap_ps = (min(up_off, dn_off) - max(up_on, dn_on))*1e12
let skew_up_rise_ps = (up_on - upb_off)*1e12
let skew_up_fall_ps = (up_off - upb_on)*1e12
let skew_dn_rise_ps = (dn_on - dnb_off)*1e12
let skew_dn_fall_ps = (dn_off - dnb_on)*1e12
let refck_delay_ps = (refck_on - 34n)*1e12
let early = early_level/v(vdd)[0]
let pwin = pwin_level/v(vdd)[0]
let power_mw = psupply_avg*1e3
print up_width_ps dn_width_ps up_minus_dn_ps overlap_ps
print skew_up_rise_ps skew_up_fall_ps skew_dn_rise_ps skew_dn_fall_ps
print refck_delay_ps early pwin power_mw
.endc
.end
