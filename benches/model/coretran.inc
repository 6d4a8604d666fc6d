* osage-pulse model block run: the core's own response to a fast sharp triangle
* One law case at the mid VSET and the finger state the thresholds give there. The
* ramp is ideal (straight lines, a sharp apex) at the code-0 slope, so any widening
* against the DC law is the core's.
.include benches/lawcase.inc

VDD vdda 0 {vdd}
VX xsw 0 pwl(0 {xr} 5n {xr} {5n + xr / slope} 0 {5n + 2 * xr / slope} {xr})
Xc xsw vdda lawcase vset=0.36 sl={sl} sh={sh}

.csparam tstop={15n + 2 * xr / slope}

.control
set num_threads=1
save v(xc.vgref) v(xc.vg) v(xsw)
tran 10p $&tstop 0 20p
wrdata coretran.txt v(xc.vgref)-v(xc.vg) v(xsw)
.endc
