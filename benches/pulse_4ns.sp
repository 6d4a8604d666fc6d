osage-pulse pulse pair at the 4 ns setting

* code 0, VSET for 4.0 ns at tt
.param vset=0.305 r1=0 r0=0
.include benches/pulse_pair.inc
.end
