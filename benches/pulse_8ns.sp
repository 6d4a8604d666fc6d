osage-pulse pulse pair at the 8 ns setting

* mid setting: code 2, VSET for 8.0 ns at tt
.param vset=0.311 r1=1 r0=0
.include benches/pulse_pair.inc
.end
