osage-pulse pulse pair at the 4 ns setting, analog macro

* code 0, VSET for 4.0 ns at tt
.param vset=0.356 r1=0 r0=0 wen=60n tb=105.3n tstop=175n
.include benches/macro_pair.inc
.end
