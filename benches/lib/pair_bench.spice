* I/Q pair on a supply network outside the IP, for the pair benches

* pair first, so each device keeps its mismatch draw; the trims tied to 16 (10000)
.include cells/pair.spice
xpair inp_i inn_i outp_i outn_i iref_i cal_en_i code5_i code4_i code3_i code2_i code1_i code0_i
+ vdd vss vss vss vss cmp_i
+ inp_q inn_q outp_q outn_q iref_q cal_en_q code5_q code4_q code3_q code2_q code1_q code0_q
+ vdd vss vss vss vss cmp_q
+ en clk vdd vss pair

* supply network
* Everything on the chip side, the pair, the drivers, the reference currents and the clock,
* reset and enable buffers, takes vdd and vss after it.
vsupply supply 0 {vdd}

* bond wires, one for each rail
* A 25 um gold wire, 2 mm long: 2.0 nH from a straight round wire's self-inductance,
* 2e-7 l (ln(2l/r) - 0.75) H, and 0.10 Ohm from gold's 2.44e-8 Ohm m.
rbond_vdd supply bond_vdd 0.1
lbond_vdd bond_vdd pad_vdd 2n
rbond_vss 0 bond_vss 0.1
lbond_vss bond_vss pad_vss 2n

* pads
* 0.35 pF each, the pad pin's capacitance of sg13g2_IOPadInOut30mA in the kit's IO library
* (typical Liberty), the largest pad there, taken for a supply pad with its clamp. It lies
* between the pad and the substrate, which is the chip's vss.
cpad_vdd pad_vdd vss 0.35p
cpad_vss pad_vss vss 0.35p

* the pair's ring, from a pad at the middle of its bottom side to the farther channel's pin
* The channel's ring section, 4 um of Metal2 for vdd and of Metal1 for vss, runs 253 um
* (63 squares) to the farther pin with the channels side by side, at the kit's high-end sheet
* resistances of 103 and 135 mOhm/sq. The whole of it is taken as common to both channels and
* the drivers, and the way round the rest of the ring is left out, so the coupling is overstated.
rring_vdd pad_vdd vdd 6.5
rring_vss pad_vss vss 8.5

* reference currents
iref_i vdd iref_i 10u
rref_i vdd iref_i 10meg
iref_q vdd iref_q 10u
rref_q vdd iref_q 10meg

* mixers: source impedance; each deck adds its own currents
rmixer_i inp_i inn_i 2k
cmixer_i inp_i inn_i 20p
rmixer_q inp_q inn_q 2k
cmixer_q inp_q inn_q 20p

* next stage
cloadp_i outp_i vss 1p
cloadn_i outn_i vss 1p
cloadp_q outp_q vss 1p
cloadn_q outn_q vss 1p
