* Loop filter bench
.include {header}
.include {cells}
.options method=trap

* VMID through 700 ohm, HOLD from 1.8 V through 1 k
vmid vmsrc 0 {(vdd-0.1)/2}
rmid vmsrc vmid 700
vhold holdd 0 pulse(0 {vdd} 10n 100p 100p 1 2)
rhold holdd hold 1k

* pump stands in as an AC current, held nodes measure leakage
iin 0 cp dc 0 ac 1
vcph cph 0 0.45
vtuh tuh 0 0.45
rcph cph cp 1e12
rtuh tuh vtune 1e12
xlf cp vtune hold vmid 0 loopfilter

* start of the settling runs
.param vstart=0.45
.ic v(cp)={vstart} v(vtune)={vstart} v(xlf.c1top)={vstart}

* window edges
vlo lo 0 0.45
vhi hi 0 {vdd-0.55}
vhm hm 0 {vdd/2}

.control
op
let tmp = v(vmsrc)
set vmidv = $&tmp
let tmp = v(lo)
set vlov = $&tmp
let tmp = v(hi)
set vhiv = $&tmp
let tmp = v(hm)
set vhalf = $&tmp
echo "vmid_v = $vmidv"

* locate the zero and the two poles
* The pole-zero search gives up on some device poles above 1 GHz and warns. The
* loops below take the first roots under 1 GHz, which come in falling order.
pz cp 0 vtune 0 cur pz
let k = 1
while k le 200
  set kk = $&k
  let pf = abs(pole($kk)) / 2 / pi
  if pf lt 1e9
    break
  end
  let k = k + 1
end
let fp2 = pf / 1e6
let k = k + 1
set kk = $&k
let fp1 = abs(pole($kk)) / 2 / pi / 1e6
let k = 1
while k le 200
  set kk = $&k
  let zf = abs(zero($kk)) / 2 / pi
  if zf lt 1e9
    break
  end
  let k = k + 1
end
let fz = zf / 1e3
echo "zero_khz = $&fz"
echo "pole1_mhz = $&fp1"
echo "pole2_mhz = $&fp2"

* impedance from CP and transimpedance to VTUNE
ac dec 50 1k 100meg
let zcp = abs(v(cp))
let ztune = abs(v(vtune))
meas ac m_z1k find zcp at=1k
meas ac m_zcp1m find zcp at=1meg
meas ac m_ztu1m find ztune at=1meg
let ctot = 1 / (2 * pi * 1k * m_z1k) * 1e12
let zcp1m = m_zcp1m / 1e3
let ztu1m = m_ztu1m / 1e3
echo "ctotal_pf = $&ctot"
echo "zcp_1mhz_kohm = $&zcp1m"
echo "ztune_1mhz_kohm = $&ztu1m"

* leakage with HOLD low, nodes held at each window edge
alter rcph = 1m
alter rtuh = 1m
foreach edge $vlov $vhiv
  alter vcph dc = $edge
  alter vtuh dc = $edge
  op
  let leak = abs(i(vcph) + i(vtuh)) * 1e9
  echo "leak_at_{$edge}v_na = $&leak"
end

* HOLD settling from both window edges
foreach edge $vlov $vhiv
  echo "settling from $edge V"
  alterparam vstart = $edge
  reset
  tran 10p 1.5u 0 1n
  let err1 = abs(v(cp) - $vmidv)
  let err2 = abs(v(vtune) - $vmidv)
  let err3 = abs(v(xlf.c1top) - $vmidv)
  meas tran m_t1 when err1=1m fall=last
  meas tran m_t2 when err2=1m fall=last
  meas tran m_t3 when err3=1m fall=last
  meas tran m_thold when v(hold)=$vhalf rise=1
  let tlast = m_t1 * (m_t1 ge m_t2) * (m_t1 ge m_t3) + m_t2 * (m_t2 gt m_t1) * (m_t2 ge m_t3) + m_t3 * (m_t3 gt m_t1) * (m_t3 gt m_t2)
  let tsettle = (tlast - m_thold) * 1e9
  echo "settle_from_{$edge}v_ns = $&tsettle"
end
.endc
.end
