* Mission-mode pins of mekra: supply, reference, control pins held at their final values
* (EN high, the sequencer's outputs low, each through a kit buffer) and the tester's meter on TLINE.

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10Meg

* CONTROL PINS
ven en_s 0 {vdd}
ren en_s en_a 50
xben en en_a vdd 0 sg13g2_buf_1
vdet det_s 0 0
rdet det_s det_a 50
xbdet det_en det_a vdd 0 sg13g2_buf_1
vselin selin_s 0 0
rselin selin_s selin_a 50
xbselin sel_in selin_a vdd 0 sg13g2_buf_1
vselout selout_s 0 0
rselout selout_s selout_a 50
xbselout sel_out selout_a vdd 0 sg13g2_buf_1

* TESTER'S METER
rmeter tline 0 1Meg
cmeter tline 0 10p
