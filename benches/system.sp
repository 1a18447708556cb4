Mekra whole circuit with its sequencer: enable, self-test command sequence, tone gain and AC reference
.include ../spice/mekra.sp
.csparam vdd_cs = {vdd}

* DEVICE UNDER TEST
xdut rfin rfout tline iref en det_en sel_in sel_out vdd 0 mekra

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10Meg

* ENABLE
* The dc value (high) serves the AC reference after the transient; the transient starts from zero.
ven en_s 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
ren en_s en_a 50
xben en en_a vdd 0 sg13g2_buf_1

* TEST PORT FROM THE TESTER (10 MHz, inputs change on the falling TCK edge)
* Commands: START 101 at 1.1 us, then NEXT 110 once TDO is high, entering baseline at 2.35 us,
* input at 3.05 us and output at 3.75 us.
vtck tck_s 0 dc 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rtck tck_s tck 50
vtsel tsel_s 0 dc 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.4u {vdd} 1.401u 0
+ 2.0u 0 2.001u {vdd} 2.3u {vdd} 2.301u 0
+ 2.7u 0 2.701u {vdd} 3.0u {vdd} 3.001u 0
+ 3.4u 0 3.401u {vdd} 3.7u {vdd} 3.701u 0)
rtsel tsel_s tsel 50
vtdi tdi_s 0 dc 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.2u {vdd} 1.201u 0 1.3u 0 1.301u {vdd} 1.4u {vdd} 1.401u 0
+ 2.0u 0 2.001u {vdd} 2.2u {vdd} 2.201u 0
+ 2.7u 0 2.701u {vdd} 2.9u {vdd} 2.901u 0
+ 3.4u 0 3.401u {vdd} 3.6u {vdd} 3.601u 0)
rtdi tdi_s tdi 50

* SEQUENCER (Icarus through d_cosim)
* Bridge times follow the kit's cells: about 0.3 ns clock to output, 0.1 ns edges.
aseqin [tck en tsel tdi] [dtck den dtsel dtdi] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
aseq [dtck den dtsel dtdi] [dtdo ddet dselin dselout] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mekra_seq.vvp"] delay=300p
aseqout [dtdo ddet dselin dselout] [tdo det_a selin_a selout_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbdet det_en det_a vdd 0 sg13g2_buf_1
xbselin sel_in selin_a vdd 0 sg13g2_buf_1
xbselout sel_out selout_a vdd 0 sg13g2_buf_1

* RF SOURCE AND LOADS
* A -50 dBm tone (2 mV peak EMF) from 0.75 to 1.0 us, in mission mode before the command, gives the
* small-signal reference. The -30 dBm test tone (20 mV peak EMF) runs from 100 ns before the baseline
* step to the end of the run. The warm-up needs no tone, and every step with a tone on costs run time.
* d_cosim's simulator can't be run a second time in one ngspice process, so the reference can't
* come from an .ac analysis after the transient.
venv env 0 pwl(0 0 0.75u 0 0.7501u 2m 1.0u 2m 1.0001u 0 2.25u 0 2.2501u 20m)
bemf emf 0 v = v(env)*sin(2*pi*2.45e9*time)
rs emf rfin 50 temp=16.85
cmix rfout 0 150f
rmix rfout 0 2k
rmeter tline 0 1Meg
cmeter tline 0 10p

.options method=trap reltol=1e-4
.save v(emf) v(rfin) v(rfout) v(tline) v(tdo) v(en) v(det_en) v(sel_in) v(sel_out)
+ l.xdut.xlsn.l1#branch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.1n 4.45u

* SEQUENCE CHECKS
* Each value starts out of range, because a failed meas keeps an old one.
let en_end = -1
let det_warm = -1
let selin_base = -1
let selin_in = -1
let selout_in = -1
let selout_out = -1
let tdo_warm = -1
let tdo_base = -1
let tdo_in = -1
let tdo_out = -1
meas tran en_end find v(en) at=1u
meas tran det_warm find v(det_en) at=2u
meas tran selin_base find v(sel_in) at=2.7u
meas tran selin_in find v(sel_in) at=3.4u
meas tran selout_in find v(sel_out) at=3.4u
meas tran selout_out find v(sel_out) at=4.1u
meas tran tdo_warm find v(tdo) at=2.3u
meas tran tdo_base find v(tdo) at=3.0u
meas tran tdo_in find v(tdo) at=3.7u
meas tran tdo_out find v(tdo) at=4.4u
let high = 0.9*vdd_cs
let low = 0.1*vdd_cs
if en_end < high or det_warm < high or selin_in < high or selout_out < high
  echo ERROR: the sequencer did not reach its steps
  quit 1
end
if abs(selin_base) > low or abs(selout_in) > low
  echo ERROR: a tap was on outside its step
  quit 1
end
if tdo_warm < high or tdo_base < high or tdo_in < high or tdo_out < high
  echo ERROR: a step was advanced before TDO flagged it
  quit 1
end

* GAIN AND REFERENCE WINDOWS, 490 PERIODS EACH
* The test-tone window sits in the baseline step (taps off, x shunted); the reference window is
* mission mode (EN high, sequencer idle, outputs low).
let tone_f0 = 2.45e9
let tone_t1 = 2.5e-6
let tone_t2 = 2.7e-6
let ref_t1 = 0.8e-6
let ref_t2 = 1.0e-6
echo tone_f0 = $&tone_f0
echo tone_t1 = $&tone_t1
echo tone_t2 = $&tone_t2
echo ref_t1 = $&ref_t1
echo ref_t2 = $&ref_t2
let ref_core = -1
let ref_det = -1
let ref_selin = -1
let ref_selout = -1
meas tran ref_core avg l.xdut.xlsn.l1#branch from=0.8u to=1.0u
meas tran ref_det max v(det_en) from=0.8u to=1.0u
meas tran ref_selin max v(sel_in) from=0.8u to=1.0u
meas tran ref_selout max v(sel_out) from=0.8u to=1.0u
if abs(ref_det) > low or abs(ref_selin) > low or abs(ref_selout) > low
  echo ERROR: the reference window is not in mission mode
  quit 1
end
let ac_core_ma = 1e3*ref_core
if ac_core_ma < 0.6 or ac_core_ma > 1.1
  echo ERROR: core current in the reference window outside 0.6 to 1.1 mA
  quit 1
end
echo ac_core_ma = $&ac_core_ma

* TESTER READINGS, LAST TENTH OF EACH 700 NS STEP
let vbase = -1
let vin = -1
let vout = -1
let base_start = -1
let base_end = -1
meas tran vbase avg v(tline) from=2.98u to=3.05u
meas tran vin avg v(tline) from=3.68u to=3.75u
meas tran vout avg v(tline) from=4.38u to=4.45u
meas tran base_start avg v(tline) from=2.98u to=2.99u
meas tran base_end avg v(tline) from=3.04u to=3.05u
if vbase <= 0 or vin <= 0 or vout <= 0 or base_start <= 0 or base_end <= 0
  echo ERROR: a TLINE reading failed or is not above VSS
  quit 1
end
let vbase_mv = 1e3*vbase
let vin_mv = 1e3*vin
let vout_mv = 1e3*vout
let input_step_mv = vin_mv - vbase_mv
let output_step_mv = vout_mv - vbase_mv
let base_drift_uv = 1e6*(base_end - base_start)
echo vbase_mv = $&vbase_mv
echo vin_mv = $&vin_mv
echo vout_mv = $&vout_mv
echo input_step_mv = $&input_step_mv
echo output_step_mv = $&output_step_mv
echo base_drift_uv = $&base_drift_uv

* WAVEFORMS FROM THE REFERENCE WINDOW TO THE END OF THE GAIN WINDOW
* figures.py takes the Fourier amplitudes on the simulator's own steps.
let lo = 0
let hi = length(time) - 1
while hi - lo > 1
  let mid = floor((lo + hi)/2)
  if time[mid] < ref_t1
    let lo = mid
  else
    let hi = mid
  end
end
let first = lo
let hi = length(time) - 1
while hi - lo > 1
  let mid = floor((lo + hi)/2)
  if time[mid] <= tone_t2
    let lo = mid
  else
    let hi = mid
  end
end
let last = hi
let time_window = time[first,last]
let rfout_window = v(rfout)[first,last]
let rfin_window = v(rfin)[first,last]
let emf_window = v(emf)[first,last]
setscale time_window
wrdata tone.dat rfout_window rfin_window emf_window
.endc
.end
