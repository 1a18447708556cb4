* Fold case: a MOS that already has fingers, which the fold cannot place among single ones
.subckt blk out sn vss
X0 out g1 sn vss sg13_lv_nmos w=4u l=0.13u ng=4
.ends blk
