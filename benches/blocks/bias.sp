Bias generator testbench
.include {header}
.include {cells}

* ramp the supply from zero in 100 ns
Vdd vdd 0 dc {vdd} pwl(0 0 10n 0 110n {vdd})

* bias block under test
X1 vdd 0 ivco idiv ibuf iamp vmid bias

* load each output with a receiving diode behind an ammeter
Vmvco ivco dvco 0
Vmdiv idiv ddiv 0
Vmbuf ibuf dbuf 0
Vmamp iamp damp 0
XDVCO dvco dvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDDIV ddiv ddiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDBUF dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDAMP damp damp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load
Cwvco ivco 0 20f
Cwdiv idiv 0 20f
Cwbuf ibuf 0 20f
Cwamp iamp 0 20f

* probe the VMID output impedance
Iprobe 0 vmid dc 0 ac 1

* switch 140 pF onto VMID, precharged to 0.45 V at 3 us and to 1.25 V at 7 us
* The 100 Ohm bench switches stand in for the loop filter's hold switches.
Vlow plow 0 0.45
Vhigh phigh 0 1.25
Clow clow 0 140p
Chigh chigh 0 140p
Vgpl gpl 0 pwl(0 1 2.99u 1 3u 0)
Vgcl gcl 0 pwl(0 0 3u 0 3.001u 1 6u 1 6.001u 0)
Vgph gph 0 pwl(0 1 6.99u 1 7u 0)
Vgch gch 0 pwl(0 0 7u 0 7.001u 1)
Spl clow plow gpl 0 swbench
Scl clow vmid gcl 0 swbench
Sph chigh phigh gph 0 swbench
Sch chigh vmid gch 0 swbench
.model swbench sw vt=0.5 vh=0 ron=100 roff=1e12

* hold a second copy's outputs at VDD - 0.35 V for compliance
Vdd2 vdd2 0 {vdd}
X2 vdd2 0 cvco cdiv cbuf camp cmid bias
Vcvco cvco 0 {vdd-0.35}
Vcdiv cdiv 0 {vdd-0.35}
Vcbuf cbuf 0 {vdd-0.35}
Vcamp camp 0 {vdd-0.35}

.options method=trap
.control
echo "bias: operating point"
op
let supply = v(vdd)
set supply_value = $&supply
let ib_vco_ua = i(vmvco) * 1e6
let ib_div_ua = i(vmdiv) * 1e6
let ib_buf_ua = i(vmbuf) * 1e6
let ib_amp_ua = i(vmamp) * 1e6
let vmid_v = v(vmid)
let vmid_err_mv = (v(vmid) - (supply - 0.1) / 2) * 1e3
let delivered = i(vmvco) + i(vmdiv) + i(vmbuf) + i(vmamp)
let bias_power_uw = (-i(vdd) - delivered) * supply * 1e6
let compliance_vco_ratio = i(vcvco) / i(vmvco)
let compliance_amp_ratio = i(vcamp) / i(vmamp)
print supply ib_vco_ua ib_div_ua ib_buf_ua ib_amp_ua vmid_v vmid_err_mv bias_power_uw
print compliance_vco_ratio compliance_amp_ratio
set ref_vco = $&ib_vco_ua
set ref_amp = $&ib_amp_ua
set ref_vmid = $&vmid_v

echo "bias: VMID output impedance"
ac dec 10 1k 10meg
meas ac zout_max_ohm max vm(vmid) from=1k to=1meg
meas ac zout_10meg_ohm find vm(vmid) at=10meg

echo "bias: start-up and VMID settling"
tran 1n 10u 0 2n uic
let late_i = ((abs(i(vmvco) * 1e6 - $ref_vco) gt 0.01 * $ref_vco) or (abs(i(vmamp) * 1e6 - $ref_amp) gt 0.01 * $ref_amp)) and (time lt 3u)
let late_v = (abs(v(vmid) - $ref_vmid) gt 5m) and (time lt 3u)
let startup_us = (vecmax(time * (late_i or late_v)) - 10n) * 1e6
print startup_us

meas tran vmid_low_final find v(vmid) at=5.9u
meas tran vmid_low_1us find v(vmid) at=4u
meas tran vmid_low_min min v(vmid) from=3u to=4u
let late_low = (abs(v(vmid) - vmid_low_final) gt 1m) and (time ge 3u) and (time lt 5.9u)
let settle_low_us = (vecmax(time * late_low) - 3u) * 1e6
let settle_low_err_mv = abs(vmid_low_1us - vmid_low_final) * 1e3
print settle_low_us settle_low_err_mv

meas tran vmid_high_final find v(vmid) at=9.9u
meas tran vmid_high_1us find v(vmid) at=8u
meas tran vmid_high_max max v(vmid) from=7u to=8u
let late_high = (abs(v(vmid) - vmid_high_final) gt 1m) and (time ge 7u) and (time lt 9.9u)
let settle_high_us = (vecmax(time * late_high) - 7u) * 1e6
let settle_high_err_mv = abs(vmid_high_1us - vmid_high_final) * 1e3
print settle_high_us settle_high_err_mv

echo "bias: slow supply ramp, 10 us"
alter @vdd[pwl] = [ 0 0 10n 0 10.01u $supply_value ]
tran 5n 14u 0 20n uic
meas tran slow_ib_vco find i(vmvco) at=13.9u
meas tran slow_vmid find v(vmid) at=13.9u
let slow_ramp_ib_vco_ua = slow_ib_vco * 1e6
let slow_ramp_vmid_v = slow_vmid
print slow_ramp_ib_vco_ua slow_ramp_vmid_v
.endc
.end
