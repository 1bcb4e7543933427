* feedback network and its transimpedance trim, both sides
.subckt fbnet inp inn outp outn trim4 trim3 trim2 trim1 trim0 vss

* Rf, two units per side
* 3.9% longer than the untrimmed 19.2u, so that code 16 keeps the untrimmed transimpedance
xrfp1 inp rfp vss rppd w=2u l=19.95u b=0
xrfp2 rfp outn vss rppd w=2u l=19.95u b=0
xrfn1 inn rfn vss rppd w=2u l=19.95u b=0
xrfn2 rfn outp vss rppd w=2u l=19.95u b=0

* trim branches
* A trim bit at 0 closes its branch and lowers the transimpedance. Every branch is made of equal
* 124 kOhm units (w 0.5u, twelve legs of 19.6u), so the binary ratios hold at every corner. Bits 4
* and 3 hang on the output, bits 2 to 0 on Rf's midpoint, where a branch counts a quarter: the
* step is a sixteenth of a unit's conductance, 0.5 uS or 0.25% of 1/Rf.
xtp4 outn tp4 vss rppd w=0.5u l=19.6u b=11
xtp3a outn tp3a vss rppd w=0.5u l=19.6u b=11
xtp3b tp3a tp3 vss rppd w=0.5u l=19.6u b=11
xtp2 rfp tp2 vss rppd w=0.5u l=19.6u b=11
xtp1a rfp tp1a vss rppd w=0.5u l=19.6u b=11
xtp1b tp1a tp1 vss rppd w=0.5u l=19.6u b=11
xtp0a rfp tp0a vss rppd w=0.5u l=19.6u b=11
xtp0b tp0a tp0b vss rppd w=0.5u l=19.6u b=11
xtp0c tp0b tp0c vss rppd w=0.5u l=19.6u b=11
xtp0d tp0c tp0 vss rppd w=0.5u l=19.6u b=11
xtn4 outp tn4 vss rppd w=0.5u l=19.6u b=11
xtn3a outp tn3a vss rppd w=0.5u l=19.6u b=11
xtn3b tn3a tn3 vss rppd w=0.5u l=19.6u b=11
xtn2 rfn tn2 vss rppd w=0.5u l=19.6u b=11
xtn1a rfn tn1a vss rppd w=0.5u l=19.6u b=11
xtn1b tn1a tn1 vss rppd w=0.5u l=19.6u b=11
xtn0a rfn tn0a vss rppd w=0.5u l=19.6u b=11
xtn0b tn0a tn0b vss rppd w=0.5u l=19.6u b=11
xtn0c tn0b tn0c vss rppd w=0.5u l=19.6u b=11
xtn0d tn0c tn0 vss rppd w=0.5u l=19.6u b=11

* trim switches at the virtual grounds
* PMOS in a well tied to its source: with no body effect the gate at 0 has about 0.6 V of Vsg at
* ss_cold, where an NMOS gated from vdd hardly turns on. 24u on one unit is about 0.6 kOhm at
* ss_cold (0.44%), and each switch is sized to its branch so that the ratios keep.
xsp4 tp4 trim4 inp inp sg13_lv_pmos w=24u l=0.13u ng=4
xsp3 tp3 trim3 inp inp sg13_lv_pmos w=12u l=0.13u ng=2
xsp2 tp2 trim2 inp inp sg13_lv_pmos w=24u l=0.13u ng=4
xsp1 tp1 trim1 inp inp sg13_lv_pmos w=12u l=0.13u ng=2
xsp0 tp0 trim0 inp inp sg13_lv_pmos w=6u l=0.13u ng=1
xsn4 tn4 trim4 inn inn sg13_lv_pmos w=24u l=0.13u ng=4
xsn3 tn3 trim3 inn inn sg13_lv_pmos w=12u l=0.13u ng=2
xsn2 tn2 trim2 inn inn sg13_lv_pmos w=24u l=0.13u ng=4
xsn1 tn1 trim1 inn inn sg13_lv_pmos w=12u l=0.13u ng=2
xsn0 tn0 trim0 inn inn sg13_lv_pmos w=6u l=0.13u ng=1

* Cf, four 5 pF units per side, top plate on the input
xcfp1 inp outn cap_cmim w=57.7u l=57.7u
xcfp2 inp outn cap_cmim w=57.7u l=57.7u
xcfp3 inp outn cap_cmim w=57.7u l=57.7u
xcfp4 inp outn cap_cmim w=57.7u l=57.7u
xcfn1 inn outp cap_cmim w=57.7u l=57.7u
xcfn2 inn outp cap_cmim w=57.7u l=57.7u
xcfn3 inn outp cap_cmim w=57.7u l=57.7u
xcfn4 inn outp cap_cmim w=57.7u l=57.7u
.ends fbnet
