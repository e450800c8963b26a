* Charge pump bench
.include {header}
.include {cells}
.options method=trap

* supply, bias and VMID
vdd vdd 0 {vdd}
iamp 0 ib 20u
vmid vmsrc 0 {(vdd-0.1)/2}
rmid vmsrc vmid 700

* PFD outputs, 50 ps edges through 100 ohm
vup upd 0 pulse(0 {vdd} 5n 50p 50p 200p 10n)
vupb upbd 0 pulse({vdd} 0 5n 50p 50p 200p 10n)
vdn dnd 0 pulse(0 {vdd} 5n 50p 50p 200p 10n)
vdnb dnbd 0 pulse({vdd} 0 5n 50p 50p 200p 10n)
rup upd up 100
rupb upbd upb 100
rdn dnd dn 100
rdnb dnbd dnb 100

* control bits through 1 k, S = 4 and T = 16 to start
vhold holdd 0 0
vs0 s0d 0 0
vs1 s1d 0 0
vs2 s2d 0 {vdd}
vt0 t0d 0 0
vt1 t1d 0 0
vt2 t2d 0 0
vt3 t3d 0 0
vt4 t4d 0 {vdd}
rhold holdd hold 1k
rs0 s0d s0 1k
rs1 s1d s1 1k
rs2 s2d s2 1k
rt0 t0d t0 1k
rt1 t1d t1 1k
rt2 t2d t2 1k
rt3 t3d t3 1k
rt4 t4d t4 1k

* pump into the filter, with a ramp that can hold CP
xcp vdd 0 up upb dn dnb ib vmid hold t0 t1 t2 t3 t4 s0 s1 s2 cpp chargepump
vsense cpp cpf 0
xlf cpf vtune fhold vpre 0 loopfilter
vcp cph 0 pwl(0 0.3 24u 1.5)
rtie cph cpf 1m

* filter HOLD and its own VMID source, which presets CP in the switching runs
vpre vpresrc 0 {(vdd-0.1)/2}
rpre vpresrc vpre 700
vfhold fholdd 0 pulse(0 0 1n 100p 100p 1 2)
rfhold fholdd fhold 1k

* copy of the filter's R1, to check that Icp x R1 follows VDD
vr1 r1a 0 1
xr1 r1a 0 0 sky130_fd_pr__res_high_po w=1 l=19.46

* window edges
vlo lo 0 0.45
vhi hi 0 {vdd-0.55}

.control
op
let tmp = v(vdd)
set vddv = $&tmp
let tmp = v(vmsrc)
set vmidv = $&tmp
let tmp = v(lo)
set vlov = $&tmp
let tmp = v(hi)
set vhiv = $&tmp
let tmp = v(lo) - 1m
set vlowin = $&tmp
let tmp = v(hi) + 1m
set vhiwin = $&tmp
let tmp = -1 / i(vr1)
set r1v = $&tmp
echo "vdd_v = $vddv"
echo "vmid_v = $vmidv"
let r1k = $r1v / 1000
echo "r1_kohm = $&r1k"

set scodes = ( 0 4 7 )
set tcodes = ( 0 16 31 )

* ramp the held CP for every S and T
* A 24 us ramp stands in for a DC sweep, because the runner's HSPICE compatibility
* mode redoes a full operating point at every sweep point. The ramp adds about
* 15 nA of capacitive current, 0.005 % of Icp.
foreach sv $scodes
  let b = ($sv eq 7) * $vddv
  alter vs0 dc = $&b
  alter vs1 dc = $&b
  let b = ($sv ge 4) * $vddv
  alter vs2 dc = $&b
  foreach tv $tcodes
    echo "ramping CP at S $sv, T $tv"
    let b = ($tv eq 31) * $vddv
    alter vt0 dc = $&b
    alter vt1 dc = $&b
    alter vt2 dc = $&b
    alter vt3 dc = $&b
    let b = ($tv ge 16) * $vddv
    alter vt4 dc = $&b

    * hold UP on, DN off
    alter @vup[pulse] = [ $vddv $vddv 5n 50p 50p 200p 1 ]
    alter @vupb[pulse] = [ 0 0 5n 50p 50p 200p 1 ]
    alter @vdn[pulse] = [ 0 0 5n 50p 50p 200p 1 ]
    alter @vdnb[pulse] = [ $vddv $vddv 5n 50p 50p 200p 1 ]
    tran 0.1u 24u 0 0.1u
    linearize v(cph) i(vsense)
    let iupv = i(vsense)
    set upplot = $curplot

    * hold DN on, UP off
    alter @vup[pulse] = [ 0 0 5n 50p 50p 200p 1 ]
    alter @vupb[pulse] = [ $vddv $vddv 5n 50p 50p 200p 1 ]
    alter @vdn[pulse] = [ $vddv $vddv 5n 50p 50p 200p 1 ]
    alter @vdnb[pulse] = [ 0 0 5n 50p 50p 200p 1 ]
    tran 0.1u 24u 0 0.1u
    linearize v(cph) i(vsense)
    let idnv = -i(vsense)
    let iupv = {$upplot}.iupv

    * reduce to figures over the window
    let icp = 25u * (8 + $sv)
    let iupnom = icp * (1 + ($tv - 16) / 160)
    let vsw = v(cph)
    let inwin = (vsw ge $vlowin) and (vsw le $vhiwin)
    let atmid = abs(vsw - $vmidv) lt 2.6m
    let iupmid = vecmax(iupv * atmid) * 1e6
    let idnmid = vecmax(idnv * atmid) * 1e6
    let uperr = vecmax(abs(iupv / iupnom - 1) * inwin) * 100
    let dnerr = vecmax(abs(idnv / icp - 1) * inwin) * 100
    let upflat = vecmax(abs(iupv / iupmid * 1e6 - 1) * inwin) * 100
    let dnflat = vecmax(abs(idnv / idnmid * 1e6 - 1) * inwin) * 100
    let updn = vecmax(abs(iupv - idnv) * inwin) / (idnmid * 1e-6) * 100
    echo "iup_s{$sv}_t{$tv}_ua = $&iupmid"
    echo "idn_s{$sv}_t{$tv}_ua = $&idnmid"
    echo "up_err_s{$sv}_t{$tv}_pct = $&uperr"
    echo "dn_err_s{$sv}_t{$tv}_pct = $&dnerr"
    echo "up_flat_s{$sv}_t{$tv}_pct = $&upflat"
    echo "dn_flat_s{$sv}_t{$tv}_pct = $&dnflat"
    echo "updn_s{$sv}_t{$tv}_pct = $&updn"
    if $tv eq 16
      set icp_s{$sv} = $&idnmid
    end
    if $sv eq 4
      set iup_t{$tv} = $&iupmid
    end
    if $sv eq 4 and $tv eq 16
      set curveplot = $curplot
    end
  end
end

* print the S = 4, T = 16 curves every 0.1 V
setplot $curveplot
let cpgrid = 0.3
while cpgrid le 1.501
  let near = abs(vsw - cpgrid) lt 2.6m
  let uk = vecmax(iupv * near) * 1e6
  let dk = vecmax(idnv * near) * 1e6
  let mv = cpgrid * 1000
  echo "iup_cp{$&mv}mv_ua = $&uk"
  echo "idn_cp{$&mv}mv_ua = $&dk"
  let cpgrid = cpgrid + 0.1
end

* scale and trim steps
let trimstep = ($iup_t31 - $iup_t0) / 31 / $iup_t16 * 100
let trimlow = ($iup_t0 / $iup_t16 - 1) * 100
let trimhigh = ($iup_t31 / $iup_t16 - 1) * 100
echo "icp_s0_ua = $icp_s0"
echo "icp_s4_ua = $icp_s4"
echo "icp_s7_ua = $icp_s7"
let icpr1 = $icp_s4 * 1e-6 * $r1v
echo "icp_r1_s4_v = $&icpr1"
echo "trim_step_pct = $&trimstep"
echo "trim_t0_pct = $&trimlow"
echo "trim_t31_pct = $&trimhigh"

* leakage into CP at the window edges and VMID, from operating points
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = $vddv
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
foreach mode 0 1 2
  set tag = idle
  alter vhold dc = 0
  alter @vup[pulse] = [ 0 0 5n 50p 50p 200p 1 ]
  alter @vupb[pulse] = [ $vddv $vddv 5n 50p 50p 200p 1 ]
  alter @vdn[pulse] = [ 0 0 5n 50p 50p 200p 1 ]
  alter @vdnb[pulse] = [ $vddv $vddv 5n 50p 50p 200p 1 ]
  if $mode eq 1
    set tag = hold_up
    alter vhold dc = $vddv
    alter @vup[pulse] = [ $vddv $vddv 5n 50p 50p 200p 1 ]
    alter @vupb[pulse] = [ 0 0 5n 50p 50p 200p 1 ]
  end
  if $mode eq 2
    set tag = hold_dn
    alter vhold dc = $vddv
    alter @vdn[pulse] = [ $vddv $vddv 5n 50p 50p 200p 1 ]
    alter @vdnb[pulse] = [ 0 0 5n 50p 50p 200p 1 ]
  end
  set leakmax = 0
  foreach vheld $vlov $vmidv $vhiv
    alter @vcp[pwl] = [ 0 $vheld 24u $vheld ]
    op
    let leak = abs(i(vsense)) * 1e9
    let worst = ($&leak gt $leakmax) * $&leak + ($&leak le $leakmax) * $leakmax
    set leakmax = $&worst
  end
  echo "{$tag}_leak_na = $leakmax"
end
alter vhold dc = 0

* switching into the filter, S = 4, T = 16, CP preset to VMID
alter rtie = 1e12
alter @vfhold[pulse] = [ $vddv 0 1n 100p 100p 1 2 ]
set widths = ( -1000 -500 -250 -100 -50 -20 -10 0 10 20 50 100 250 500 1000 )
set shortwidths = ( -20 0 20 )
foreach vpreset $vmidv $vlov $vhiv
  echo "switching with CP preset to $vpreset V"
  alter vpre dc = $vpreset
  set wlist = ( $shortwidths )
  if $vpreset eq $vmidv
    set wlist = ( $widths )
  end
  foreach dwps $wlist
    let dw = $dwps * 1p
    let tupv = 5n + (dw lt 0) * abs(dw)
    let tdnv = 5n + (dw gt 0) * dw
    let wupv = 200p + (dw gt 0) * dw
    let wdnv = 200p + (dw lt 0) * abs(dw)
    alter @vup[pulse] = [ 0 $vddv $&tupv 50p 50p $&wupv 10n ]
    alter @vupb[pulse] = [ $vddv 0 $&tupv 50p 50p $&wupv 10n ]
    alter @vdn[pulse] = [ 0 $vddv $&tdnv 50p 50p $&wdnv 10n ]
    alter @vdnb[pulse] = [ $vddv 0 $&tdnv 50p 50p $&wdnv 10n ]
    tran 2p 55n 0 10p
    meas tran m_q4 integ i(vsense) from=33n to=43n
    meas tran m_q5 integ i(vsense) from=43n to=53n
    let qfc = m_q5 * 1e15
    if $vpreset eq $vmidv
      echo "qnet_dw{$dwps}ps_fc = $&qfc"
    end
    if $dwps eq -20
      set qminus = $&qfc
    end
    if $dwps eq 20
      set qplus = $&qfc
    end
    if $dwps eq 0
      set qzero = $&qfc
      let qfc4 = m_q4 * 1e15
      set qzero4 = $&qfc4
      meas tran m_ivdd avg i(vdd) from=43n to=53n
      let pw = -m_ivdd * $vddv * 1000
      set pwzero = $&pw
      let dev = abs(v(xcp.dummy) - v(cpp))
      meas tran m_dev max dev from=43n to=53n
      let devmv = m_dev * 1000
      set devzero = $&devmv
    end
  end

  * gain and offset near zero width
  let gainua = ($qplus - $qminus) / 40 * 1000
  let off = -$qzero / gainua * 1000
  if $vpreset eq $vmidv
    echo "qnet_dw0ps_cycle4_fc = $qzero4"
    echo "power_mw = $pwzero"
    echo "dummy_dev_mv = $devzero"
    echo "q_gain_ua = $&gainua"
    echo "q_offset_fc = $qzero"
    echo "q_offset_ps = $&off"
  else
    echo "q_gain_cp{$vpreset}v_ua = $&gainua"
    echo "q_offset_cp{$vpreset}v_fc = $qzero"
    echo "q_offset_cp{$vpreset}v_ps = $&off"
  end
end

* HOLD during switching, UP leading by 1 ns
alter vpre dc = $vmidv
alter vhold dc = $vddv
alter @vup[pulse] = [ 0 $vddv 5n 50p 50p 1200p 10n ]
alter @vupb[pulse] = [ $vddv 0 5n 50p 50p 1200p 10n ]
alter @vdn[pulse] = [ 0 $vddv 6n 50p 50p 200p 10n ]
alter @vdnb[pulse] = [ $vddv 0 6n 50p 50p 200p 10n ]
tran 2p 55n 0 10p
meas tran m_qh integ i(vsense) from=43n to=53n
let qh = m_qh * 1e15
echo "qnet_hold_fc = $&qh"
.endc
.end
