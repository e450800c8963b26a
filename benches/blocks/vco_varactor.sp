* Varactor C-V at 2.4 GHz
.include {header}

.param vgate=0

* gate sweep source with the AC drive
VGATE gate 0 dc {vgate} ac 1
VWELL well 0 dc 0.85

* source and drain on the well, then on VSS
XTIED well gate well well sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
VGATE2 gate2 0 dc {vgate} ac 1
XGROUNDED 0 gate2 0 well sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

.control
set noaskquit
let step = 0
while step < 19
  let level = step*0.1
  alterparam vgate = $&level
  reset
  ac lin 1 2.4e9 2.4e9
  let tied = imag(-i(VGATE))/(2*pi*2.4e9)*1e15
  let grounded = imag(-i(VGATE2))/(2*pi*2.4e9)*1e15
  let vgb_mv = (level - 0.85)*1000
  echo "vgb_mv = $&vgb_mv tied_ff = $&tied grounded_ff = $&grounded"
  let step = step + 1
end
quit 0
.endc
.end
