ORIT channel input-referred noise

.include benches/lib/noise.spice
