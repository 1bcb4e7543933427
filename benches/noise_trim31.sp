ORIT channel input-referred noise at trim code 31

.include benches/lib/noise.spice
.param trim=31
