* lna_rf folded, two devices with drawn gate resistors
.subckt lna_rf g sn out vdd vss
* X2: drawn gate resistance, 80 drawn fingers fed from 1 end
X2 sp X2_gate out vdd sg13_lv_pmos w=80u l=0.13u ng=80 pre_layout=0
RX2_gate X2_gate xcore_gp 0.4794
* X4: drawn gate resistance, 32 drawn fingers fed from 1 end
X4 out X4_gate sn vss sg13_lv_nmos w=32u l=0.13u ng=32 pre_layout=0
RX4_gate X4_gate xcore_gn 1.198
X39 sn sn sn vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
.ends lna_rf
