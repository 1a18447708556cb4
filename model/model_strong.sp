Mekra model record: whole-circuit self-test reads at the test tone and 20 dB above it
.include ../spice/mekra.sp

* TONE AND READS
* Each read starts from the test-mode operating point with one tap on and runs 120 ns; the
* record's last 60 periods give three windows for the TLINE level. The meter's 10 pF is left
* out, so TLINE settles with the detector's own time constants; its DC level is the same.
* 64 points a period: at 20 the record gives RFOUT's amplitude 4% low (tt, against 64).
.param f0 = 2.45e9
.param stop = 120n
.csparam f0_cs = {f0}
.csparam vdd_cs = {vdd}
.csparam stop_cs = {stop}

* DEVICE UNDER TEST, TEST MODE
xdut rfin rfout tline iref en det_en sel_in sel_out vdd vdd vdd 0 mekra

* SUPPLY, REFERENCE AND CONTROL PINS
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10Meg
ven en_s 0 {vdd}
ren en_s en_a 50
xben en en_a vdd 0 sg13g2_buf_1
vdet det_s 0 {vdd}
rdet det_s det_a 50
xbdet det_en det_a vdd 0 sg13g2_buf_1
vselin selin_s 0 0
rselin selin_s selin_a 50
xbselin sel_in selin_a vdd 0 sg13g2_buf_1
vselout selout_s 0 0
rselout selout_s selout_a 50
xbselout sel_out selout_a vdd 0 sg13g2_buf_1

* RF SOURCE, LOAD AND METER
vtone emf 0 dc 0 sin(0 20m {f0})
rs emf rfin 50
cmix rfout 0 150f
rmix rfout 0 2k
rmeter tline 0 1Meg

.options method=gear reltol=1e-4
.tran {1/(64*f0)} {stop} 0 {1/(64*f0)}
.save v(tline)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BASELINE
op
let base = v(tline)
echo strong_base_v = $&base

* READS: -30 DBM AND -10 DBM, INPUT TAP THEN OUTPUT TAP
let emf_low = 2*sqrt(2*50*1e-3*10^(-30/10))
let emf_high = 2*sqrt(2*50*1e-3*10^(-10/10))
set emf_low = "$&emf_low"
set emf_high = "$&emf_high"

alter @vtone[sin] = [ 0 $emf_low $&f0_cs ]
alter vselin dc = $&vdd_cs
run
linearize v(tline)
wrdata strong_0.dat v(tline)

alter vselin dc = 0
alter vselout dc = $&vdd_cs
run
linearize v(tline)
wrdata strong_1.dat v(tline)

alter @vtone[sin] = [ 0 $emf_high $&f0_cs ]
alter vselout dc = 0
alter vselin dc = $&vdd_cs
run
linearize v(tline)
wrdata strong_2.dat v(tline)

alter vselin dc = 0
alter vselout dc = $&vdd_cs
run
linearize v(tline)
wrdata strong_3.dat v(tline)

echo strong_reads = 4
echo strong_stop_s = $&stop_cs
.endc
.end
