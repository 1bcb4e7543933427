* continuous-time common-mode feedback
.subckt cmfb outp outn loadgate startup ib en vdd vss

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* output CM sense
xrsp outp outcm vss rppd w=0.5u l=95u b=0
xrsn outn outcm vss rppd w=0.5u l=95u b=0

* VDD/2 reference
xrrt vdd ref vss rppd w=0.5u l=570u b=0
xrrb ref refbottom vss rppd w=0.5u l=570u b=0
xmref refbottom en vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* error amplifier
* The series resistor lifts the ib pin by about 0.15 V, into the bias block's output compliance.
xrib ib biasgate vss rppd w=0.5u l=29u b=0
* stacked units at half the amplifier's current density, two per tail: tail headroom at ss_cold
* Lower halves at L 4u, so the tails hold their ratio at 1.32 V, where the tail node sits high.
xmbu biasgate biasgate ibmid vss sg13_lv_nmos w=48u l=1u ng=8
xmbl ibmid biasgate vss vss sg13_lv_nmos w=18u l=4u ng=3
* The split tails and the resistor between them set the loop gain without a DC drop.
* The capacitor across it is a lead: it lifts the CM phase margin from 49 to 63 deg at ff_hot,
* which let the resistor drop from 37 to 25 kOhm for 1.5 times the CM loop gain.
xmt1u tail1 biasgate tail1mid vss sg13_lv_nmos w=96u l=1u ng=16
xmt1l tail1mid biasgate vss vss sg13_lv_nmos w=36u l=4u ng=6
xmt2u tail2 biasgate tail2mid vss sg13_lv_nmos w=96u l=1u ng=16
xmt2l tail2mid biasgate vss vss sg13_lv_nmos w=36u l=4u ng=6
xrdeg tail1 tail2 vss rppd w=0.5u l=48u b=0
xcdeg tail1 tail2 cap_cmim w=44u l=44u
* gm/ID 25, L 1u: leaves the tails saturated at 0.54 V CM at ss_cold
xm1 errorp outcm tail1 vss sg13_lv_nmos w=80u l=1u ng=8
xm2 errorn ref tail2 vss sg13_lv_nmos w=80u l=1u ng=8
* gm/ID 12, L 1u: low Vsg keeps the pair saturated at ss_hot
* The fold mirrors are stacked pairs, so the balance point does not move with vdd.
xmf1u errorp errorp errormid vdd sg13_lv_pmos w=24u l=1u ng=4
xmf1l errormid errorp vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmf2u fold errorp foldmid vdd sg13_lv_pmos w=24u l=1u ng=4
xmf2l foldmid errorp vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmd2 errorn errorn vdd vdd sg13_lv_pmos w=24u l=1u ng=4
* stacked, L 1u over 8u: folds the error current onto the load-gate diode
* The long lower halves keep the ratio within 1% while the load gate swings with vdd.
xndu fold fold foldlow vss sg13_lv_nmos w=48u l=1u ng=8
xndl foldlow fold vss vss sg13_lv_nmos w=12u l=8u ng=2
xnmu loadgate fold loadgatemid vss sg13_lv_nmos w=48u l=1u ng=8
xnml loadgatemid fold vss vss sg13_lv_nmos w=12u l=8u ng=2
* gm/ID 6, L 4u: replica of two load fingers
xmd1 loadgate loadgate vdd vdd sg13_lv_pmos w=20u l=4u ng=2

* start-up detector
xsup startup errorn vdd vdd sg13_lv_pmos w=1.2u l=1u ng=1
xsun startup outcm vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* power-down
xoffib biasgate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffc loadgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffs errorp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffd errorn en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xofff fold enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffk startup enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cmfb
