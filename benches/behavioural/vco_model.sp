* Phase-domain oscillator model
* TP carries the oscillator's phase in cycles, so the run needs no 2.4 GHz waveform.
.subckt vco_model VDD VSS VTUNE B0 B1 B2 B3 TP TN IB_VCO
+ fcentre=2.41e9 kvco=75e6 curvature=0 vcentre=0.85 cin=1.3e-12 iload=0 idd=4e-3

* integrate phase in cycles
* The source is off at the operating point, where the phase node has no DC path.
Bphase VSS TP I = (time > 0) * 1e-12 * ({fcentre} + {kvco}*(V(VTUNE,VSS) - {vcentre})
+ + {curvature}*(V(VTUNE,VSS) - {vcentre})**2)
Cphase TP VSS 1e-12
Rphase TP VSS 1e15

* VTUNE input of the running oscillator: its capacitance and the DC current its wells draw
Cin VTUNE VSS {cin}
Iload VTUNE VSS {iload}

* supply current of the fitted oscillator
Idd VDD VSS {idd}
Rtn TN VSS 1k
Rib IB_VCO VSS 10k
.ends vco_model
