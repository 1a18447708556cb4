Mekra bias loop gain, broken where the error amplifier meets the replica PMOS gate

* BROKEN COPY OF LNA_BIAS
* This copy comes before mekra.sp, so ngspice keeps it and ignores the definition there.
* It differs from spice/lna_bias.sp only in the lines marked BREAK: rep_pg is a pure gate,
* closed for DC through lbrk and driven in AC through cbrk.
.subckt lna_bias iref en vbn vbp vbf vbs idet vdd vss

* REPLICA AND MIRRORS
xrep iref en pgx rep_out vbn vbf vbs idet vmid vdd vss bias_replica

* ERROR AMPLIFIER
* rep_out rising raises vbp and weakens the replica PMOS; Cc at vbp is the dominant pole.
xea rep_out vmid vbp en vdd vss bias_ea
lbrk vbp pgx 1e6 $ BREAK
cbrk inj pgx 1 $ BREAK
vinj inj 0 dc 0 ac 1 $ BREAK
.ends lna_bias

.include ../spice/mekra.sp
.include mission_pins.sp

* DEVICE UNDER TEST
xdut rfin rfout tline iref en det_en sel_in sel_out vdd vdd vdd 0 mekra

* RF SOURCE AND LOAD
vsrc emf 0 dc 0
rs emf rfin 50
cmix rfout 0 150f
rmix rfout 0 2k

.save v(xdut.vbp) v(xdut.xbias.pgx) l.xdut.xlsn.l1#branch v(xdut.xbias.rep_out) v(xdut.xbias.vmid)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let core_ma = 1e3*l.xdut.xlsn.l1#branch
let rep_out_v = v(xdut.xbias.rep_out)
let vmid_v = v(xdut.xbias.vmid)
echo core_ma = $&core_ma
echo rep_out_v = $&rep_out_v
echo vmid_v = $&vmid_v
if abs(rep_out_v - vmid_v) > 0.05
  echo ERROR: the loop does not hold the replica output at vmid
  quit 1
end

* LOOP GAIN
ac dec 20 1e3 1e10
let lg = -v(xdut.vbp)/v(xdut.xbias.pgx)
wrdata loop.dat lg
.endc
.end
