* Stand-in for the split core of the loops bench (gcore_split), for the known-answer test of
* benches/loops/copies.inc (tests/test_loops_deck.py): each follower is a linear loop of two
* stages, each a gain of 10 with one pole, so that its margin is known in closed form. The
* test puts meas/loops.py's injection sources where the line "* injection" stands.
.subckt cparasitic a b c=1f
C1 a b {c}
.ends cparasitic

.subckt gcore_split VTRI VGR VB VBL SEGL SEGH VREP IBCORE VG VGREF VDDA VSS avs=0 ais=0 avr=0 air=0
* loads, so that every port has a path at DC
RIB IBCORE VDDA 10k
RREP VREP VSS 10k
RVG VG VSS 10k
RVGR VGREF VSS 10k
* the followers' outputs at the resting macro's levels, or off them by the test's shift
VXS XS VSS {xs + shift}
VXR XR VSS {xr}
* signal loop: DS to NS, +10 with a pole at fs1; NS to FDs, -10 with a pole at fs2
RDS DS VSS 10k
GS1 VSS NS DS VSS 1m
RS1 NS VSS 10k
CS1 NS VSS {1/(6.283185307*10k*fs1)}
GS2 FDs VSS NS VSS {gs2}
RS2 FDs VSS 10k
CS2 FDs VSS {1/(6.283185307*10k*fs2)}
* reference loop: the same from DR to FDr, poles at fr1 and fr2
RDR DR VSS 10k
GR1 VSS NR DR VSS 1m
RR1 NR VSS 10k
CR1 NR VSS {1/(6.283185307*10k*fr1)}
GR2 FDr VSS NR VSS 1m
RR2 FDr VSS 10k
CR2 FDr VSS {1/(6.283185307*10k*fr2)}
* injection
.ends gcore_split
