CML output buffer testbench
.include {header}
.include {cells}
.param freq=2.46g

* apply the supply and an ideal 50 uA bench stimulus on IB_BUF
Vdd vdd 0 {vdd}
Ibias vdd ibuf 50u

* drive the inputs from two sines through 50 Ohm
Vsp sp 0 dc 0.85 ac 1 sin(0.85 0.3 {freq})
Vsn sn 0 dc 0.85 ac 1 180 sin(0.85 -0.3 {freq})
Rsp sp inp 50
Rsn sn inn 50

* load the buffer with 200 fF across its outputs
X1 vdd 0 inp inn outp outn ibuf cmlbuf
Cload outp outn 200f

.options method=trap
.control
let period = 1 / 2.46e9
set swing_worst = 1e6
set duty_worst = 50
set current_worst = 0
foreach amplitude 0.3 0.5
  if $amplitude = 0.3
    set common = 0.85
  else
    set common = 0.95
  end
  alter vsp dc = $common
  alter vsn dc = $common
  alter @vsp[sin] = [ $common $amplitude 2.46e9 ]
  alter @vsn[sin] = [ $common -$amplitude 2.46e9 ]
  echo "cmlbuf: $amplitude V a side at $common V"

  ac lin 1 2.46e9 2.46e9
  let cin_ff = imag(-i(vsp) / v(inp)) / (2 * pi * 2.46e9) * 1e15
  print cin_ff

  tran 2.0325p 6n 0 2.0325p
  let vdiff = v(outp) - v(outn)
  meas tran vdiff_max max vdiff from=4n to=6n
  meas tran vdiff_min min vdiff from=4n to=6n
  meas tran t_rise when vdiff=0 rise=1 td=4n
  meas tran t_next when vdiff=0 rise=2 td=4n
  meas tran t_fall when vdiff=0 fall=1 td=4n
  if t_fall < t_rise
    meas tran t_fall when vdiff=0 fall=2 td=4n
  end
  meas tran supply_avg avg i(vdd) from=4n to=5.626n
  let case_swing_mvpp = (vdiff_max - vdiff_min) * 1e3
  let case_duty_pct = (t_fall - t_rise) / (t_next - t_rise) * 100
  let case_period_ps = (t_next - t_rise) * 1e12
  let case_current_ma = -supply_avg * 1e3
  print case_swing_mvpp case_duty_pct case_period_ps case_current_ma

  * keep the worst case
  if case_swing_mvpp < $swing_worst
    set swing_worst = $&case_swing_mvpp
  end
  if abs(case_duty_pct - 50) > abs($duty_worst - 50)
    set duty_worst = $&case_duty_pct
  end
  if case_current_ma > $current_worst
    set current_worst = $&case_current_ma
  end

  * estimate the input capacitance over four whole periods
  linearize v(inp) i(vsp)
  let omega = 2 * pi * 2.46e9
  let window = (time ge 4n) and (time lt 4n + 4 * period - 1p)
  let current_in = -i(vsp) * window
  let voltage_in = v(inp) * window
  let ic = mean(current_in * cos(omega * time))
  let is = mean(current_in * sin(omega * time))
  let vc = mean(voltage_in * cos(omega * time))
  let vs = mean(voltage_in * sin(omega * time))
  let cin_large_ff = (ic * vs - is * vc) / (vc * vc + vs * vs) / omega * 1e15
  print cin_large_ff
end

echo "cmlbuf: worst of both cases"
echo "swing_mvpp = $swing_worst"
echo "duty_pct = $duty_worst"
echo "current_ma = $current_worst"
.endc
.end
