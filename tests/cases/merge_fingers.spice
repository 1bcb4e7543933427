* two fingers of one device, the second drawn the other way round, and a device of its own
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=1u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 a b vss rppd l=10u w=0.5u b=0
Cw0 a vss 1f
.ends pair
