* cascoded bias distribution
.subckt bias iref en ib_ota ib_cmfb ib_dac vdd vss

* enable inverter
xmeninvn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmeninvp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* NMOS reference
* The rppd drop holds every mirror's Vds above its Vdsat, so no separate cascode branch is needed.
* The reference cascode leaves saturation at tt and hot, because its Vds and the mirror's add up
* to the mirror's Vgs. xnref then sits up to 70 mV below the output mirrors' drains, and every
* output carries up to 2% more than iref (ff_hot).
xrn iref vn vss rppd w=0.5u l=40u b=0
* wide and short: low Vgs leaves room under the DAC diode
xmnrefc vn iref xnref vss sg13_lv_nmos w=24u l=0.5u ng=6
* gm/ID 12, L 8u: matching and flicker
xmnref xnref vn vss vss sg13_lv_nmos w=24u l=8u ng=6

* PMOS reference
xmnpc vcp iref xnp vss sg13_lv_nmos w=24u l=0.5u ng=6
xmnp xnp vn vss vss sg13_lv_nmos w=24u l=8u ng=6
* A short xrp keeps vcp high enough for xmnpc at 1.08 V and hot, and the wide
* cascodes then still leave the PMOS mirror in saturation at ff_hot.
xrp vp vcp vss rppd w=0.5u l=23u b=0
* low Vsg for compliance up to 0.6 V at 1.08 V
xmpprefc vp vcp xpref vdd sg13_lv_pmos w=96u l=1u ng=24
* gm/ID 12, L 2u: matching
xmppref xpref vp vdd vdd sg13_lv_pmos w=24u l=2u ng=6

* sources into the core
xmpotac ib_ota vcp xpota vdd sg13_lv_pmos w=96u l=1u ng=24
xmpota xpota vp vdd vdd sg13_lv_pmos w=24u l=2u ng=6
xmpcmfbc ib_cmfb vcp xpcmfb vdd sg13_lv_pmos w=96u l=1u ng=24
xmpcmfb xpcmfb vp vdd vdd sg13_lv_pmos w=24u l=2u ng=6

* sink from the DAC diode
xmndacc ib_dac iref xndac vss sg13_lv_nmos w=24u l=0.5u ng=6
xmndac xndac vn vss vss sg13_lv_nmos w=24u l=8u ng=6

* power-down pulls
* iref keeps flowing into the pin and is dumped to vss while en is low.
xmoffcn iref en_b vss vss sg13_lv_nmos w=1u l=0.13u
xmoffn vn en_b vss vss sg13_lv_nmos w=1u l=0.13u
xmoffcp vcp en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoffp vp en vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bias
