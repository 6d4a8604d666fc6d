* The core's follower, copied for the rest clamp's loop bench

* The follower (gfollow in ip/gcore.spice) and, in the case that includes this file, the
* devices on the triode node are written out at the core's sizes, so that the copy stands
* whether the core is its schematic or its extracted layout; tests/test_loops_copy.py holds
* them equal to ip/gcore.spice
.subckt core_gfollow in out drain shunt nb vss
XMN drain nb vss vss sg13_lv_nmos w=128u l=4u ng=16
XMF drain in out out sg13_lv_pmos w=64u l=0.5u ng=8
XMS out shunt vss vss sg13_lv_nmos w=240u l=0.3u ng=24
XRZ drain dz vss rppd w=0.5u l=12u
XCD dz out cap_cmim w=15.2u l=15.2u
.ends
