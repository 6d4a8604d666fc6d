osage-pulse sigma at the mid setting, analog macro

.include benches/sigma_mid.inc
.end
