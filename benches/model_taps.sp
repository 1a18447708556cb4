Mekra model fit: tap attenuation to the detector gate and tap admittance, test mode
.include ../spice/lna_bias.sp
.csparam vdd_cs = {vdd}

* TAPS AND DETECTOR, TEST MODE
* Each pin is a 50 ohm source; the ratios are taken against the pin's own voltage. Taps as in
* mekra: equal MIM caps ahead of each T switch, and the x shunt's NMOS, off while a tap is on.
xctin pin_in tap_in cap_cmim w=6.6e-6 l=6.6e-6 m=1
xtswin tap_in x sel_in vdd 0 tsw
xctout pin_out tap_out cap_cmim w=6.6e-6 l=6.6e-6 m=1
xtswout tap_out x sel_out vdd 0 tsw
xmsh x 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1
xdet x tline det_en idet vdd 0 lna_det
xbias iref en vbn vbp vbf vbs idet vdd 0 lna_bias

* SUPPLY, REFERENCE AND CONTROL
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iref refsup iref 10u
rref refsup iref 10Meg
ven en_s 0 {vdd}
ren en_s en 50
vdet det_s 0 {vdd}
rdet det_s det_en 50
vselin selin_s 0 0
rselin selin_s sel_in 50
vselout selout_s 0 0
rselout selout_s sel_out 50

* PIN SOURCES AND METER
vin emf_in 0 dc 0 ac 0
rin emf_in pin_in 50
vout emf_out 0 dc 0 ac 0
rout emf_out pin_out 50
rmeter tline 0 1Meg
cmeter tline 0 10p

.control
set num_threads=1
op

* INPUT TAP ON
alter vselin dc = $&vdd_cs
alter vin ac = 1
ac lin 1 2.45e9 2.45e9
let att = v(xdet.dg)/v(pin_in)
let admittance = (v(emf_in) - v(pin_in))/50/v(pin_in)
let att_in_re = real(att)
let att_in_im = imag(att)
let y_in_re = real(admittance)
let y_in_im = imag(admittance)
echo att_in_re = $&att_in_re
echo att_in_im = $&att_in_im
echo tap_in_y_re = $&y_in_re
echo tap_in_y_im = $&y_in_im

* OUTPUT TAP ON
alter vselin dc = 0
alter vin ac = 0
alter vselout dc = $&vdd_cs
alter vout ac = 1
ac lin 1 2.45e9 2.45e9
let att = v(xdet.dg)/v(pin_out)
let admittance = (v(emf_out) - v(pin_out))/50/v(pin_out)
let att_out_re = real(att)
let att_out_im = imag(att)
let y_out_re = real(admittance)
let y_out_im = imag(admittance)
echo att_out_re = $&att_out_re
echo att_out_im = $&att_out_im
echo tap_out_y_re = $&y_out_re
echo tap_out_y_im = $&y_out_im
.endc
.end
