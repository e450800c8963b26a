* Oscillator block bench
.include {header}
.include {cells}

.param code=7 vtune=0.85
.param kick=0.01
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.options method=trap

* supply and bias current
VSUPPLY vdd 0 dc {vdd}
IBIAS 0 ib dc 100u $ ideal bias current, bench stimulus

* band code through 1 kOhm
VB0 b0drive 0 dc {vdd*bit0}
VB1 b1drive 0 dc {vdd*bit1}
VB2 b2drive 0 dc {vdd*bit2}
VB3 b3drive 0 dc {vdd*bit3}
RB0 b0drive b0 1k
RB1 b1drive b1 1k
RB2 b2drive b2 1k
RB3 b3drive b3 1k

* tuning voltage through an estimate of the filter's R3 and C3
VTUNESRC vtdrive 0 dc {vtune}
RTUNE vtdrive vtune 6.7k
CTUNE vtune 0 2p

* oscillator and coil
XVCO vdd 0 vtune b0 b1 b2 b3 tp tn ib vco
XCOIL tp tn 0 coil

* buffer and first divider cell inputs plus wire, estimated at 40 fF a side
CLOADP tp 0 40f
CLOADN tn 0 40f

* small differential kick
.ic v(tp)={0.9+kick} v(tn)={0.9-kick}

.control
set noaskquit
tran 8p 40n 0 8p

* time 40 periods between rising crossings, well after start-up
let vdiff = v(tp) - v(tn)
let tbegin = -1
let tend = -1
meas tran tbegin when vdiff=0 rise=30
meas tran tend when vdiff=0 rise=70
if tbegin < 0 or tend < 0
  echo "oscillates = 0"
  quit 1
end

* frequency, supply current, swing and common mode
let f_ghz = 40/(tend - tbegin)/1e9
meas tran isupply avg i(vsupply) from=$&tbegin to=$&tend
meas tran vdmax max vdiff from=$&tbegin to=$&tend
meas tran vdmin min vdiff from=$&tbegin to=$&tend
meas tran vpavg avg v(tp) from=$&tbegin to=$&tend
meas tran vnavg avg v(tn) from=$&tbegin to=$&tend
let idd_ma = -isupply*1e3
let amp_mv = (vdmax - vdmin)/2*1e3
let vcm_v = (vpavg + vnavg)/2

* reject ringing that never grew
if amp_mv < 100
  echo "oscillates = 0"
  quit 1
end

* start-up to 90 % of the final swing
let threshold = 0.9*vdmax
let tsettle = -1
meas tran tsettle when vdiff=$&threshold cross=1
let startup_ns = tsettle*1e9

echo "oscillates = 1"
echo "f_ghz = $&f_ghz"
echo "idd_ma = $&idd_ma"
echo "amp_diff_mv = $&amp_mv"
echo "vcm_v = $&vcm_v"
echo "startup_ns = $&startup_ns"
rusage time
quit 0
.endc
.end
