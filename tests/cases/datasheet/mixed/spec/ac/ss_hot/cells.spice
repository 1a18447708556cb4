* The cells of bench ac
* lna_rf
.subckt lna_rf g sn sp rfout vbn vbp vbf vbs vdd vss
.ends
