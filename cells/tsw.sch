v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=sel}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=selb}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=sel}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {select inverter, minimum} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide: off in mission mode, 10 pA/um at ff 85 C against 2 nA/um thin} 60 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=sel}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l9 lab=selp}
C {lab_pin.sym} 420 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l11 lab=selb}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vdd}
T {second inverter: true select local; thick-oxide PMOS, off in mission mode} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=selp}
C {lab_pin.sym} 420 -170 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=selb}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.13u w=1.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=selp}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
T {series pass, 2 fingers of 0.7 um: with one finger its on-resistance against x's load cut the tone at x, and the input step fell to 0.88 mV at ss_hot_bcs, under the 1 mV floor; two fingers raise the steps 1.7 to 2 times, and the on output tap's load on RFOUT grows from 0.28 to 0.33 dB at tt} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M6 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l21 lab=m}
C {lab_pin.sym} 20 90 0 0 {name=l22 lab=a}
C {lab_pin.sym} -20 120 0 0 {name=l23 lab=selb}
C {lab_pin.sym} 20 120 0 0 {name=l24 lab=vdd}
T {PMOS half of the gate, nearly off at 0 V DC: minimum load} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=m}
C {lab_pin.sym} 420 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=selb}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vss}
T {middle shunt: off-tap isolation about -80 dB} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M8 l=0.13u w=1.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=m}
C {lab_pin.sym} 820 30 0 0 {name=l30 lab=b}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=selp}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=vss}
T {series pass into x, as M5} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=M9 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 0 {name=l33 lab=b}
C {lab_pin.sym} 820 90 0 0 {name=l34 lab=m}
C {lab_pin.sym} 780 120 0 0 {name=l35 lab=selb}
C {lab_pin.sym} 820 120 0 0 {name=l36 lab=vdd}
T {WIRE LOADS (estimates, removed when drawn)} -400 300 0 0 0.2 0.2 {}
C {capa.sym} -300 400 0 0 {name=Cw_a m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 370 0 0 {name=l37 lab=a}
C {lab_pin.sym} -300 430 0 0 {name=l38 lab=vss}
C {capa.sym} -150 400 0 0 {name=Cw_m m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -150 370 0 0 {name=l39 lab=m}
C {lab_pin.sym} -150 430 0 0 {name=l40 lab=vss}
C {capa.sym} 0 400 0 0 {name=Cw_selb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=selb}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=vss}
C {capa.sym} 150 400 0 0 {name=Cw_selp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 370 0 0 {name=l43 lab=selp}
C {lab_pin.sym} 150 430 0 0 {name=l44 lab=vss}
C {capa.sym} 300 400 0 0 {name=Cw_sel m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 370 0 0 {name=l45 lab=sel}
C {lab_pin.sym} 300 430 0 0 {name=l46 lab=vss}
T {The x net (pin b) carries its wire load in lna_det.} -400 500 0 0 0.2 0.2 {}
