Mekra whole circuit with its sequencer: enable, self-test command sequence, tone gain and AC reference
.include ../spice/mekra.sp
.csparam vdd_cs = {vdd}

* TIMELINE
* TCK runs at 13.9 MHz (72 ns), under the test port's 14 MHz; rising edges come at (k + 0.5) tck and
* the tester changes its inputs on the falling edges k tck. A command taken on rising edge m + 0.5
* is shifted from edge m - 3. The warm-up lasts the sequencer's 8-cycle dwell plus one, the
* baseline its 6-cycle dwell plus one: TLINE does not move from warm-up to baseline, so the
* baseline is read after 16 cycles (1.15 us) of warm-up settling.
* The input and output steps are held 9 cycles (648 ns); the reads end 646 ns into each step. The
* static detector's TLINE settles with a time constant of about 34 ns (R2 and R3 into the meter's
* 10 pF; the model's tline_tau_s at tt), 19 time constants within the hold; figures.py fails the
* run if a read still drifts by 2% of the input step. Set hold_cycles again from a new run
* whenever the detector changes.
.param tck = 72n
.param hold_cycles = 9
.param cmd_start = 18
.param cmd_base = {cmd_start + 9}
.param cmd_input = {cmd_base + 7}
.param cmd_output = {cmd_input + hold_cycles}
.param run_end = {(cmd_output + hold_cycles + 0.5)*tck}
* Read-chain headroom: after the output read the tone goes off and IREF, which idet and so the
* read current follow, steps 30% down and ramps to three times its value, so TLINE sweeps from
* under the baseline past the read chain's compression through the pins alone (the static
* detector's read current is one eighth of M7's, so TLINE moves as IREF does, not twelve times). A tone step of its own would cost
* about 10 ps steps for each level; the ramp runs on the 0.5 ns steps of a toneless run (about
* 10% more run time). 3.6 us keeps TLINE's lag (tau under 45 ns) under 30 mV at 0.3 V/us.
* IREF reaches the read current through the bias, whose own gain drifts with IREF (about 2% per
* 100 mV of TLINE at ss_cold, against I7 in scratch runs), so the figure errs low there.
.param sweep_wait = 300n
.param sweep_ramp = 3.6u
.param iref_nom = 10u
.param iref_lo = 7u
.param iref_hi = 30u
.param sweep_t1 = {run_end + sweep_wait}
.param sweep_t2 = {sweep_t1 + sweep_ramp}
* Reads and tone windows: 60 ns (147 periods of 2.45 GHz) ending 2 ns before each step's end.
* The reference tone comes on 40 ns before its window (the tone gain settles to 0.005 dB within
* 25 ns). The test tone comes on with the baseline step: it moves TLINE by about 5 uV through the
* bias lines, which settles in about 450 ns at tt.
.param read_end_base = {(cmd_input + 0.5)*tck - 2n}
.param read_end_input = {(cmd_output + 0.5)*tck - 2n}
.param read_end_output = {run_end - 2n}
.param window = 60n
.param lead = 40n
.param ref_end = {(cmd_start - 3)*tck}
.csparam tck_cs = {tck}
.csparam run_end_cs = {run_end}
.csparam sweep_t1_cs = {sweep_t1}
.csparam sweep_t2_cs = {sweep_t2}
.csparam iref_lo_cs = {iref_lo}
.csparam iref_hi_cs = {iref_hi}
.csparam ref_end_cs = {ref_end}
.csparam read_end_base_cs = {read_end_base}
.csparam read_end_input_cs = {read_end_input}
.csparam read_end_output_cs = {read_end_output}
.csparam window_cs = {window}
.csparam frame_base_cs = {cmd_base*tck}
.csparam frame_input_cs = {cmd_input*tck}
.csparam frame_output_cs = {cmd_output*tck}

* DEVICE UNDER TEST
xdut rfin rfout tline iref en det_en sel_in sel_out vdd vdd vdd 0 mekra

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref pwl(0 {iref_nom} {run_end} {iref_nom} {run_end + 1n} {iref_lo} {sweep_t1} {iref_lo} {sweep_t2} {iref_hi})
rref vdd iref 10Meg

* ENABLE
* The dc value (high) serves the AC reference after the transient; the transient starts from zero.
ven en_s 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
ren en_s en_a 50
xben en en_a vdd 0 sg13g2_buf_1

* TEST PORT FROM THE TESTER
* START 101 is shifted from 1.08 us (1.07 us after EN) and taken at 1.33 us; NEXT 110 follows as
* soon as the dwell allows (warm-up, baseline) or after the hold (input and output).
vtck tck_s 0 dc 0 pulse(0 {vdd} {tck/2} 1n 1n {tck/2 - 1n} {tck})
rtck tck_s tck 50
vtsel tsel_s 0 dc 0 pwl(0 0
+ {(cmd_start - 3)*tck} 0 {(cmd_start - 3)*tck + 1n} {vdd} {cmd_start*tck} {vdd} {cmd_start*tck + 1n} 0
+ {(cmd_base - 3)*tck} 0 {(cmd_base - 3)*tck + 1n} {vdd} {cmd_base*tck} {vdd} {cmd_base*tck + 1n} 0
+ {(cmd_input - 3)*tck} 0 {(cmd_input - 3)*tck + 1n} {vdd} {cmd_input*tck} {vdd} {cmd_input*tck + 1n} 0
+ {(cmd_output - 3)*tck} 0 {(cmd_output - 3)*tck + 1n} {vdd} {cmd_output*tck} {vdd} {cmd_output*tck + 1n} 0)
rtsel tsel_s tsel 50
vtdi tdi_s 0 dc 0 pwl(0 0
+ {(cmd_start - 3)*tck} 0 {(cmd_start - 3)*tck + 1n} {vdd} {(cmd_start - 2)*tck} {vdd}
+ {(cmd_start - 2)*tck + 1n} 0 {(cmd_start - 1)*tck} 0 {(cmd_start - 1)*tck + 1n} {vdd}
+ {cmd_start*tck} {vdd} {cmd_start*tck + 1n} 0
+ {(cmd_base - 3)*tck} 0 {(cmd_base - 3)*tck + 1n} {vdd} {(cmd_base - 1)*tck} {vdd} {(cmd_base - 1)*tck + 1n} 0
+ {(cmd_input - 3)*tck} 0 {(cmd_input - 3)*tck + 1n} {vdd} {(cmd_input - 1)*tck} {vdd} {(cmd_input - 1)*tck + 1n} 0
+ {(cmd_output - 3)*tck} 0 {(cmd_output - 3)*tck + 1n} {vdd} {(cmd_output - 1)*tck} {vdd} {(cmd_output - 1)*tck + 1n} 0)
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
* A -50 dBm tone (2 mV peak EMF) in mission mode, before the command, gives the small-signal
* reference. The -30 dBm test tone (20 mV peak EMF) comes on with the baseline step and stays on
* through the baseline, input and output reads, as the tester applies it; the gain window is the
* baseline read's. The warm-up needs no tone, and every step with a tone on costs run time: the
* tone holds the step near 10 ps, where the steps without it are 100 ps or more.
* d_cosim's simulator can't be run a second time in one ngspice process, so the reference can't
* come from an .ac analysis after the transient.
venv env 0 pwl(0 0 {ref_end - window - lead} 0 {ref_end - window - lead + 0.1n} 2m {ref_end} 2m
+ {ref_end + 0.1n} 0 {(cmd_base + 0.5)*tck} 0 {(cmd_base + 0.5)*tck + 0.1n} 20m {run_end} 20m
+ {run_end + 0.1n} 0)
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

let sim_length_us = 1e6*sweep_t2_cs
echo sim_length_us = $&sim_length_us
* the supply that the tester applies and reads
let vdd_v = vdd_cs
echo vdd_v = $&vdd_v
* Steps without the tone may grow to 0.5 ns; TLINE moves on tens of nanoseconds.
tran 0.1n $&sweep_t2_cs 0 0.5n

* WINDOWS
let tone_f0 = 2.45e9
let tone_t2 = read_end_base_cs
let tone_t1 = tone_t2 - window_cs
let ref_t2 = ref_end_cs
let ref_t1 = ref_t2 - window_cs
let in_t2 = read_end_input_cs
let in_t1 = in_t2 - window_cs
let out_t2 = read_end_output_cs
let out_t1 = out_t2 - window_cs
echo tone_f0 = $&tone_f0
echo tone_t1 = $&tone_t1
echo tone_t2 = $&tone_t2
echo ref_t1 = $&ref_t1
echo ref_t2 = $&ref_t2

* SEQUENCE CHECKS
* Each value starts out of range, because a failed meas keeps an old one.
let warm_at = frame_base_cs - tck_cs
let base_at = tone_t1
let in_at = in_t1
let out_at = out_t1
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
meas tran en_end find v(en) at=$&ref_t1
meas tran det_warm find v(det_en) at=$&warm_at
meas tran selin_base find v(sel_in) at=$&base_at
meas tran selin_in find v(sel_in) at=$&in_at
meas tran selout_in find v(sel_out) at=$&in_at
meas tran selout_out find v(sel_out) at=$&out_at
* TDO at each command's TSEL fall, and before the output read
meas tran tdo_warm find v(tdo) at=$&frame_base_cs
meas tran tdo_base find v(tdo) at=$&frame_input_cs
meas tran tdo_in find v(tdo) at=$&frame_output_cs
meas tran tdo_out find v(tdo) at=$&out_at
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

* REFERENCE WINDOW
* The test-tone window sits at the end of the baseline step (taps off, x shunted); the reference
* window is mission mode (EN high, sequencer idle, outputs low).
let ref_core = -1
let ref_det = -1
let ref_selin = -1
let ref_selout = -1
meas tran ref_core avg l.xdut.xlsn.l1#branch from=$&ref_t1 to=$&ref_t2
meas tran ref_det max v(det_en) from=$&ref_t1 to=$&ref_t2
meas tran ref_selin max v(sel_in) from=$&ref_t1 to=$&ref_t2
meas tran ref_selout max v(sel_out) from=$&ref_t1 to=$&ref_t2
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

* TESTER READINGS, LAST 60 NS OF EACH STEP
* Each read's drift is its last 10 ns against its first 10 ns; figures.py leaves the self-test
* estimate out when a read still drifts by more than 2% of the input step.
let vbase = -1
let vin = -1
let vout = -1
meas tran vbase avg v(tline) from=$&tone_t1 to=$&tone_t2
meas tran vin avg v(tline) from=$&in_t1 to=$&in_t2
meas tran vout avg v(tline) from=$&out_t1 to=$&out_t2
let e0 = tone_t1 + 10n
let e1 = tone_t2 - 10n
let e2 = in_t1 + 10n
let e3 = in_t2 - 10n
let e4 = out_t1 + 10n
let e5 = out_t2 - 10n
let base_start = -1
let base_end = -1
let in_start = -1
let in_end = -1
let out_start = -1
let out_end = -1
meas tran base_start avg v(tline) from=$&tone_t1 to=$&e0
meas tran base_end avg v(tline) from=$&e1 to=$&tone_t2
meas tran in_start avg v(tline) from=$&in_t1 to=$&e2
meas tran in_end avg v(tline) from=$&e3 to=$&in_t2
meas tran out_start avg v(tline) from=$&out_t1 to=$&e4
meas tran out_end avg v(tline) from=$&e5 to=$&out_t2
if vbase <= 0 or vin <= 0 or vout <= 0 or base_start <= 0 or base_end <= 0
  echo ERROR: a TLINE reading failed or is not above VSS
  quit 1
end
if in_start <= 0 or in_end <= 0 or out_start <= 0 or out_end <= 0
  echo ERROR: a TLINE reading failed or is not above VSS
  quit 1
end
let vbase_mv = 1e3*vbase
let vin_mv = 1e3*vin
let vout_mv = 1e3*vout
let input_step_mv = vin_mv - vbase_mv
let output_step_mv = vout_mv - vbase_mv
let base_drift_uv = 1e6*(base_end - base_start)
let in_drift_uv = 1e6*(in_end - in_start)
let out_drift_uv = 1e6*(out_end - out_start)
echo vbase_mv = $&vbase_mv
echo vin_mv = $&vin_mv
echo vout_mv = $&vout_mv
echo input_step_mv = $&input_step_mv
echo output_step_mv = $&output_step_mv
echo base_drift_uv = $&base_drift_uv
echo in_drift_uv = $&in_drift_uv
echo out_drift_uv = $&out_drift_uv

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

* READ-CHAIN SWEEP
* figures.py takes IREF as the straight line between these points and TLINE from tline.dat.
let sweep_t1 = sweep_t1_cs
let sweep_t2 = sweep_t2_cs
let sweep_iref_lo_ua = 1e6*iref_lo_cs
let sweep_iref_hi_ua = 1e6*iref_hi_cs
echo sweep_t1 = $&sweep_t1
echo sweep_t2 = $&sweep_t2
echo sweep_iref_lo_ua = $&sweep_iref_lo_ua
echo sweep_iref_hi_ua = $&sweep_iref_hi_ua

* TLINE AND THE TEST PORT, EVERY 2 NS
* linearize puts the record on the tran step's 0.1 ns grid, and every twentieth point is kept.
setscale time
linearize v(tline) v(det_en) v(sel_in) v(sel_out) v(tdo)
let trace_step = 20
let trace_count = floor((length(time) - 1)/trace_step) + 1
let time_trace = vector(trace_count)
let tline_trace = vector(trace_count)
let det_en_trace = vector(trace_count)
let sel_in_trace = vector(trace_count)
let sel_out_trace = vector(trace_count)
let tdo_trace = vector(trace_count)
let point = 0
while point < trace_count
  let time_trace[point] = time[point*trace_step]
  let tline_trace[point] = v(tline)[point*trace_step]
  let det_en_trace[point] = v(det_en)[point*trace_step]
  let sel_in_trace[point] = v(sel_in)[point*trace_step]
  let sel_out_trace[point] = v(sel_out)[point*trace_step]
  let tdo_trace[point] = v(tdo)[point*trace_step]
  let point = point + 1
end
setscale time_trace
wrdata tline.dat tline_trace det_en_trace sel_in_trace sel_out_trace tdo_trace
.endc
.end
