osage-pulse pulse pair at the 12 ns setting

* code 3, VSET for 12.0 ns at tt; one pulse per 200 ns symbol for the power row
.param vset=0.406 r1=1 r0=1 ts2=220n tstop=340n supply_power=1
* KLU at the low supply only: at ss_cold SPARSE took 29 minutes (the operating
* point from the transient fallback, then the record) against 6.5 with KLU, and at
* 1.2 V KLU's transient operating point failed ("timestep too small")
.param klu_below=1.1
.include benches/pulse_pair.inc
.end
