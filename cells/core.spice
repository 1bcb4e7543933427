* OTA core: amplifier, CM loop and feedback network
* outp and outn are the OTA's own outputs; fbp and fbn carry the feedback network and the
* CM sense. The channel joins each pair, so a loop-break bench can open the loop at the pins.
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/fbnet.spice

.subckt core inp inn outp outn fbp fbn ib_ota ib_cmfb en trim4 trim3 trim2 trim1 trim0 vdd vss
xota inp inn outp outn loadgate startup ib_ota en vdd vss ota
xcmfb fbp fbn loadgate startup ib_cmfb en vdd vss cmfb
xfb inp inn fbp fbn trim4 trim3 trim2 trim1 trim0 vss fbnet
* antenna diode on en, the kit's dpantenna (cathode on the NWell at vdd)
xantenna_en en vdd dpantenna w=0.78u l=0.78u
.ends core
