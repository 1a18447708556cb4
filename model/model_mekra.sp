Mekra model reference: whole-circuit mission-mode AC gain at 2.45 GHz
.include ../spice/mekra.sp
.csparam vdd_cs = {vdd}

* DEVICE UNDER TEST
xdut rfin rfout tline iref en det_en sel_in sel_out vdd vdd vdd 0 mekra

.include ../benches/mission_pins.sp

* RF SOURCE AND LOADS
vsrc emf 0 dc 0 ac 1
rs emf rfin 50
cmix rfout 0 150f
rmix rfout 0 2k

.control
set num_threads=1

* OPERATING POINT
op
let core_ma = 1e3*l.xdut.xlsn.l1#branch
echo mekra_core_ma = $&core_ma
if core_ma < 0.6 or core_ma > 1.1
  echo ERROR: core current outside 0.6 to 1.1 mA
  quit 1
end

* GAIN AT 2.45 GHZ, REFERRED TO THE AVAILABLE SOURCE VOLTAGE
ac lin 1 2.45e9 2.45e9
let gain = db(mag(v(rfout))/(mag(v(emf))/2))
echo mekra_gain_2g45_db = $&gain
.endc
.end
