Oscillator in its loop surroundings, run until its bias nodes settle
.include @{header}
.include @{netlist}

VDDA vdda 0 {vdd}
@{controls}

* CP from a source, so VTUNE sees R3 and C3 of the filter and the oscillator's own load
VCP cp 0 PWL(@{cp_wave})
Xfilter cp vtune hold vmid 0 loopfilter

* oscillator, its bias and its loads: the divider's first cell and the output buffer
Xbias vdda 0 ib_vco ib_div ib_buf ib_amp vmid bias
Xvco vdda 0 vtune b0 b1 b2 b3 tp tn ib_vco vco
Xcoil tp tn 0 coil
Xdiv vdda 0 tp tn modin pin modout divout ib_div div23_cml
RMODIN modin 0 1k
RPIN pin 0 1k
CDIVOUT divout 0 25f
CMODOUT modout 0 5f
Xbuf vdda 0 tp tn outp outn ib_buf cmlbuf
CLOAD outp outn 200f
RAMP ib_amp 0 40k

* start the tank with a short differential current pulse
ISTART tp tn PULSE(0 1m 10p 20p 20p 200p 1)

* coarse steps while the bias nodes settle, the kit's 50 a cycle in the windows
Nwindow vdda step_window_model
.model step_window_model step_window first_start=@{first_start} first_stop=@{first_stop}
+ second_start=@{second_start} second_stop=@{second_stop} finest=@{fine_step}

@{preset}
.option gminsteps=0

.control
@{osdi}
set filetype=binary
save @{saved}
tran @{coarse_step} @{stop} 0 @{coarse_step}
write @{raw}
rusage all
.endc
.end
