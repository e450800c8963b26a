CML 2/3 cell bench, MODIN held active
.include {header}
.include {cells}
.option method=trap

.param fin=2.9e9 amp=0.3 cm=0.85 pset=1

* supply, bias and modulus controls
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
IB vbias ib 50u
VP pq 0 {pset*vdd}
RP pq p 1k

* tank output through 50 Ohm each side, lowest swing and common mode
VSP sp 0 sin({cm} {amp} {fin})
VSN sn 0 sin({cm} {-amp} {fin})
RSP sp inp 50
RSN sn inn 50

* cell under test, OUT and MODOUT loads estimate the next cell, the retime flop and wiring
XDUT vdd 0 inp inn vdd p mod out ib div23_cml
COUT out 0 20f
CMOD mod 0 5f

.tran {1/(50*fin)} {40/fin}

.control
run
let clock = v(inp)-v(inn)
meas tran clock_first when clock=0 rise=5
meas tran clock_last when clock=0 rise=25
meas tran out_first when v(out)=0.9 rise=3
meas tran out_last when v(out)=0.9 rise=9
meas tran mod_first when v(mod)=0.9 rise=3
meas tran mod_last when v(mod)=0.9 rise=9
meas tran supply avg i(VDD) from=2n
let period = (clock_last-clock_first)/20
let out_cycles = (out_last-out_first)/6/period
let mod_cycles = (mod_last-mod_first)/6/period
let supply_ma = -supply*1e3
print out_cycles mod_cycles supply_ma
.endc

.end
