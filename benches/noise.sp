Mekra noise at 2.45 GHz, source at 290 K
.include ../spice/mekra.sp
.csparam vdd_cs = {vdd}

* DEVICE UNDER TEST
xdut rfin rfout tline iref en det_en sel_in sel_out vdd vdd vdd 0 mekra

.include mission_pins.sp

* RF SOURCE AND LOADS
vsrc emf 0 dc 0 ac 1
* 290 K source, so the noise figure follows the standard definition
rs emf rfin 50 temp=16.85
cmix rfout 0 150f
rmix rfout 0 2k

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

* NOISE
noise v(rfout) vsrc lin 1 2.45e9 2.45e9 1
setplot noise1
* figures.py finds every poly resistor's share by name and fails if there is none, or if none
* under the bias's instance (xdut.xbias, whose rppd sets the follower's bias and whose noise
* reaches RFOUT through vbf) makes noise. No device inside a leaf is named here.
if onoise_rs <= 0
  echo ERROR: source resistor makes no noise
  quit 1
end

* rppd noise vectors carry spaces in their names, which a column file can't hold.
print all > noise_all.txt

* NOISE FIGURE, 1.5 TO 3.5 GHZ
* The run leaves its integrated-noise plot current; the spectrum is the plot before it.
noise v(rfout) vsrc lin 41 1.5e9 3.5e9 1
setplot previous
if length(onoise_spectrum) <> 41
  echo ERROR: the wide noise sweep's spectrum is not the current plot
  quit 1
end
let nf_wide_db = 20*log10(onoise_spectrum/onoise_rs)
set wr_singlescale
set wr_vecnames
wrdata noise_wide.dat nf_wide_db
.endc
.end
