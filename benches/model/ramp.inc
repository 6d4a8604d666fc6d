* osage-pulse model block run: the triangle at every code
* Four ramps 110 ns apart at codes 0, 1, 2 and 3, each code set one clock before
* its TRIG as the sequencer does; trigen loaded as in its own bench.

* bias bank, idle outputs parked on the rails
VDDA vdda 0 {vdd}
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
Xbias ibias 0 0 ramp tailen ibtri ibref ibota ibcore ibs2d ibgil ibdrv vdda 0 bias
RPK1 ibota vdda 10k
RPK2 ibcore vdda 10k
RPK3 ibs2d 0 10k
RPK4 ibgil 0 10k
RPK5 ibdrv 0 10k

* references; the finger thresholds are not read here
VVSET vset_s 0 dc {vset}
RVSET vset_s vset 50
ISGL 0 isegl dc 1u
ISGH 0 isegh dc 1u
Xvref vset vapex vgr vrest segl segh isegl isegh ibref vdda 0 vref

Xtg trig rng1 rng0 rst_n vapex vrest vtri ramp done ibtri vdda 0 trigen

* loads: the core's four squarer units, the synchroniser on DONE, wire loads
XSQ1 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
XSQ2 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
XSQ3 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
XSQ4 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
VSQD sqd 0 dc 0.2
XWVT vtri 0 cparasitic c=20f
XWAP vapex 0 cparasitic c=10f
XWRS vrest 0 cparasitic c=10f
XWVG vgr 0 cparasitic c=10f
XWTR trig 0 cparasitic c=15f
XWR1 rng1 0 cparasitic c=15f
XWR0 rng0 0 cparasitic c=15f
XWDN done 0 cparasitic c=15f
XWRP ramp 0 cparasitic c=15f
CDN done 0 5f

* reset released at 2 ns; triggers at 45.3 + 110 k ns, one clock long
VRST rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
RRST rst_s rst_n 50
VTRIG trig_s 0 pulse(0 {vdd} 45.3n 0.1n 0.1n 9.9n 110n 4)
RTRIG trig_s trig 50

* codes 0, 1, 2, 3, each set at 35.3 + 110 k ns
VR1 r1_s 0 pwl(0 0 255.3n 0 255.4n {vdd})
RR1 r1_s rng1 50
VR0 r0_s 0 pwl(0 0 145.3n 0 145.4n {vdd} 255.3n {vdd} 255.4n 0 365.3n 0 365.4n {vdd})
RR0 r0_s rng0 50

.control
set num_threads=1
save v(vtri) v(trig) v(done) v(ramp) v(vapex) v(vrest)
tran 20p 485n 0 50p
wrdata ramp.txt v(vtri) v(trig) v(done) v(ramp) v(vapex) v(vrest)
.endc
