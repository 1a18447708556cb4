Mekra start-up from zero state and mission-mode power
.include ../spice/mekra.sp
.csparam vdd_cs = {vdd}

* DEVICE UNDER TEST
xdut rfin rfout tline iref en det_en sel_in sel_out vdd 0 mekra

* SUPPLY AND REFERENCE
* The reference pin has its own source at the supply voltage, so that its power is counted apart.
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iref refsup iref 10u
rref refsup iref 10Meg

* CONTROL PINS
* The drivers are the sequencer's kit buffers on their own supply, outside the macro's power.
vdrv drv 0 {vdd}
ven en_s 0 pwl(0 0 10n 0 11n {vdd})
ren en_s en_a 50
xben en en_a drv 0 sg13g2_buf_1
vdet det_s 0 0
rdet det_s det_a 50
xbdet det_en det_a drv 0 sg13g2_buf_1
vselin selin_s 0 0
rselin selin_s selin_a 50
xbselin sel_in selin_a drv 0 sg13g2_buf_1
vselout selout_s 0 0
rselout selout_s selout_a 50
xbselout sel_out selout_a drv 0 sg13g2_buf_1

* RF SOURCE AND LOADS
vsrc emf 0 dc 0
rs emf rfin 50
cmix rfout 0 150f
rmix rfout 0 2k
rmeter tline 0 1Meg
cmeter tline 0 10p

.options method=gear reltol=1e-4
.save l.xdut.xlsn.l1#branch vdd#branch vrefsup#branch v(iref) v(en) v(xdut.xrf.out)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.xbias.rep_out) @n.xdut.xbias.xrep.xmid.nsg13_lv_nmos[ids]
+ @n.xdut.xdet.xm3.nsg13_lv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.5n 2u uic
echo en_time = 1e-08

* CORE CURRENT AGAINST TIME
let icore = l.xdut.xlsn.l1#branch
wrdata startup.dat icore

* SETTLED STATE, LAST 100 NS
* Each result starts at zero, because a failed meas would keep an old value.
let idd_avg = 0
let iref_avg = 0
let vref_avg = 0
let icore_end = 0
let out_end = 0
let en_end = 0
let itest = -1
let irail = -1
meas tran idd_avg avg vdd#branch from=1.9u to=2u
meas tran iref_avg avg vrefsup#branch from=1.9u to=2u
meas tran vref_avg avg v(iref) from=1.9u to=2u
meas tran icore_end avg icore from=1.9u to=2u
meas tran out_end avg v(xdut.xrf.out) from=1.9u to=2u
meas tran en_end find v(en) at=2u
meas tran itest avg @n.xdut.xbias.xrep.xmid.nsg13_lv_nmos[ids] from=1.9u to=2u
meas tran irail avg @n.xdut.xdet.xm3.nsg13_lv_pmos[ids] from=1.9u to=2u
if idd_avg = 0 or iref_avg = 0 or vref_avg = 0 or icore_end = 0 or itest = -1 or irail = -1
  echo ERROR: a settled-state measurement failed
  quit 1
end
if en_end < 0.9*vdd_cs
  echo ERROR: EN did not rise
  quit 1
end
if icore_end < 0.6m or icore_end > 1.1m
  echo ERROR: core current outside 0.6 to 1.1 mA at the end of the run
  quit 1
end

* POWER FROM THE SUPPLY AND THE REFERENCE PIN
let power_mw = 1e3*(-idd_avg*vdd_cs - iref_avg*vref_avg)
echo power_mw = $&power_mw

* TEST-CIRCUIT CURRENT
* The detector's bias line, which lna_det's PMOS mirror must hold at zero, and the detector's rail
* switch, which carries every other current of lna_det. The switches and their inverters are static
* CMOS and are not counted.
let testckt_na = 1e9*(abs(itest) + abs(irail))
echo testckt_na = $&testckt_na
let core_ma = 1e3*icore_end
echo core_ma = $&core_ma
echo out_end_v = $&out_end
.endc
.end
