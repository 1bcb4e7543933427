* StrongARM comparator with SR output latch
.subckt comparator inp inn clk cal_en cmp vdd vss

* strobe gating
* strobe = not clk and cal_en, as one NOR. clk reaches only the NOR's gates, and its
* series PMOS sits below the cal_en one, so with cal_en low nothing inside toggles.
xmenn cal_enb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmenp cal_enb cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnor1 strobe_pre clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnor2 strobe_pre cal_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnor3 nor_mid cal_enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmnor4 strobe_pre clk nor_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1

* strobe buffer
* The second stage drives the tail and the four precharge gates.
xmbuf1 strobe_b strobe_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmbuf2 strobe_b strobe_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmbuf3 strobe strobe_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmbuf4 strobe strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* tail and input pair
xmtail tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* gm/ID 5.5 (tt) to 10 (ss_cold) as evaluation starts. L 0.5u conducts at 0.54 V CM, and the area is for offset.
xmin1 xp inp tail vss sg13_lv_nmos w=16u l=0.5u ng=8
xmin2 xn inn tail vss sg13_lv_nmos w=16u l=0.5u ng=8

* regenerative latch
* The NMOS offset reaches the input divided by only about 3, so it gets area. The PMOS
* regenerate late, where speed matters less, so they get area too at L 0.35u.
xmln1 latn latp xp vss sg13_lv_nmos w=4u l=0.5u ng=2
xmln2 latp latn xn vss sg13_lv_nmos w=4u l=0.5u ng=2
xmlp1 latn latp vdd vdd sg13_lv_pmos w=4u l=0.35u ng=2
xmlp2 latp latn vdd vdd sg13_lv_pmos w=4u l=0.35u ng=2

* precharge
* xmpre3 and xmpre4 clear the pair's drains between strobes.
xmpre1 latn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpre2 latp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpre3 xp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpre4 xn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* latch outputs buffered
* Both inverters start from the same state at every strobe, so they load latn and latp
* alike. A latch on latn and latp directly would load them by its held state.
xmsn set latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsp set latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrn reset latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrp reset latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* NOR SR latch, set when inp is above inn
xmsr1 hold reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsr2 hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsr3 hold_mid reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsr4 hold holdb hold_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsr5 holdb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsr6 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsr7 holdb_mid set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmsr8 holdb hold holdb_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1

* output inverter, cmp follows hold
* Four fingers each hold cmp against the clock edges that reach it at the level above.
xmout1 cmp holdb vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xmout2 cmp holdb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

.ends comparator
