lna_det alone: the self-test's steps and the read chain's compression, from an ideal idet
* Outside CI (make readchain). The detector runs alone from an ideal 10 uA idet, the bias's idet
* at tt, so the read chain is probed without the bias: the system bench's IREF sweep moves the
* cancel and M7 together and reads their tracking as well (doc/sizing.md, Headroom).
* 1. Steps: a 2.45 GHz tone through a 65 fF tap capacitor, off, then 7 mV, then 49 mV: the
*    input and output steps come out at or over the system run's (143 against 136 mV of output
*    step at tt, 201 against 187 mV at ss_cold).
* 2. Compression: a current drawn from the read diode's node nd, which the read diode M8 supplies
*    as it does M7's tone current, from 0 to 8 uA. The output step compresses by 0.1 dB at the
*    level where TLINE's rise over the baseline, divided by the current drawn, falls 0.1 dB under
*    the gain at the baseline. The node is named inside the leaf, so this deck runs on the
*    schematic of lna_det.
* 3. Windows: the same current from -2.5 to 5 uA in 1 nA steps moves the read current as a
*    mismatch of M7 against the cancel does, from the read diode's cut-off past the chain's
*    compression; readchain/window.py finds where the chain's own error in the estimate leaves
*    the tester procedure's budget, and checks the procedure's windows against it.
.include ../build/cells/lna_det.spice
.csparam vdd_cs = {vdd}
vdd vdd 0 {vdd}
vden den 0 {vdd}
iidet idet 0 10u
venv env 0 pwl(0 0 1.5u 0 1.501u 7m 2.5u 7m 2.501u 49m)
bsrc src 0 v = v(env)*sin(2*pi*2.45e9*time)
cct src in 65f
xdet in tline den idet vdd 0 lna_det
iinj xdet.nd 0 0
rm tline 0 1Meg
cm tline 0 10p
.options method=gear reltol=1e-4
.save v(tline)
.control
set num_threads=1
tran 0.05n 3.5u 0 0.5n
let vb = 0
let vi = 0
let vo = 0
meas tran vb avg v(tline) from=1.4u to=1.5u
meas tran vi avg v(tline) from=2.4u to=2.5u
meas tran vo avg v(tline) from=3.4u to=3.5u
let vbase_mv = 1e3*vb
let in_step_mv = 1e3*(vi - vb)
let out_step_mv = 1e3*(vo - vb)
echo vbase_mv = $&vbase_mv
echo in_step_mv = $&in_step_mv
echo out_step_mv = $&out_step_mv

* the DC sweep starts at 0 drawn, so its first point is the baseline
dc iinj 0 8u 10n
let tl = v(tline)
let n = length(tl)
let g0 = (tl[1] - tl[0])/10n
let thr = g0*10^(-0.1/20)
let k = 1
let top = -1
while k < n
  if top < 0
    if (tl[k] - tl[0])/(k*10n) < thr
      let top = tl[k]
    end
  end
  let k = k + 1
end
if top < 0
  echo error: the read chain did not compress by 0.1 dB within the sweep
  quit 1
end
let dc_base_mv = 1e3*tl[0]
let chain_gain_kohm = 1e-3*g0
let chain_top_mv = 1e3*top
let headroom_mv = chain_top_mv - tran1.vbase_mv - tran1.out_step_mv
echo dc_base_mv = $&dc_base_mv
echo chain_gain_kohm = $&chain_gain_kohm
echo chain_top_mv = $&chain_top_mv
echo headroom_mv = $&headroom_mv

* WINDOWS
set wr_singlescale
set wr_vecnames
dc iinj -2.5u 5u 1n
let tl = v(tline)
wrdata window.dat tl
.endc
.end
