* two-stage Miller OTA, NMOS input
.subckt ota inp inn outp outn loadgate startup ib en vdd vss

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias mirror
* The series resistor lifts the ib pin by about 0.12 V, into the bias block's output compliance.
xrib ib biasgate vss rppd w=0.5u l=23u b=0
* Stacked units (upper 24u/1u over lower 6u/2u, 10 uA) keep the ratios independent of vdd and temperature.
xmbu biasgate biasgate ibmid vss sg13_lv_nmos w=24u l=1u ng=4
xmbl ibmid biasgate vss vss sg13_lv_nmos w=6u l=2u ng=1
* 18 units: tail headroom 0.2 V at ss_cold
xmtu tail biasgate tailmid vss sg13_lv_nmos w=432u l=1u ng=72
xmtl tailmid biasgate vss vss sg13_lv_nmos w=108u l=2u ng=18
* L 2u: plain mirrors of the bias, output resistance
xmsp outp biasgate vss vss sg13_lv_nmos w=108u l=2u ng=18
xmsn outn biasgate vss vss sg13_lv_nmos w=108u l=2u ng=18
* fixed-load reference, four units
* Its mismatch moves the output CM by about 20 mV per percent, so it gets area.
xmpru loadbias biasgate loadbiasmid vss sg13_lv_nmos w=96u l=1u ng=16
xmprl loadbiasmid biasgate vss vss sg13_lv_nmos w=24u l=2u ng=4

* input pair
* gm/ID 18, L 3u: gm1 1.6 mS, flicker knee near 40 kHz
xm1p stage1n inp tail vss sg13_lv_nmos w=240u l=3u ng=20
xm1n stage1p inn tail vss sg13_lv_nmos w=240u l=3u ng=20

* first-stage loads
* gm/ID 6, L 4u: low gm and flicker; five fixed fingers, four under the CM loop
xmbp loadbias loadbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmlfp stage1p loadbias vdd vdd sg13_lv_pmos w=50u l=4u ng=5
xmlfn stage1n loadbias vdd vdd sg13_lv_pmos w=50u l=4u ng=5
xmlcp stage1p loadgate vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmlcn stage1n loadgate vdd vdd sg13_lv_pmos w=40u l=4u ng=4

* second stage
* gm/ID 12, L 0.5u: gm2 2.7 mS at tt, 2.2 mS at ss_hot
xm2p outp stage1n vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16
xm2n outn stage1p vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16

* Miller compensation, 5 pF with 0.4 kOhm nulling resistor
xrzp stage1n millerp vss rppd w=2u l=3u b=0
xccp millerp outp cap_cmim w=57.7u l=57.7u
xrzn stage1p millern vss rppd w=2u l=3u b=0
xccn millern outn cap_cmim w=57.7u l=57.7u

* start-up pull-down
* Pulls the first-stage outputs low while the output CM is near ground, where the input pair is off.
* The pull is a mirror of the bias, so the first stage walks down instead of being grounded, which limits the overshoot.
xsup stage1n startup startp vss sg13_lv_nmos w=2u l=0.13u ng=1
xsun stage1p startup startn vss sg13_lv_nmos w=2u l=0.13u ng=1
xsupm startp biasgate vss vss sg13_lv_nmos w=60u l=2u ng=10
xsunm startn biasgate vss vss sg13_lv_nmos w=60u l=2u ng=10

* power-down
xoffib biasgate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffpb loadbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoff1p stage1p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoff1n stage1n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffop outp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffon outn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends ota
