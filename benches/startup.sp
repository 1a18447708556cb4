Mekra start-up from zero state and mission-mode power
.include ../spice/mekra.sp
.csparam vdd_cs = {vdd}

* DEVICE UNDER TEST
xdut rfin rfout tline iref en det_en sel_in sel_out vdd vdd_bias vdd_test 0 mekra

* SUPPLY AND REFERENCE
* The reference pin has its own source at the supply voltage, so that its power is counted apart.
* The bias's and the test circuits' supply pins are tied to vdd through 0 V sources that read
* their currents.
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
vtest vdd vdd_test 0
vrefsup refsup 0 {vdd}
iref refsup iref 10u
rref refsup iref 10Meg

* CONTROL PINS
* EN's driver has a supply of its own. The sequencer's kit buffers for det_en, sel_in and sel_out
* sit on drv, so their current is counted with the test circuits. EN's dc value (high) serves the
* mission-mode operating point after the transient, which starts from zero.
* EN rises 200 ns after the supply, as the port rule allows (low for at least 20 ns after VDD is
* valid). While EN is low the bias lines drift from where the enabled loop will hold them, so a
* later EN settles more slowly; from about 100 ns on the settling no longer grows.
.param en_at = 200n
.csparam en_at_cs = {en_at}
vdrven drven 0 {vdd}
ven en_s 0 dc {vdd} pwl(0 0 {en_at} 0 {en_at + 1n} {vdd})
ren en_s en_a 50
xben en en_a drven 0 sg13g2_buf_1
vdrv drv 0 {vdd}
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
.save l.xdut.xlsn.l1#branch vdd#branch vbias#branch vtest#branch vrefsup#branch vdrv#branch v(iref) v(en) v(xdut.xrf.out)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.xbias.rep_out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.5n 2u uic
let en_time = en_at_cs
echo en_time = $&en_time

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
meas tran idd_avg avg vdd#branch from=1.9u to=2u
meas tran iref_avg avg vrefsup#branch from=1.9u to=2u
meas tran vref_avg avg v(iref) from=1.9u to=2u
meas tran icore_end avg icore from=1.9u to=2u
meas tran out_end avg v(xdut.xrf.out) from=1.9u to=2u
meas tran en_end find v(en) at=2u
if idd_avg = 0 or iref_avg = 0 or vref_avg = 0 or icore_end = 0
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

* TEST-CIRCUIT CURRENT IN MISSION MODE
* From the operating point with EN high: leakage charges the floating nodes of the test circuits
* for far longer than the transient, so its last steps still hold their displacement currents.
* lna_det, both tsw and the x shunt's NOR draw from vdd_test (the idet line too, through the
* detector), the three buffers from drv.
let core_ma = 1e3*icore_end
echo core_ma = $&core_ma
echo out_end_v = $&out_end
set core_tran = "$&core_ma"
op
let test_supply_na = 1e9*vtest#branch
let drive_na = -1e9*vdrv#branch
let op_core_ma = 1e3*l.xdut.xlsn.l1#branch
if abs(op_core_ma - $core_tran) > 0.02*$core_tran
  echo ERROR: the operating point is not the settled mission mode of the transient
  quit 1
end
echo test_supply_na = $&test_supply_na
echo drive_na = $&drive_na

* POWER SPLIT IN MISSION MODE
* Each share is read at a supply terminal: the core at its source inductor, the bias at vdd_bias,
* the test circuits at vdd_test. The follower is the only other DC load on vdd, so it takes what
* the core leaves there. The reference current is the bias's too.
let core_ua = 1e6*l.xdut.xlsn.l1#branch
let bias_ua = 1e6*vbias#branch
let follower_ua = -1e6*(vdd#branch + vbias#branch + vtest#branch) - core_ua
let iref_ua = -1e6*vrefsup#branch
echo core_ua = $&core_ua
echo follower_ua = $&follower_ua
echo bias_ua = $&bias_ua
echo iref_ua = $&iref_ua
if core_ua <= 0 or follower_ua <= 0 or bias_ua <= 0 or iref_ua <= 0
  echo ERROR: a share of the supply current is not positive
  quit 1
end
let core_mw = 1e-3*core_ua*vdd_cs
let follower_mw = 1e-3*follower_ua*vdd_cs
let bias_mw = 1e-3*(bias_ua*vdd_cs + iref_ua*v(iref))
echo core_mw = $&core_mw
echo follower_mw = $&follower_mw
echo bias_mw = $&bias_mw
.endc
.end
