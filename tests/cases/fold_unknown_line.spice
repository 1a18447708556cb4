* Fold case: an element the fold does not read
.subckt blk out sn vss
X0 out g1 sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.21p ps=1.5u w=1u l=0.13u
Q1 out g1 sn npn13G2
.ends blk
