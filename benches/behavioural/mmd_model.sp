* Phase-domain divider model
* INP carries the oscillator's phase in cycles. DIV rises when the phase reaches the
* next rise threshold, which the logic model sets from the modulus sequence.
.subckt mmd_model VDD VSS INP INN P0 P1 P2 P3 DIV IB_DIV

* thresholds in cycles, sixteen bits each
* d_cosim lists a vector most significant bit first
Athreshold [div_d] [r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] loop_logic
Arise [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15]
+ [ra0 ra1 ra2 ra3 ra4 ra5 ra6 ra7 ra8 ra9 ra10 ra11 ra12 ra13 ra14 ra15] rise_bridge
.model rise_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1e-12 t_fall=1e-12

* move the fall threshold only after the rise threshold has passed the phase
* Both words change at DIV's falling edge. A fall word that moved first would let DIV
* rise again for a moment, an extra edge.
Afd0 f0 fd0 word_delay
Afd1 f1 fd1 word_delay
Afd2 f2 fd2 word_delay
Afd3 f3 fd3 word_delay
Afd4 f4 fd4 word_delay
Afd5 f5 fd5 word_delay
Afd6 f6 fd6 word_delay
Afd7 f7 fd7 word_delay
Afd8 f8 fd8 word_delay
Afd9 f9 fd9 word_delay
Afd10 f10 fd10 word_delay
Afd11 f11 fd11 word_delay
Afd12 f12 fd12 word_delay
Afd13 f13 fd13 word_delay
Afd14 f14 fd14 word_delay
Afd15 f15 fd15 word_delay
.model word_delay d_buffer rise_delay=100e-12 fall_delay=100e-12
Afall [fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fd8 fd9 fd10 fd11 fd12 fd13 fd14 fd15]
+ [fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15] fall_bridge
.model fall_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=200e-12 t_fall=200e-12
Brise rise VSS V = V(ra0) + 2*V(ra1) + 4*V(ra2) + 8*V(ra3) + 16*V(ra4) + 32*V(ra5)
+ + 64*V(ra6) + 128*V(ra7) + 256*V(ra8) + 512*V(ra9) + 1024*V(ra10) + 2048*V(ra11)
+ + 4096*V(ra12) + 8192*V(ra13) + 16384*V(ra14) + 32768*V(ra15)
Bfall fall VSS V = V(fa0) + 2*V(fa1) + 4*V(fa2) + 8*V(fa3) + 16*V(fa4) + 32*V(fa5)
+ + 64*V(fa6) + 128*V(fa7) + 256*V(fa8) + 512*V(fa9) + 1024*V(fa10) + 2048*V(fa11)
+ + 4096*V(fa12) + 8192*V(fa13) + 16384*V(fa14) + 32768*V(fa15)

* bound the time step as the phase nears the rise threshold, so a step never jumps the edge
Nguard INP rise edge_guard_model
.model edge_guard_model edge_guard frequency=2.41e9 fraction=0.8 finest=6e-12 reach=1.5

* divider output and its driver
Bdiv divint VSS V = {vdd}*(0.5 + 0.5*tanh(20*(V(INP,VSS) - V(rise,VSS))))
+ *(0.5 - 0.5*tanh(20*(V(INP,VSS) - V(fall,VSS))))
Rdiv divint DIV 200
Cdiv DIV VSS 30f

* clock the logic model
Aclock [DIV] [div_d] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

Rib IB_DIV VSS 10k
Rinn INN VSS 1k
Rp0 P0 VSS 1meg
Rp1 P1 VSS 1meg
Rp2 P2 VSS 1meg
Rp3 P3 VSS 1meg
.ends mmd_model
