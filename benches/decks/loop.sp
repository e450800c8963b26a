Odis-Requant closed loop
.include @{header}
.include @{netlist}
@{levels}
.include @{top}

* analog supply
VDDA vdda 0 {vdd}

* reference: 100 MHz from 50 Ohm with 200 ps edges
VREF refsource 0 PULSE(0 {vdd} @{ref_delay} 200p 200p 4.8n 10n)
RREF refsource ref 50

* band, trim, scale, hold and PFD mode
@{controls}

XPLL vdda 0 ref outp outn vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 s0 s1 s2 hold lin
+ p0 p1 p2 p3 div refck early pwin pll

@{load}

* logic
@{logic}

* start from the filter's voltages and a cleared PFD
.ic v(vtune)=@{vtune} v(xpll.cp)=@{cp} v(xpll.xlf.c1top)=@{c1top}
+ v(xpll.xpfd.uq)=0 v(xpll.xpfd.dq)=0 @{kick}

@{options}

.control
@{osdi}
set filetype=binary
save @{saved}
tran @{step} @{stop} 0 @{step}
write @{raw}
rusage all
.endc
.end
