v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=in}
C {opin.sym} -500 -160 0 0 {name=p2 lab=rfout}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=vbf}
C {ipin.sym} -500 -80 0 0 {name=p4 lab=vbs}
C {iopin.sym} -500 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=Cin model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=fg}
T {0.87 pF: 0.5 dB divider into the Mf gate} -180 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -220 0 0 {name=Rbf w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -250 0 0 {name=l3 lab=vbf}
C {lab_pin.sym} 100 -190 0 0 {name=l4 lab=fg}
T {20.5 kohm: 9 MHz high pass with Cin} 120 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=Mf l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=fg}
C {lab_pin.sym} 220 -130 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -70 0 0 {name=l8 lab=fs}
T {32 x 2 um: gm 6.5 mS at 0.48 mA; wider loads the core output} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Ms l=0.26u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l9 lab=vbs}
C {lab_pin.sym} 220 70 0 0 {name=l10 lab=fs}
C {lab_pin.sym} 220 100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 130 0 0 {name=l12 lab=vss}
T {16 x 2 um, L 0.26: class A 0.48 mA, Vdsat 0.19 V under the 0.35 V source} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cout model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=fs}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=rfout}
T {1.95 pF: 33 ohm against the mixer's 150 fF} 330 50 0 0 0.2 0.2 {}
