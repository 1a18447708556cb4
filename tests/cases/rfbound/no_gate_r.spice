* lna_rf folded with no drawn gate resistor
.subckt lna_rf g sn out vdd vss
X4 out xcore_gn sn vss sg13_lv_nmos w=32u l=0.13u ng=32 pre_layout=0
.ends lna_rf
