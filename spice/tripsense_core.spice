* rings, bias and ring clock buffers
.subckt tripsense_core sense_en ref_en bias_en sense_clk ref_clk vdd vss

xbias bias_en vbp vbn vdd vss tc_bias
xsense sense_en sense_ring vdd vss sense_osc
xref ref_en vbp vbn ref_ring vdd vss ref_osc

* ring clock buffers
xsense_buffer sense_ring vss vss vdd vdd sense_clk sky130_fd_sc_hd__clkbuf_2
xref_buffer ref_ring vss vss vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_2

* estimated wire loads
* These stand for the routing of the drawn core and go with this file once the layout replaces it.
cwire_vbp vbp vss 15f
cwire_vbn vbn vss 15f
* stage nodes are reached by their names inside the ring cells
cwire_sense_1 xsense.n1 vss 2f
cwire_sense_2 xsense.n2 vss 2f
cwire_sense_3 xsense.n3 vss 2f
cwire_sense_4 xsense.n4 vss 2f
cwire_sense_5 xsense.n5 vss 2f
cwire_sense_6 xsense.n6 vss 2f
cwire_ref_1 xref.n1 vss 2f
cwire_ref_2 xref.n2 vss 2f
cwire_ref_3 xref.n3 vss 2f
cwire_ref_4 xref.n4 vss 2f
cwire_ref_5 xref.n5 vss 2f
cwire_ref_6 xref.n6 vss 2f
cwire_sense_ring sense_ring vss 4f
cwire_ref_ring ref_ring vss 4f
cwire_sense_en sense_en vss 8f
cwire_ref_en ref_en vss 8f
cwire_bias_en bias_en vss 6f
cwire_sense_clk sense_clk vss 6f
cwire_ref_clk ref_clk vss 6f
.ends
