osage-pulse sigma at the mid setting under mismatch, analog macro

* the sigma_mid deck at the corner's own temperature, for the fixed-seed mismatch run
.include benches/sigma_mid.inc
.end
