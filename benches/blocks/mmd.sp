MMD bench, modulus words from a DIV-clocked sequencer
.include {header}
.include {cells}
.include {root}/circuits/mmd.sp
.option method=trap

.param fin=2.41e9 amp=0.4 cm=0.9 tstop=720n

* supply and bias stimulus
VDD vdd 0 {vdd}
VBIAS vbias 0 {vdd}
IB vbias ib 50u

* tank output through 50 Ohm each side
VSP sp 0 sin({cm} {amp} {fin})
VSN sn 0 sin({cm} {-amp} {fin})
RSP sp inp 50
RSN sn inn 50

* divider under test, DIV loaded with the PFD and logic estimate
XDUT vdd 0 inp inn p0 p1 p2 p3 div ib mmd
CDIV div 0 30f

* word sequencer, registered on DIV, P settles 0.5 ns after the edge
VONE one_a 0 1
ASAMPLE [div one_a] [div_d one] sample
.model sample adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
VZERO zero_a 0 0
AZERO [zero_a] [zero] sample
ASEQ [one] div_d zero [w0 w1 w2 w3] sequencer
.model sequencer d_state(clk_delay=0.5n reset_delay=0.5n reset_state=0 state_file="{root}/benches/blocks/mmd_words.txt")
ADRIVE [w0 w1 w2 w3] [q0 q1 q2 q3] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
RQ0 q0 p0 1k
RQ1 q1 p1 1k
RQ2 q2 p2 1k
RQ3 q3 p3 1k

.tran {1/(50*fin)} {tstop}

.control
run
let clock = v(inp)-v(inn)
let state = v(xdut.xcell1.state_p)-v(xdut.xcell1.state_n)
wrdata mmd_wave.txt clock v(div) v(xdut.out1) v(p0) v(p1) v(p2) v(p3) i(VDD) v(xdut.mod3) state
.endc

.end
