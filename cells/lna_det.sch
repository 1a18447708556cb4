v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -360 0 0 {name=p2 lab=tline}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=det_en}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=idet}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -370 0 0 {name=l1 lab=den_b}
C {lab_pin.sym} -280 -430 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l3 lab=det_en}
C {lab_pin.sym} -280 -400 0 0 {name=l4 lab=vdd}
T {enable inverter, minimum; on in mission mode} -240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -250 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 0 {name=l5 lab=den_b}
C {lab_pin.sym} -280 -220 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -320 -250 0 0 {name=l7 lab=det_en}
C {lab_pin.sym} -280 -250 0 0 {name=l8 lab=vss}
T {thick oxide: off in mission mode, 10 pA/um at ff 85 C} -240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M3 l=0.45u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -370 0 0 {name=l9 lab=vdet}
C {lab_pin.sym} 120 -430 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l11 lab=den_b}
C {lab_pin.sym} 120 -400 0 0 {name=l12 lab=vdd}
T {rail switch, thick oxide: about 1 nA off at ff 1.32 V 85 C; 0.3 mA at 50 mV drop at ss 1.08 V} 160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M4 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -70 0 0 {name=l13 lab=idet}
C {lab_pin.sym} -280 -130 0 0 {name=l14 lab=vdet}
C {lab_pin.sym} -320 -100 0 0 {name=l15 lab=idet}
C {lab_pin.sym} -280 -100 0 0 {name=l16 lab=vdet}
T {idet diode, 8 units of 4u/2u for the 10 uA reference; L 2 um keeps M5 and M10 in ratio whatever their drains; W 4 um per unit keeps M5 in saturation at ss_cold, 1.08 V (1u units let it into triode over 12 uA, and the read current folded back), and 8 um2 a unit halves the cancel's mismatch against 1u units} -240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M5 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 120 -130 0 0 {name=l18 lab=vdet}
C {lab_pin.sym} 80 -100 0 0 {name=l19 lab=idet}
C {lab_pin.sym} 120 -100 0 0 {name=l20 lab=vdet}
T {8 units of 4u/2u: 10 uA into the bias stack, one array with M4 and M10} 160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M10 l=2u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 520 -130 0 0 {name=l22 lab=vdet}
C {lab_pin.sym} 480 -100 0 0 {name=l23 lab=idet}
C {lab_pin.sym} 520 -100 0 0 {name=l24 lab=vdet}
T {cancel, 7 units of 4u/2u: 7/8 of M7's current leaves here, so the read diode carries 1/8 (1.25 uA): baseline about 0.27 V at tt, 3.7 mismatch sigmas of M6/M7 over zero} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M11 l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l25 lab=nr}
C {lab_pin.sym} 120 130 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 80 100 0 0 {name=l27 lab=nr}
C {lab_pin.sym} 120 100 0 0 {name=l28 lab=vss}
T {cascode diode, equal to M12: M6 sits at M7's drain voltage; 8 fingers of 5 um, weak inversion, so that M6 and M11 leave M5 about 0.3 V at ss_cold, 1.08 V} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=M6 l=0.35u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 120 280 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 80 250 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 120 250 0 0 {name=l32 lab=vss}
T {bias diode, equal to M7} 160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 250 0 0 {name=R1 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 400 280 0 0 {name=l34 lab=dg}
T {about 12 kohm: gate bias, 100 times the dg reactance; dg recovers in 10 ns when a tap turns on} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l35 lab=in}
C {lab_pin.sym} 600 130 0 0 {name=l36 lab=dg}
T {Cdet 600 fF: 0.92 into M7, and M7's gate capacitance, which grows with the tone, moves it half as much as 300 fF did (0.26 dB of the estimate's error at tt)} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M7 l=0.35u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l37 lab=s7}
C {lab_pin.sym} 720 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l39 lab=dg}
C {lab_pin.sym} 720 400 0 0 {name=l40 lab=vss}
T {square-law device: W/L 80 at 10 uA, weak inversion; L 0.35 keeps its gate small against Cdet: more area cuts the offset but the steps as much} 760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=M12 l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l41 lab=nd}
C {lab_pin.sym} 720 280 0 0 {name=l42 lab=s7}
C {lab_pin.sym} 680 250 0 0 {name=l43 lab=nr}
C {lab_pin.sym} 720 250 0 0 {name=l44 lab=vss}
T {cascode: M7 carries M6's current whatever the read diode's voltage} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=M8 l=0.35u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 0 {name=l45 lab=n8}
C {lab_pin.sym} 720 -280 0 0 {name=l46 lab=vdet}
C {lab_pin.sym} 680 -250 0 0 {name=l47 lab=nd}
C {lab_pin.sym} 720 -250 0 0 {name=l48 lab=vdet}
T {read diode, 2 units of 1u/0.35u: 0.7 um2 against 0.35 um2 halves its share of the baseline's spread; nd pole about 15 ns} 760 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M9 l=0.35u w=200u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -220 0 0 {name=l49 lab=n9}
C {lab_pin.sym} 1120 -280 0 0 {name=l50 lab=vdet}
C {lab_pin.sym} 1080 -250 0 0 {name=l51 lab=nd}
C {lab_pin.sym} 1120 -250 0 0 {name=l52 lab=vdet}
T {200 read units, one array with M8: current gain 100} 1160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 50 0 0 {name=R2 w=2u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 20 0 0 {name=l53 lab=tli}
C {lab_pin.sym} 1100 80 0 0 {name=l54 lab=vss}
T {load about 1.8 kohm: 0.18 Mohm at the read gain of 100; baseline about 0.27 V at tt; the taps' two-finger passes doubled the steps, so the load came down from 2.6 kohm to give the baseline's spread and the output step their headroom under the read chain's compression} 1160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -100 0 0 {name=R3 w=2u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -130 0 0 {name=l55 lab=tli}
C {lab_pin.sym} 1300 -70 0 0 {name=l56 lab=tline}
T {filter 0.7 kohm: tau about 25 ns with R2 into the meter's 10 pF} 1360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 500 0 0 {name=R4 w=0.5u l=7.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l57 lab=in}
C {lab_pin.sym} 400 530 0 0 {name=l58 lab=vss}
T {about 20 kohm: holds x at 0 V when a tap is on and drains the charge that the switches inject within 20 ns; against the 300 fF at x it does not load the tone} 460 480 0 0 0.2 0.2 {}
T {WIRE LOADS (estimates, removed when drawn)} -600 650 0 0 0.2 0.2 {}
C {capa.sym} -500 750 0 0 {name=Cw_in m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -500 720 0 0 {name=l59 lab=in}
C {lab_pin.sym} -500 780 0 0 {name=l60 lab=vss}
C {capa.sym} -350 750 0 0 {name=Cw_dg m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -350 720 0 0 {name=l61 lab=dg}
C {lab_pin.sym} -350 780 0 0 {name=l62 lab=vss}
C {capa.sym} -200 750 0 0 {name=Cw_nd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 720 0 0 {name=l63 lab=nd}
C {lab_pin.sym} -200 780 0 0 {name=l64 lab=vss}
C {capa.sym} -50 750 0 0 {name=Cw_nb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -50 720 0 0 {name=l65 lab=nb}
C {lab_pin.sym} -50 780 0 0 {name=l66 lab=vss}
C {capa.sym} 100 750 0 0 {name=Cw_nr m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 720 0 0 {name=l67 lab=nr}
C {lab_pin.sym} 100 780 0 0 {name=l68 lab=vss}
C {capa.sym} 250 750 0 0 {name=Cw_s7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 720 0 0 {name=l69 lab=s7}
C {lab_pin.sym} 250 780 0 0 {name=l70 lab=vss}
C {capa.sym} 400 750 0 0 {name=Cw_tli m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 720 0 0 {name=l71 lab=tli}
C {lab_pin.sym} 400 780 0 0 {name=l72 lab=vss}
C {capa.sym} 550 750 0 0 {name=Cw_vdet m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 550 720 0 0 {name=l73 lab=vdet}
C {lab_pin.sym} 550 780 0 0 {name=l74 lab=vss}
C {capa.sym} 700 750 0 0 {name=Cw_idet m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 720 0 0 {name=l75 lab=idet}
C {lab_pin.sym} 700 780 0 0 {name=l76 lab=vss}
C {capa.sym} 850 750 0 0 {name=Cw_den_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 850 720 0 0 {name=l77 lab=den_b}
C {lab_pin.sym} 850 780 0 0 {name=l78 lab=vss}
C {capa.sym} 1000 750 0 0 {name=Cw_tline m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 720 0 0 {name=l79 lab=tline}
C {lab_pin.sym} 1000 780 0 0 {name=l80 lab=vss}
T {READ CASCODE} 2700 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 250 0 0 {name=M21 l=0.35u w=200u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 220 0 0 {name=l123 lab=n9}
C {lab_pin.sym} 2720 280 0 0 {name=l124 lab=tli}
C {lab_pin.sym} 2680 250 0 0 {name=l125 lab=vc}
C {lab_pin.sym} 2720 250 0 0 {name=l126 lab=vdet}
T {cascode as M9, weak inversion: M9's drain stays put, so the read gain holds flat up to about VDD - 0.3 V} 2760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 450 0 0 {name=M22 l=2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 420 0 0 {name=l127 lab=vdet}
C {lab_pin.sym} 2720 480 0 0 {name=l128 lab=vc}
C {lab_pin.sym} 2680 450 0 0 {name=l129 lab=vc}
C {lab_pin.sym} 2720 450 0 0 {name=l130 lab=vdet}
T {cascode bias diode, 0.7u/2u in strong inversion: M9 keeps about 0.15 V; read gain flat within 0.5% from 0.39 to 0.67 V at tt (swept against 0.5u/2u, 0.5u/3u, 1u/1u)} 2760 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 650 0 0 {name=M23 l=0.35u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 620 0 0 {name=l131 lab=vc}
C {lab_pin.sym} 2720 680 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 2680 650 0 0 {name=l133 lab=nb}
C {lab_pin.sym} 2720 650 0 0 {name=l134 lab=vss}
T {a quarter of M6: 2.5 uA into M22} 2760 630 0 0 0.2 0.2 {}
C {capa.sym} 1600 750 0 0 {name=Cw_vc m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 720 0 0 {name=l135 lab=vc}
C {lab_pin.sym} 1600 780 0 0 {name=l136 lab=vss}
C {capa.sym} 1750 750 0 0 {name=Cw_n9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1750 720 0 0 {name=l137 lab=n9}
C {lab_pin.sym} 1750 780 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 250 0 0 {name=M8c l=0.35u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 280 0 0 {name=l301 lab=nd}
C {lab_pin.sym} 3120 220 0 0 {name=l302 lab=n8}
C {lab_pin.sym} 3080 250 0 0 {name=l303 lab=vc}
C {lab_pin.sym} 3120 250 0 0 {name=l304 lab=vdet}
T {read diode's cascode, M21's density: M8 sits at M9's drain voltage, so the 100:1 ratio holds as the read current rises (without it M8's VSD grew with its current while M9's stayed put, and the output step lost 0.1 dB)} 3160 230 0 0 0.2 0.2 {}
C {capa.sym} 1150 750 0 0 {name=Cw_n8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 720 0 0 {name=l305 lab=n8}
C {lab_pin.sym} 1150 780 0 0 {name=l306 lab=vss}
