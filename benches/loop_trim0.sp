ORIT channel loop gain at trim code 0

.include benches/lib/loop.spice
.param trim=0
