osage-pulse core law: ramp sweep of the core alone

* Each case holds its own vref, ptat, vbota and gcore at one VSET and one finger state, the
* groups driven by the bench. The ramp is swept from VAPEX down in DC, so the core's
* Gaussian is traced against VTRI; sigma in volts over VSET/3 is the law ratio r, since a
* ramp of any slope maps it to time. It reads only node voltages, so it runs on the
* extracted core as well; benches/coreprobe.sp reads the schematic core's devices.
.include benches/lawcase.inc

VDD vdda 0 {vdd}
VX xsw 0 dc 0
Xlo0 xsw vdda lawcase vset=0.29 sl=0 sh=0
Xlo1 xsw vdda lawcase vset=0.29 sl=1 sh=0
Xlo2 xsw vdda lawcase vset=0.29 sl=1 sh=1
Xmid0 xsw vdda lawcase vset=0.36 sl=0 sh=0
Xmid1 xsw vdda lawcase vset=0.36 sl=1 sh=0
Xmid2 xsw vdda lawcase vset=0.36 sl=1 sh=1
Xhi0 xsw vdda lawcase vset=0.44 sl=0 sh=0
Xhi1 xsw vdda lawcase vset=0.44 sl=1 sh=0
Xhi2 xsw vdda lawcase vset=0.44 sl=1 sh=1

.options method=gear
.control
set num_threads=1
dc VX 0 0.7 0.002
let x = v(xsw)
let rmin = 100
let rmax = 0
let bmax = 0
let vrest_min = 10
let rest_sig_min = 100

* fit ln g = a - x^2/(2 sv^2), weighted by g^2, over x < 3 sv
let g = v(xlo0.vgref) - v(xlo0.vg)
let vset = v(xlo0.vset)[0]
let g0 = g[0]
let gp = g*(g gt 1e-6*g0) + 1e-6*g0*(g le 1e-6*g0)
let lg = ln(gp/g0)
let sv = vset/3
repeat 6
  let m = x le 3*sv
  let w = m*gp*gp
  let s0 = mean(w)
  let s2 = mean(w*x*x)
  let s4 = mean(w*x*x*x*x)
  let t0 = mean(w*lg)
  let t2 = mean(w*x*x*lg)
  let cc = (s0*t2 - s2*t0)/(s0*s4 - s2*s2)
  let sv = sqrt(-0.5/cc)
end
let r_lo0 = 3*sv/vset
* overdrive from the sqrt-extrapolated threshold of one finger
let ut = 8.617e-5*(v(xlo0.tk)[0]+273.15)
let i1 = abs(v.xlo0.vp1#branch[0])
let i2 = abs(v.xlo0.vp2#branch[0])
let vbv = v(xlo0.vb)[0]
let vt = (vbv*sqrt(i2) - (vbv-0.05)*sqrt(i1))/(sqrt(i2)-sqrt(i1))
let vov_ut_lo0 = (vbv - vt)/ut
* b: the follower's error between the peak and 1 sigma, in Ut
let e = v(xlo0.xg.xs) - v(xlo0.xg.xr) - v(xlo0.xg.ts)
let ssv = sv
meas dc e1_lo0 find e at=ssv
let b_lo0 = abs(e1_lo0 - e[0])/ut
let xr = v(xlo0.vapex)[0] - v(xlo0.vrest)[0]
meas dc gr_lo0 find g at=xr
meas dc ts_rest_lo0 find v(xlo0.xg.ts) at=xr
let rest_pct_lo0 = 100*gr_lo0/g0
let rest_sigma_lo0 = xr/sv
let vrest_lo0 = v(xlo0.vrest)[0]
let vbl_margin_lo0 = v(vdda)[0] - v(xlo0.vbl)[0]
echo "r_lo0 = $&r_lo0"
echo "vov_ut_lo0 = $&vov_ut_lo0"
echo "b_lo0 = $&b_lo0"
echo "ts_rest_lo0_v = $&ts_rest_lo0"
echo "rest_pct_lo0 = $&rest_pct_lo0"
echo "rest_sigma_lo0 = $&rest_sigma_lo0"
echo "vrest_lo0_v = $&vrest_lo0"
echo "vbl_margin_lo0_v = $&vbl_margin_lo0"
if r_lo0 < rmin
  let rmin = r_lo0
end
if r_lo0 > rmax
  let rmax = r_lo0
end
if b_lo0 > bmax
  let bmax = b_lo0
end
if vrest_lo0 < vrest_min
  let vrest_min = vrest_lo0
end
if rest_sigma_lo0 < rest_sig_min
  let rest_sig_min = rest_sigma_lo0
end

* fit ln g = a - x^2/(2 sv^2), weighted by g^2, over x < 3 sv
let g = v(xlo1.vgref) - v(xlo1.vg)
let vset = v(xlo1.vset)[0]
let g0 = g[0]
let gp = g*(g gt 1e-6*g0) + 1e-6*g0*(g le 1e-6*g0)
let lg = ln(gp/g0)
let sv = vset/3
repeat 6
  let m = x le 3*sv
  let w = m*gp*gp
  let s0 = mean(w)
  let s2 = mean(w*x*x)
  let s4 = mean(w*x*x*x*x)
  let t0 = mean(w*lg)
  let t2 = mean(w*x*x*lg)
  let cc = (s0*t2 - s2*t0)/(s0*s4 - s2*s2)
  let sv = sqrt(-0.5/cc)
end
let r_lo1 = 3*sv/vset
* overdrive from the sqrt-extrapolated threshold of one finger
let ut = 8.617e-5*(v(xlo1.tk)[0]+273.15)
let i1 = abs(v.xlo1.vp1#branch[0])
let i2 = abs(v.xlo1.vp2#branch[0])
let vbv = v(xlo1.vb)[0]
let vt = (vbv*sqrt(i2) - (vbv-0.05)*sqrt(i1))/(sqrt(i2)-sqrt(i1))
let vov_ut_lo1 = (vbv - vt)/ut
* b: the follower's error between the peak and 1 sigma, in Ut
let e = v(xlo1.xg.xs) - v(xlo1.xg.xr) - v(xlo1.xg.ts)
let ssv = sv
meas dc e1_lo1 find e at=ssv
let b_lo1 = abs(e1_lo1 - e[0])/ut
let xr = v(xlo1.vapex)[0] - v(xlo1.vrest)[0]
meas dc gr_lo1 find g at=xr
meas dc ts_rest_lo1 find v(xlo1.xg.ts) at=xr
let rest_pct_lo1 = 100*gr_lo1/g0
let rest_sigma_lo1 = xr/sv
let vrest_lo1 = v(xlo1.vrest)[0]
let vbl_margin_lo1 = v(vdda)[0] - v(xlo1.vbl)[0]
echo "r_lo1 = $&r_lo1"
echo "vov_ut_lo1 = $&vov_ut_lo1"
echo "b_lo1 = $&b_lo1"
echo "ts_rest_lo1_v = $&ts_rest_lo1"
echo "rest_pct_lo1 = $&rest_pct_lo1"
echo "rest_sigma_lo1 = $&rest_sigma_lo1"
echo "vrest_lo1_v = $&vrest_lo1"
echo "vbl_margin_lo1_v = $&vbl_margin_lo1"
if r_lo1 < rmin
  let rmin = r_lo1
end
if r_lo1 > rmax
  let rmax = r_lo1
end
if b_lo1 > bmax
  let bmax = b_lo1
end
if vrest_lo1 < vrest_min
  let vrest_min = vrest_lo1
end
if rest_sigma_lo1 < rest_sig_min
  let rest_sig_min = rest_sigma_lo1
end

* fit ln g = a - x^2/(2 sv^2), weighted by g^2, over x < 3 sv
let g = v(xlo2.vgref) - v(xlo2.vg)
let vset = v(xlo2.vset)[0]
let g0 = g[0]
let gp = g*(g gt 1e-6*g0) + 1e-6*g0*(g le 1e-6*g0)
let lg = ln(gp/g0)
let sv = vset/3
repeat 6
  let m = x le 3*sv
  let w = m*gp*gp
  let s0 = mean(w)
  let s2 = mean(w*x*x)
  let s4 = mean(w*x*x*x*x)
  let t0 = mean(w*lg)
  let t2 = mean(w*x*x*lg)
  let cc = (s0*t2 - s2*t0)/(s0*s4 - s2*s2)
  let sv = sqrt(-0.5/cc)
end
let r_lo2 = 3*sv/vset
* overdrive from the sqrt-extrapolated threshold of one finger
let ut = 8.617e-5*(v(xlo2.tk)[0]+273.15)
let i1 = abs(v.xlo2.vp1#branch[0])
let i2 = abs(v.xlo2.vp2#branch[0])
let vbv = v(xlo2.vb)[0]
let vt = (vbv*sqrt(i2) - (vbv-0.05)*sqrt(i1))/(sqrt(i2)-sqrt(i1))
let vov_ut_lo2 = (vbv - vt)/ut
* b: the follower's error between the peak and 1 sigma, in Ut
let e = v(xlo2.xg.xs) - v(xlo2.xg.xr) - v(xlo2.xg.ts)
let ssv = sv
meas dc e1_lo2 find e at=ssv
let b_lo2 = abs(e1_lo2 - e[0])/ut
let xr = v(xlo2.vapex)[0] - v(xlo2.vrest)[0]
meas dc gr_lo2 find g at=xr
meas dc ts_rest_lo2 find v(xlo2.xg.ts) at=xr
let rest_pct_lo2 = 100*gr_lo2/g0
let rest_sigma_lo2 = xr/sv
let vrest_lo2 = v(xlo2.vrest)[0]
let vbl_margin_lo2 = v(vdda)[0] - v(xlo2.vbl)[0]
echo "r_lo2 = $&r_lo2"
echo "vov_ut_lo2 = $&vov_ut_lo2"
echo "b_lo2 = $&b_lo2"
echo "ts_rest_lo2_v = $&ts_rest_lo2"
echo "rest_pct_lo2 = $&rest_pct_lo2"
echo "rest_sigma_lo2 = $&rest_sigma_lo2"
echo "vrest_lo2_v = $&vrest_lo2"
echo "vbl_margin_lo2_v = $&vbl_margin_lo2"
if r_lo2 < rmin
  let rmin = r_lo2
end
if r_lo2 > rmax
  let rmax = r_lo2
end
if b_lo2 > bmax
  let bmax = b_lo2
end
if vrest_lo2 < vrest_min
  let vrest_min = vrest_lo2
end
if rest_sigma_lo2 < rest_sig_min
  let rest_sig_min = rest_sigma_lo2
end

* fit ln g = a - x^2/(2 sv^2), weighted by g^2, over x < 3 sv
let g = v(xmid0.vgref) - v(xmid0.vg)
let vset = v(xmid0.vset)[0]
let g0 = g[0]
let gp = g*(g gt 1e-6*g0) + 1e-6*g0*(g le 1e-6*g0)
let lg = ln(gp/g0)
let sv = vset/3
repeat 6
  let m = x le 3*sv
  let w = m*gp*gp
  let s0 = mean(w)
  let s2 = mean(w*x*x)
  let s4 = mean(w*x*x*x*x)
  let t0 = mean(w*lg)
  let t2 = mean(w*x*x*lg)
  let cc = (s0*t2 - s2*t0)/(s0*s4 - s2*s2)
  let sv = sqrt(-0.5/cc)
end
let r_mid0 = 3*sv/vset
* overdrive from the sqrt-extrapolated threshold of one finger
let ut = 8.617e-5*(v(xmid0.tk)[0]+273.15)
let i1 = abs(v.xmid0.vp1#branch[0])
let i2 = abs(v.xmid0.vp2#branch[0])
let vbv = v(xmid0.vb)[0]
let vt = (vbv*sqrt(i2) - (vbv-0.05)*sqrt(i1))/(sqrt(i2)-sqrt(i1))
let vov_ut_mid0 = (vbv - vt)/ut
* b: the follower's error between the peak and 1 sigma, in Ut
let e = v(xmid0.xg.xs) - v(xmid0.xg.xr) - v(xmid0.xg.ts)
let ssv = sv
meas dc e1_mid0 find e at=ssv
let b_mid0 = abs(e1_mid0 - e[0])/ut
let xr = v(xmid0.vapex)[0] - v(xmid0.vrest)[0]
meas dc gr_mid0 find g at=xr
meas dc ts_rest_mid0 find v(xmid0.xg.ts) at=xr
let rest_pct_mid0 = 100*gr_mid0/g0
let rest_sigma_mid0 = xr/sv
let vrest_mid0 = v(xmid0.vrest)[0]
let vbl_margin_mid0 = v(vdda)[0] - v(xmid0.vbl)[0]
echo "r_mid0 = $&r_mid0"
echo "vov_ut_mid0 = $&vov_ut_mid0"
echo "b_mid0 = $&b_mid0"
echo "ts_rest_mid0_v = $&ts_rest_mid0"
echo "rest_pct_mid0 = $&rest_pct_mid0"
echo "rest_sigma_mid0 = $&rest_sigma_mid0"
echo "vrest_mid0_v = $&vrest_mid0"
echo "vbl_margin_mid0_v = $&vbl_margin_mid0"
if r_mid0 < rmin
  let rmin = r_mid0
end
if r_mid0 > rmax
  let rmax = r_mid0
end
if b_mid0 > bmax
  let bmax = b_mid0
end
if vrest_mid0 < vrest_min
  let vrest_min = vrest_mid0
end
if rest_sigma_mid0 < rest_sig_min
  let rest_sig_min = rest_sigma_mid0
end

* fit ln g = a - x^2/(2 sv^2), weighted by g^2, over x < 3 sv
let g = v(xmid1.vgref) - v(xmid1.vg)
let vset = v(xmid1.vset)[0]
let g0 = g[0]
let gp = g*(g gt 1e-6*g0) + 1e-6*g0*(g le 1e-6*g0)
let lg = ln(gp/g0)
let sv = vset/3
repeat 6
  let m = x le 3*sv
  let w = m*gp*gp
  let s0 = mean(w)
  let s2 = mean(w*x*x)
  let s4 = mean(w*x*x*x*x)
  let t0 = mean(w*lg)
  let t2 = mean(w*x*x*lg)
  let cc = (s0*t2 - s2*t0)/(s0*s4 - s2*s2)
  let sv = sqrt(-0.5/cc)
end
let r_mid1 = 3*sv/vset
* overdrive from the sqrt-extrapolated threshold of one finger
let ut = 8.617e-5*(v(xmid1.tk)[0]+273.15)
let i1 = abs(v.xmid1.vp1#branch[0])
let i2 = abs(v.xmid1.vp2#branch[0])
let vbv = v(xmid1.vb)[0]
let vt = (vbv*sqrt(i2) - (vbv-0.05)*sqrt(i1))/(sqrt(i2)-sqrt(i1))
let vov_ut_mid1 = (vbv - vt)/ut
* b: the follower's error between the peak and 1 sigma, in Ut
let e = v(xmid1.xg.xs) - v(xmid1.xg.xr) - v(xmid1.xg.ts)
let ssv = sv
meas dc e1_mid1 find e at=ssv
let b_mid1 = abs(e1_mid1 - e[0])/ut
let xr = v(xmid1.vapex)[0] - v(xmid1.vrest)[0]
meas dc gr_mid1 find g at=xr
meas dc ts_rest_mid1 find v(xmid1.xg.ts) at=xr
let rest_pct_mid1 = 100*gr_mid1/g0
let rest_sigma_mid1 = xr/sv
let vrest_mid1 = v(xmid1.vrest)[0]
let vbl_margin_mid1 = v(vdda)[0] - v(xmid1.vbl)[0]
echo "r_mid1 = $&r_mid1"
echo "vov_ut_mid1 = $&vov_ut_mid1"
echo "b_mid1 = $&b_mid1"
echo "ts_rest_mid1_v = $&ts_rest_mid1"
echo "rest_pct_mid1 = $&rest_pct_mid1"
echo "rest_sigma_mid1 = $&rest_sigma_mid1"
echo "vrest_mid1_v = $&vrest_mid1"
echo "vbl_margin_mid1_v = $&vbl_margin_mid1"
if r_mid1 < rmin
  let rmin = r_mid1
end
if r_mid1 > rmax
  let rmax = r_mid1
end
if b_mid1 > bmax
  let bmax = b_mid1
end
if vrest_mid1 < vrest_min
  let vrest_min = vrest_mid1
end
if rest_sigma_mid1 < rest_sig_min
  let rest_sig_min = rest_sigma_mid1
end

* fit ln g = a - x^2/(2 sv^2), weighted by g^2, over x < 3 sv
let g = v(xmid2.vgref) - v(xmid2.vg)
let vset = v(xmid2.vset)[0]
let g0 = g[0]
let gp = g*(g gt 1e-6*g0) + 1e-6*g0*(g le 1e-6*g0)
let lg = ln(gp/g0)
let sv = vset/3
repeat 6
  let m = x le 3*sv
  let w = m*gp*gp
  let s0 = mean(w)
  let s2 = mean(w*x*x)
  let s4 = mean(w*x*x*x*x)
  let t0 = mean(w*lg)
  let t2 = mean(w*x*x*lg)
  let cc = (s0*t2 - s2*t0)/(s0*s4 - s2*s2)
  let sv = sqrt(-0.5/cc)
end
let r_mid2 = 3*sv/vset
* overdrive from the sqrt-extrapolated threshold of one finger
let ut = 8.617e-5*(v(xmid2.tk)[0]+273.15)
let i1 = abs(v.xmid2.vp1#branch[0])
let i2 = abs(v.xmid2.vp2#branch[0])
let vbv = v(xmid2.vb)[0]
let vt = (vbv*sqrt(i2) - (vbv-0.05)*sqrt(i1))/(sqrt(i2)-sqrt(i1))
let vov_ut_mid2 = (vbv - vt)/ut
* b: the follower's error between the peak and 1 sigma, in Ut
let e = v(xmid2.xg.xs) - v(xmid2.xg.xr) - v(xmid2.xg.ts)
let ssv = sv
meas dc e1_mid2 find e at=ssv
let b_mid2 = abs(e1_mid2 - e[0])/ut
let xr = v(xmid2.vapex)[0] - v(xmid2.vrest)[0]
meas dc gr_mid2 find g at=xr
meas dc ts_rest_mid2 find v(xmid2.xg.ts) at=xr
let rest_pct_mid2 = 100*gr_mid2/g0
let rest_sigma_mid2 = xr/sv
let vrest_mid2 = v(xmid2.vrest)[0]
let vbl_margin_mid2 = v(vdda)[0] - v(xmid2.vbl)[0]
echo "r_mid2 = $&r_mid2"
echo "vov_ut_mid2 = $&vov_ut_mid2"
echo "b_mid2 = $&b_mid2"
echo "ts_rest_mid2_v = $&ts_rest_mid2"
echo "rest_pct_mid2 = $&rest_pct_mid2"
echo "rest_sigma_mid2 = $&rest_sigma_mid2"
echo "vrest_mid2_v = $&vrest_mid2"
echo "vbl_margin_mid2_v = $&vbl_margin_mid2"
if r_mid2 < rmin
  let rmin = r_mid2
end
if r_mid2 > rmax
  let rmax = r_mid2
end
if b_mid2 > bmax
  let bmax = b_mid2
end
if vrest_mid2 < vrest_min
  let vrest_min = vrest_mid2
end
if rest_sigma_mid2 < rest_sig_min
  let rest_sig_min = rest_sigma_mid2
end

* fit ln g = a - x^2/(2 sv^2), weighted by g^2, over x < 3 sv
let g = v(xhi0.vgref) - v(xhi0.vg)
let vset = v(xhi0.vset)[0]
let g0 = g[0]
let gp = g*(g gt 1e-6*g0) + 1e-6*g0*(g le 1e-6*g0)
let lg = ln(gp/g0)
let sv = vset/3
repeat 6
  let m = x le 3*sv
  let w = m*gp*gp
  let s0 = mean(w)
  let s2 = mean(w*x*x)
  let s4 = mean(w*x*x*x*x)
  let t0 = mean(w*lg)
  let t2 = mean(w*x*x*lg)
  let cc = (s0*t2 - s2*t0)/(s0*s4 - s2*s2)
  let sv = sqrt(-0.5/cc)
end
let r_hi0 = 3*sv/vset
* overdrive from the sqrt-extrapolated threshold of one finger
let ut = 8.617e-5*(v(xhi0.tk)[0]+273.15)
let i1 = abs(v.xhi0.vp1#branch[0])
let i2 = abs(v.xhi0.vp2#branch[0])
let vbv = v(xhi0.vb)[0]
let vt = (vbv*sqrt(i2) - (vbv-0.05)*sqrt(i1))/(sqrt(i2)-sqrt(i1))
let vov_ut_hi0 = (vbv - vt)/ut
* b: the follower's error between the peak and 1 sigma, in Ut
let e = v(xhi0.xg.xs) - v(xhi0.xg.xr) - v(xhi0.xg.ts)
let ssv = sv
meas dc e1_hi0 find e at=ssv
let b_hi0 = abs(e1_hi0 - e[0])/ut
let xr = v(xhi0.vapex)[0] - v(xhi0.vrest)[0]
meas dc gr_hi0 find g at=xr
meas dc ts_rest_hi0 find v(xhi0.xg.ts) at=xr
let rest_pct_hi0 = 100*gr_hi0/g0
let rest_sigma_hi0 = xr/sv
let vrest_hi0 = v(xhi0.vrest)[0]
let vbl_margin_hi0 = v(vdda)[0] - v(xhi0.vbl)[0]
echo "r_hi0 = $&r_hi0"
echo "vov_ut_hi0 = $&vov_ut_hi0"
echo "b_hi0 = $&b_hi0"
echo "ts_rest_hi0_v = $&ts_rest_hi0"
echo "rest_pct_hi0 = $&rest_pct_hi0"
echo "rest_sigma_hi0 = $&rest_sigma_hi0"
echo "vrest_hi0_v = $&vrest_hi0"
echo "vbl_margin_hi0_v = $&vbl_margin_hi0"
if r_hi0 < rmin
  let rmin = r_hi0
end
if r_hi0 > rmax
  let rmax = r_hi0
end
if b_hi0 > bmax
  let bmax = b_hi0
end
if vrest_hi0 < vrest_min
  let vrest_min = vrest_hi0
end
if rest_sigma_hi0 < rest_sig_min
  let rest_sig_min = rest_sigma_hi0
end

* fit ln g = a - x^2/(2 sv^2), weighted by g^2, over x < 3 sv
let g = v(xhi1.vgref) - v(xhi1.vg)
let vset = v(xhi1.vset)[0]
let g0 = g[0]
let gp = g*(g gt 1e-6*g0) + 1e-6*g0*(g le 1e-6*g0)
let lg = ln(gp/g0)
let sv = vset/3
repeat 6
  let m = x le 3*sv
  let w = m*gp*gp
  let s0 = mean(w)
  let s2 = mean(w*x*x)
  let s4 = mean(w*x*x*x*x)
  let t0 = mean(w*lg)
  let t2 = mean(w*x*x*lg)
  let cc = (s0*t2 - s2*t0)/(s0*s4 - s2*s2)
  let sv = sqrt(-0.5/cc)
end
let r_hi1 = 3*sv/vset
* overdrive from the sqrt-extrapolated threshold of one finger
let ut = 8.617e-5*(v(xhi1.tk)[0]+273.15)
let i1 = abs(v.xhi1.vp1#branch[0])
let i2 = abs(v.xhi1.vp2#branch[0])
let vbv = v(xhi1.vb)[0]
let vt = (vbv*sqrt(i2) - (vbv-0.05)*sqrt(i1))/(sqrt(i2)-sqrt(i1))
let vov_ut_hi1 = (vbv - vt)/ut
* b: the follower's error between the peak and 1 sigma, in Ut
let e = v(xhi1.xg.xs) - v(xhi1.xg.xr) - v(xhi1.xg.ts)
let ssv = sv
meas dc e1_hi1 find e at=ssv
let b_hi1 = abs(e1_hi1 - e[0])/ut
let xr = v(xhi1.vapex)[0] - v(xhi1.vrest)[0]
meas dc gr_hi1 find g at=xr
meas dc ts_rest_hi1 find v(xhi1.xg.ts) at=xr
let rest_pct_hi1 = 100*gr_hi1/g0
let rest_sigma_hi1 = xr/sv
let vrest_hi1 = v(xhi1.vrest)[0]
let vbl_margin_hi1 = v(vdda)[0] - v(xhi1.vbl)[0]
echo "r_hi1 = $&r_hi1"
echo "vov_ut_hi1 = $&vov_ut_hi1"
echo "b_hi1 = $&b_hi1"
echo "ts_rest_hi1_v = $&ts_rest_hi1"
echo "rest_pct_hi1 = $&rest_pct_hi1"
echo "rest_sigma_hi1 = $&rest_sigma_hi1"
echo "vrest_hi1_v = $&vrest_hi1"
echo "vbl_margin_hi1_v = $&vbl_margin_hi1"
if r_hi1 < rmin
  let rmin = r_hi1
end
if r_hi1 > rmax
  let rmax = r_hi1
end
if b_hi1 > bmax
  let bmax = b_hi1
end
if vrest_hi1 < vrest_min
  let vrest_min = vrest_hi1
end
if rest_sigma_hi1 < rest_sig_min
  let rest_sig_min = rest_sigma_hi1
end

* fit ln g = a - x^2/(2 sv^2), weighted by g^2, over x < 3 sv
let g = v(xhi2.vgref) - v(xhi2.vg)
let vset = v(xhi2.vset)[0]
let g0 = g[0]
let gp = g*(g gt 1e-6*g0) + 1e-6*g0*(g le 1e-6*g0)
let lg = ln(gp/g0)
let sv = vset/3
repeat 6
  let m = x le 3*sv
  let w = m*gp*gp
  let s0 = mean(w)
  let s2 = mean(w*x*x)
  let s4 = mean(w*x*x*x*x)
  let t0 = mean(w*lg)
  let t2 = mean(w*x*x*lg)
  let cc = (s0*t2 - s2*t0)/(s0*s4 - s2*s2)
  let sv = sqrt(-0.5/cc)
end
let r_hi2 = 3*sv/vset
* overdrive from the sqrt-extrapolated threshold of one finger
let ut = 8.617e-5*(v(xhi2.tk)[0]+273.15)
let i1 = abs(v.xhi2.vp1#branch[0])
let i2 = abs(v.xhi2.vp2#branch[0])
let vbv = v(xhi2.vb)[0]
let vt = (vbv*sqrt(i2) - (vbv-0.05)*sqrt(i1))/(sqrt(i2)-sqrt(i1))
let vov_ut_hi2 = (vbv - vt)/ut
* b: the follower's error between the peak and 1 sigma, in Ut
let e = v(xhi2.xg.xs) - v(xhi2.xg.xr) - v(xhi2.xg.ts)
let ssv = sv
meas dc e1_hi2 find e at=ssv
let b_hi2 = abs(e1_hi2 - e[0])/ut
let xr = v(xhi2.vapex)[0] - v(xhi2.vrest)[0]
meas dc gr_hi2 find g at=xr
meas dc ts_rest_hi2 find v(xhi2.xg.ts) at=xr
let rest_pct_hi2 = 100*gr_hi2/g0
let rest_sigma_hi2 = xr/sv
let vrest_hi2 = v(xhi2.vrest)[0]
let vbl_margin_hi2 = v(vdda)[0] - v(xhi2.vbl)[0]
echo "r_hi2 = $&r_hi2"
echo "vov_ut_hi2 = $&vov_ut_hi2"
echo "b_hi2 = $&b_hi2"
echo "ts_rest_hi2_v = $&ts_rest_hi2"
echo "rest_pct_hi2 = $&rest_pct_hi2"
echo "rest_sigma_hi2 = $&rest_sigma_hi2"
echo "vrest_hi2_v = $&vrest_hi2"
echo "vbl_margin_hi2_v = $&vbl_margin_hi2"
if r_hi2 < rmin
  let rmin = r_hi2
end
if r_hi2 > rmax
  let rmax = r_hi2
end
if b_hi2 > bmax
  let bmax = b_hi2
end
if vrest_hi2 < vrest_min
  let vrest_min = vrest_hi2
end
if rest_sigma_hi2 < rest_sig_min
  let rest_sig_min = rest_sigma_hi2
end

* finger state at the mid setting, from the thresholds at this corner
let thl = v(xmid0.isegl)[0]
let thh = v(xmid0.isegh)[0]
let state = (0.36 gt thl) + (0.36 gt thh)
let r_mid = r_mid0*(state eq 0) + r_mid1*(state eq 1) + r_mid2*(state eq 2)
echo "seg_low_threshold_v = $&thl"
echo "seg_high_threshold_v = $&thh"
echo "mid_state = $&state"
echo "r_mid = $&r_mid"
echo "r_min = $&rmin"
echo "r_max = $&rmax"
echo "b_max = $&bmax"
echo "vrest_min_v = $&vrest_min"
echo "rest_sigma_min = $&rest_sig_min"

.endc
.end
