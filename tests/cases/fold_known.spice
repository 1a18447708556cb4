* Fold case: four NMOS fingers, two drawn the other way round, a shorted dummy, two PMOS of
* different lengths, and kit passives and wiring that stay as they are
.subckt blk a b out sn vdd vss
X0 out g1 sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.21p ps=1.5u w=1u l=0.13u pre_layout=0
X1 sn g1 out vss sg13_lv_nmos ad=0.23p pd=1.6u as=0.17p ps=1.2u w=1u l=0.13u pre_layout=0
X2 out g1 sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.21p ps=1.5u w=1u l=0.13u pre_layout=0
X3 sn g1 out vss sg13_lv_nmos ad=0.23p pd=1.6u as=0.17p ps=1.2u w=1u l=0.13u pre_layout=0
X4 sn sn sn vss sg13_lv_nmos ad=0.19p pd=1.38u as=4.7p ps=46.58u w=1u l=0.13u pre_layout=0
X5 out g2 vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.26u pre_layout=0
X6 out g2 vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X7 a g1 vss rppd l=40u w=0.5u
X8 out b cap_cmim l=20u w=20u
Cw0 out vss 1.5e-15
Rfloat0 b 0 1e15
.ends blk
