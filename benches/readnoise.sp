Mekra TLINE noise in the self-test's read states
.include ../spice/mekra.sp
.csparam vdd_cs = {vdd}

* DEVICE UNDER TEST
* The instances that draw mismatch (the macro, then the kit buffers of EN, det_en, sel_in and
* sel_out) come in the system deck's order, so a mismatch sample draws the same part in both.
xdut rfin rfout tline iref en det_en sel_in sel_out vdd vdd vdd 0 mekra

.include mission_pins.sp

* RF SOURCE AND LOADS
* The tone is off: .noise runs on the DC operating point of each read state. The source's 50 ohm
* sits at 290 K, as in the system deck.
vsrc emf 0 dc 0 ac 1
rs emf rfin 50 temp=16.85
cmix rfout 0 150f
rmix rfout 0 2k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BASELINE STATE: detector on, x shunted
alter vdet dc = $&vdd_cs
op
let noise_core_ma = 1e3*l.xdut.xlsn.l1#branch
let noise_vbase_mv = 1e3*v(tline)
let noise_det_en = v(det_en)
echo noise_core_ma = $&noise_core_ma
echo noise_vbase_mv = $&noise_vbase_mv
if noise_det_en < 0.9*vdd_cs
  echo ERROR: det_en is not high in the baseline state
  quit 1
end
if noise_core_ma < 0.6 or noise_core_ma > 1.1
  echo ERROR: core current outside 0.6 to 1.1 mA
  quit 1
end

* Ten points a decade from 10 mHz to 1 GHz; the spectrum is the plot before the integrated one.
noise v(tline) vsrc dec 10 0.01 1e9 1
setplot previous
let base_density = onoise_spectrum
wrdata readnoise_base.dat base_density

* INPUT STATE: tsw_in on
alter vselin dc = $&vdd_cs
op
let noise_sel_in = v(sel_in)
if noise_sel_in < 0.9*vdd_cs
  echo ERROR: sel_in is not high in the input state
  quit 1
end
noise v(tline) vsrc dec 10 0.01 1e9 1
setplot previous
let input_density = onoise_spectrum
wrdata readnoise_input.dat input_density

* OUTPUT STATE: tsw_out on
alter vselin dc = 0
alter vselout dc = $&vdd_cs
op
let noise_sel_in = v(sel_in)
let noise_sel_out = v(sel_out)
if noise_sel_in > 0.1*vdd_cs or noise_sel_out < 0.9*vdd_cs
  echo ERROR: the taps are not in the output state
  quit 1
end
noise v(tline) vsrc dec 10 0.01 1e9 1
setplot previous
let output_density = onoise_spectrum
wrdata readnoise_output.dat output_density
.endc
.end
