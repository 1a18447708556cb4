* Gate case: the NMOS of fold_gates.spice with a fourth finger that the layout does not have
.subckt blk ga gb out vdd vss
X1 out ga vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X2 vss ga out vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X3 out ga vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X6 vss ga out vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.2u pre_layout=0
X4 out gb vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X5 vdd gb out vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
.ends blk
