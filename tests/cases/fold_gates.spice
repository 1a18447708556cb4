* Gate case: an NMOS of three 2 um by 0.2 um fingers fed from one end with a shorted dummy at its
* left, and a PMOS of two 1 um by 0.13 um fingers fed from both ends (tests/test_fold_fingers.py
* draws their layout)
.subckt blk ga gb out vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X1 out ga vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X2 vss ga out vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X3 out ga vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X4 out gb vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X5 vdd gb out vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
Cw0 out vss 1.5e-15
.ends blk
