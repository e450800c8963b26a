* Requantizer in d_cosim behind bridges
.include {header}
.option method=trap

* DIV stand-in, 100 MHz with 100 ps edges through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rclock clock_source clock 1k
cclock clock 0 5f  $ estimated logic input

* reset low for the first 5 ns, hold tied low
vreset reset_source 0 pwl(0 0 5n 0 5.1n {vdd})
rreset reset_source reset 1k
creset reset 0 5f  $ estimated logic input
vhold hold 0 0

* Every bridge delay is set, because each defaults to 1 ns. P crosses 0.9 V about 0.40 ns
* after the clock does: 50 ps into the logic, 300 ps in d_cosim, half of the 100 ps ramp out.
abridge_in [clock reset hold] [clock_d reset_d hold_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

arequant [clock_d reset_d hold_d] [p3_d p2_d p1_d p0_d] requant
.model requant d_cosim(simulation="ivlng" delay=300p
+ sim_args=["requant2_cosim.vvp" "+nint=24" "+frac=6554"])

abridge_out [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* divider modulus inputs
cp3 p3 0 10f
cp2 p2 0 10f
cp1 p1 0 10f
cp0 p0 0 10f

.control
tran 5p 300n 0 5p
wrdata cosim_demo.txt v(clock) v(p3) v(p2) v(p1) v(p0) v(reset)
.endc
.end
