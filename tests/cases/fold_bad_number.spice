* Fold case: a length that is no number
.subckt blk out sn vss
X0 out g1 sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.21p ps=1.5u w=1u l=0.13x
.ends blk
