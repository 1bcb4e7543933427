ORIT channel loop gain, differential and common mode

.include benches/lib/loop.spice
