* rings and bias, drawn as one common-centroid core
.subckt tripsense_core sense_en ref_en bias_en sense_out ref_out vdd vss
xbias bias_en vbp vbn vdd vss tc_bias
xsense sense_en sense_out vdd vss sense_osc
xref ref_en vbp vbn ref_out vdd vss ref_osc
.ends
