* 6-bit bipolar current-steering offset DAC
.subckt dac inp inn code5 code4 code3 code2 code1 code0 ib en cal_en vdd vss

* unit gate line
* gm/ID 9.5, L 4u: twenty units, so 10 uA into ib gives 0.5 uA per unit
xmdiode ib ib vdd vdd sg13_lv_pmos w=24u l=4u ng=20

* gate-line filter, 8 kHz
* The diode and the bias sink put about 30 nV/rtHz on ib, which reaches the input in
* proportion to the code's distance from mid-scale. 1 Mohm keeps the drop of the units'
* gate leakage near 1 mV at worst, and 20 pF then holds the resistor's own noise near 12 nV/rtHz.
xrfilter ib line vss rppd w=0.5u l=48.5u b=39
xcfilter1 line vdd cap_cmim w=64.5u l=64.5u
xcfilter2 line vdd cap_cmim w=64.5u l=64.5u
xcfilter3 line kick cap_cmim w=70.7u l=70.7u

* start-up kick
* 7.5 pF of the filter hangs from en inverted, so en rising pulls the line down by about a
* third of vdd at once and the bias sink's 10 uA only has to slew the rest, 0.25 V at most.
* L 0.13u, wide: a few hundred ohm, whose noise reaches the line under 2 nV/rtHz
xmkickn kick en vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmkickp kick en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* filter bypass
* Closed while en is low, through start-up and during the search, because the filter
* alone takes about 100 us to settle. Every gate here is low after done, or driven by en,
* so the operating point of a run with cal_en held low is the settled one, filter in circuit.
* switches: PMOS while ib is near vdd, long NMOS at Vgs = Vsg of the diode otherwise
xmbypassoff ib en line vdd sg13_lv_pmos w=4u l=0.13u
xmbypassstart ib start line vss sg13_lv_nmos w=8u l=1u
xmbypasssearch ib cal_en line vss sg13_lv_nmos w=2u l=1u

* start-up timer
* pending is held at vdd while en is low and runs down over 4 to 12 us after en, unless the
* search clears it first. The line settles in under 2 us.
xmpendingset pending en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpendingclear pending cal_en clear_mid vss sg13_lv_nmos w=0.5u l=0.13u
xmpendingclearen clear_mid en vss vss sg13_lv_nmos w=0.5u l=0.13u
* L 80u: a few hundred nA
xmpendingdrain pending en vss vss sg13_lv_nmos w=0.15u l=80u
* MOS capacitor, about 5 pF
xmpendingcap vss pending vss vss sg13_lv_nmos w=20u l=16u
* logic, L 0.13u: minimum length
xmpendinginvn pending_b pending vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpendinginvp pending_b pending vdd vdd sg13_lv_pmos w=1u l=0.13u
xmstartinvn start pending_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmstartinvp start pending_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* centring half units
* While cal_en is high both halves feed inn, which holds the output half a step low, so the
* search decides half a step away from where the output settles after done. Afterwards
* one half feeds each side and the virtual grounds carry the same total.
* gm/ID 9.5, L 8u: a unit's width at twice its length, half its current
xmhalffixed inn line vdd vdd sg13_lv_pmos w=1.2u l=8u ng=1
xmhalf drainhalf line vdd vdd sg13_lv_pmos w=1.2u l=8u ng=1
xmcalinvan cal_en_b cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcalinvap cal_en_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcalinvbn cal_en_t cal_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcalinvbp cal_en_t cal_en_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmswhalfp inp cal_en_t drainhalf vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmswhalfn inn cal_en_b drainhalf vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bit 5, 32 units
* inverters, L 0.13u: complement for the inp switch, true level for the inn switch
xminvan5 code5_b code5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvap5 code5_b code5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xminvbn5 code5_t code5_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvbp5 code5_t code5_b vdd vdd sg13_lv_pmos w=1u l=0.13u
* gm/ID 9.5, L 4u: sigma 0.8% per unit, flicker knee near 30 kHz
xmunit5 drain5 line vdd vdd sg13_lv_pmos w=38.4u l=4u ng=32
* triode switches, L 0.13u, 1 um per unit: under 35 mV drop at the virtual ground
xmswp5 inp code5_b drain5 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmswn5 inn code5_t drain5 vdd sg13_lv_pmos w=32u l=0.13u ng=16

* bit 4, 16 units
xminvan4 code4_b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvap4 code4_b code4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xminvbn4 code4_t code4_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvbp4 code4_t code4_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmunit4 drain4 line vdd vdd sg13_lv_pmos w=19.2u l=4u ng=16
xmswp4 inp code4_b drain4 vdd sg13_lv_pmos w=16u l=0.13u ng=8
xmswn4 inn code4_t drain4 vdd sg13_lv_pmos w=16u l=0.13u ng=8

* bit 3, 8 units
xminvan3 code3_b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvap3 code3_b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xminvbn3 code3_t code3_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvbp3 code3_t code3_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmunit3 drain3 line vdd vdd sg13_lv_pmos w=9.6u l=4u ng=8
xmswp3 inp code3_b drain3 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmswn3 inn code3_t drain3 vdd sg13_lv_pmos w=8u l=0.13u ng=4

* bit 2, 4 units
xminvan2 code2_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvap2 code2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xminvbn2 code2_t code2_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvbp2 code2_t code2_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmunit2 drain2 line vdd vdd sg13_lv_pmos w=4.8u l=4u ng=4
xmswp2 inp code2_b drain2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmswn2 inn code2_t drain2 vdd sg13_lv_pmos w=4u l=0.13u ng=2

* bit 1, 2 units
xminvan1 code1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvap1 code1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xminvbn1 code1_t code1_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvbp1 code1_t code1_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmunit1 drain1 line vdd vdd sg13_lv_pmos w=2.4u l=4u ng=2
xmswp1 inp code1_b drain1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmswn1 inn code1_t drain1 vdd sg13_lv_pmos w=2u l=0.13u ng=1

* bit 0, 1 unit
xminvan0 code0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvap0 code0_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xminvbn0 code0_t code0_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xminvbp0 code0_t code0_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmunit0 drain0 line vdd vdd sg13_lv_pmos w=1.2u l=4u ng=1
xmswp0 inp code0_b drain0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmswn0 inn code0_t drain0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends dac
