* lna_bias: core replica and its error amplifier
.subckt lna_bias iref en vbn vbp vbf vbs idet vdd vss

* REPLICA AND MIRRORS
xrep iref en vbp rep_out vbn vbf vbs idet vmid vdd vss bias_replica

* ERROR AMPLIFIER
* rep_out rising raises vbp and weakens the replica PMOS; Cc at vbp is the dominant pole.
xea rep_out vmid vbp en vdd vss bias_ea
.ends lna_bias
