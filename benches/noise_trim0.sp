ORIT channel input-referred noise at trim code 0

.include benches/lib/noise.spice
.param trim=0
