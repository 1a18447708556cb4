* Fold case: the fingers of fold_known.spice in another order, the first one turned
.subckt blk a b out sn vdd vss
X1 sn g1 out vss sg13_lv_nmos ad=0.23p pd=1.6u as=0.17p ps=1.2u w=1u l=0.13u pre_layout=0
X0 out g1 sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.21p ps=1.5u w=1u l=0.13u pre_layout=0
X3 sn g1 out vss sg13_lv_nmos ad=0.23p pd=1.6u as=0.17p ps=1.2u w=1u l=0.13u pre_layout=0
X2 out g1 sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.21p ps=1.5u w=1u l=0.13u pre_layout=0
.ends blk
