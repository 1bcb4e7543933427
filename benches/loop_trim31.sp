ORIT channel loop gain at trim code 31

.include benches/lib/loop.spice
.param trim=31
