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
T {enable inverter, minimum} -240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l5 lab=den_b}
C {lab_pin.sym} -280 -270 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -320 -300 0 0 {name=l7 lab=det_en}
C {lab_pin.sym} -280 -300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -370 0 0 {name=l9 lab=vdet}
C {lab_pin.sym} 120 -430 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l11 lab=den_b}
C {lab_pin.sym} 120 -400 0 0 {name=l12 lab=vdd}
T {rail switch: 0.4 mA at about 15 mV drop; off in mission mode} 160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=M4 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -70 0 0 {name=l13 lab=idet}
C {lab_pin.sym} -280 -130 0 0 {name=l14 lab=vdet}
C {lab_pin.sym} -320 -100 0 0 {name=l15 lab=idet}
C {lab_pin.sym} -280 -100 0 0 {name=l16 lab=vdet}
T {idet diode, 4 fingers: the 5 uA reference} -240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 120 -130 0 0 {name=l18 lab=vdet}
C {lab_pin.sym} 80 -100 0 0 {name=l19 lab=idet}
C {lab_pin.sym} 120 -100 0 0 {name=l20 lab=vdet}
T {1/4 of idet into the detector bias diode} 160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 120 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 80 100 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 120 100 0 0 {name=l24 lab=vss}
T {bias diode, equal to M7} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1 w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 400 30 0 0 {name=l26 lab=dg}
T {about 90 kohm: gate bias, far above the dg reactance} 430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l27 lab=in}
C {lab_pin.sym} 600 -70 0 0 {name=l28 lab=dg}
T {Cdet 300 fF: common attenuation of 0.86 into M7} 630 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 720 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 680 100 0 0 {name=l31 lab=dg}
C {lab_pin.sym} 720 100 0 0 {name=l32 lab=vss}
T {square-law device: W/L 40 at about 2 uA, weak inversion} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=M8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 0 {name=l33 lab=nd}
C {lab_pin.sym} 720 -280 0 0 {name=l34 lab=vdet}
C {lab_pin.sym} 680 -250 0 0 {name=l35 lab=nd}
C {lab_pin.sym} 720 -250 0 0 {name=l36 lab=vdet}
T {read diode} 760 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M9 l=0.3u w=160u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -220 0 0 {name=l37 lab=tli}
C {lab_pin.sym} 1120 -280 0 0 {name=l38 lab=vdet}
C {lab_pin.sym} 1080 -250 0 0 {name=l39 lab=nd}
C {lab_pin.sym} 1120 -250 0 0 {name=l40 lab=vdet}
T {current gain 160: TLINE near 0.75 V at baseline} 1160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 50 0 0 {name=R2 w=2u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 20 0 0 {name=l41 lab=tli}
C {lab_pin.sym} 1100 80 0 0 {name=l42 lab=vss}
T {load 2.1 kohm} 1130 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -100 0 0 {name=R3 w=2u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -130 0 0 {name=l43 lab=tli}
C {lab_pin.sym} 1300 -70 0 0 {name=l44 lab=tline}
T {filter 0.7 kohm: tau 28 ns into the meter's 10 pF} 1330 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 250 0 0 {name=R4 w=0.5u l=7.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l45 lab=in}
C {lab_pin.sym} 400 280 0 0 {name=l46 lab=vss}
T {about 20 kohm: holds x at 0 V when a tap is on and drains the charge that the switches inject within 20 ns; against the 300 fF at x it does not load the tone} 430 230 0 0 0.2 0.2 {}
T {WIRE LOADS (estimates, removed when drawn)} -600 450 0 0 0.2 0.2 {}
C {capa.sym} -500 550 0 0 {name=Cw_in m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -500 520 0 0 {name=l47 lab=in}
C {lab_pin.sym} -500 580 0 0 {name=l48 lab=vss}
C {capa.sym} -350 550 0 0 {name=Cw_dg m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -350 520 0 0 {name=l49 lab=dg}
C {lab_pin.sym} -350 580 0 0 {name=l50 lab=vss}
C {capa.sym} -200 550 0 0 {name=Cw_nd m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 520 0 0 {name=l51 lab=nd}
C {lab_pin.sym} -200 580 0 0 {name=l52 lab=vss}
C {capa.sym} -50 550 0 0 {name=Cw_nb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -50 520 0 0 {name=l53 lab=nb}
C {lab_pin.sym} -50 580 0 0 {name=l54 lab=vss}
C {capa.sym} 100 550 0 0 {name=Cw_tli m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 520 0 0 {name=l55 lab=tli}
C {lab_pin.sym} 100 580 0 0 {name=l56 lab=vss}
C {capa.sym} 250 550 0 0 {name=Cw_vdet m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 520 0 0 {name=l57 lab=vdet}
C {lab_pin.sym} 250 580 0 0 {name=l58 lab=vss}
C {capa.sym} 400 550 0 0 {name=Cw_idet m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 520 0 0 {name=l59 lab=idet}
C {lab_pin.sym} 400 580 0 0 {name=l60 lab=vss}
C {capa.sym} 550 550 0 0 {name=Cw_den_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 550 520 0 0 {name=l61 lab=den_b}
C {lab_pin.sym} 550 580 0 0 {name=l62 lab=vss}
C {capa.sym} 700 550 0 0 {name=Cw_tline m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 520 0 0 {name=l63 lab=tline}
C {lab_pin.sym} 700 580 0 0 {name=l64 lab=vss}
