* Synthesiser top
.subckt pll VDD VSS REF OUTP OUTN VTUNE B0 B1 B2 B3 T0 T1 T2 T3 T4 S0 S1 S2 HOLD LIN
+ P0 P1 P2 P3 DIV REFCK EARLY PWIN

* references
Xbias VDD VSS ib_vco ib_div ib_buf ib_amp vmid bias

* phase detector, pump and filter
Xpfd VDD VSS REF DIV LIN up upb dn dnb EARLY PWIN REFCK pfd
Xcp VDD VSS up upb dn dnb ib_amp vmid HOLD LIN T0 T1 T2 T3 T4 S0 S1 S2 cp chargepump
Xlf cp VTUNE HOLD vmid VSS loopfilter

* oscillator and its coil
Xvco VDD VSS VTUNE B0 B1 B2 B3 tp tn ib_vco vco
Xcoil tp tn VSS coil

* divider and output
Xmmd VDD VSS tp tn P0 P1 P2 P3 DIV ib_div mmd
Xbuf VDD VSS tp tn OUTP OUTN ib_buf cmlbuf
.ends pll
