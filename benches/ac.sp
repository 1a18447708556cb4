Mekra mission-mode AC gain into the mixer model
.include ../spice/mekra.sp
.csparam vdd_cs = {vdd}

* DEVICE UNDER TEST
xdut rfin rfout tline iref en det_en sel_in sel_out vdd vdd vdd 0 mekra

.include mission_pins.sp

* RF SOURCE AND LOADS
vsrc emf 0 dc 0 ac 1
rs emf rfin 50 temp=16.85
cmix rfout 0 150f
rmix rfout 0 2k

.save v(emf) v(rfin) v(rfout) v(xdut.xrf.out) l.xdut.xlsn.l1#branch

.control
set num_threads=1

* OPERATING POINT
op
let core_ma = 1e3*l.xdut.xlsn.l1#branch
let out_dc_v = v(xdut.xrf.out)
echo core_ma = $&core_ma
echo out_dc_v = $&out_dc_v
if core_ma < 0.6
  echo ERROR: core current below 0.6 mA
  quit 1
end
if core_ma > 1.1
  echo ERROR: core current above 1.1 mA
  quit 1
end
if abs(out_dc_v - vdd_cs/2) > 0.15
  echo ERROR: core output more than 0.15 V from mid-supply
  quit 1
end

* MISSION MODE, 2.4 TO 2.5 GHZ
* Point 10 of the 21 is 2.45 GHz.
ac lin 21 2.4e9 2.5e9
if abs(frequency[10] - 2.45e9) > 1e3
  echo ERROR: sweep does not hold 2.45 GHz at point 10
  quit 1
end
let gain = db(mag(v(rfout))/(mag(v(emf))/2))
let gain_rf = db(mag(v(rfout)/v(rfin)))
let gain_db = vecmin(gain)
let gain_2g45_db = gain[10]
let gain_rf_db = gain_rf[10]
if gain_db < -40
  echo ERROR: no gain, rfout dead
  quit 1
end
echo gain_db = $&gain_db
echo gain_2g45_db = $&gain_2g45_db
echo gain_rf_db = $&gain_rf_db
set mission_rf = "$&gain_rf_db"

* INPUT TAP ON
alter vselin dc = $&vdd_cs
ac lin 1 2.45e9 2.45e9
let gain_rf_tapin_db = db(mag(v(rfout)/v(rfin)))
let tapin_delta_db = gain_rf_tapin_db - $mission_rf
echo gain_rf_tapin_db = $&gain_rf_tapin_db
echo tapin_delta_db = $&tapin_delta_db
if abs(tapin_delta_db) > 10
  echo ERROR: the input tap run lost the signal path
  quit 1
end

* OUTPUT TAP ON
alter vselin dc = 0
alter vselout dc = $&vdd_cs
ac lin 1 2.45e9 2.45e9
let gain_rf_tapout_db = db(mag(v(rfout)/v(rfin)))
let tapout_delta_db = gain_rf_tapout_db - $mission_rf
echo gain_rf_tapout_db = $&gain_rf_tapout_db
echo tapout_delta_db = $&tapout_delta_db
if abs(tapout_delta_db) > 10
  echo ERROR: the output tap run lost the signal path
  quit 1
end

* WIDE SWEEP, MISSION MODE
alter vselout dc = 0
ac lin 201 1.5e9 3.5e9
let gain_wide_db = db(mag(v(rfout))/(mag(v(emf))/2))
let gain_rf_wide_db = db(mag(v(rfout)/v(rfin)))
set wr_singlescale
set wr_vecnames
wrdata ac_wide.dat gain_wide_db gain_rf_wide_db
.endc
.end
