Mekra S-parameters, 100 MHz to 10 GHz, 50 ohm ports
.include ../spice/mekra.sp
.csparam vdd_cs = {vdd}

* DEVICE UNDER TEST
xdut rfin rfout tline iref en det_en sel_in sel_out vdd vdd vdd 0 mekra

.include mission_pins.sp

* PORTS
* RFOUT sits at 0 V behind the on-chip DC block, so both ports stay at 0 V DC.
vp1 rfin 0 dc 0 ac 1 portnum=1 z0=50
vp2 rfout 0 dc 0 ac 1 portnum=2 z0=50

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

* S-PARAMETERS
* 400 points a decade puts six points in 2.4 to 2.5 GHz.
sp dec 400 1e8 1e10
if length(S_1_1) < 800
  echo ERROR: short S-parameter sweep
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
