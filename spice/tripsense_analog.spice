* core, ring clock buffers and time comparator
.subckt tripsense_analog sense_en ref_en bias_en t_d t_a_lo t_a_hi sense_clk ref_clk q_lo q_hi vdd vss
xcore sense_en ref_en bias_en sense_out ref_out vdd vss tripsense_core
xcomparator t_d t_a_lo t_a_hi q_lo q_hi vdd vss time_comparator

* ring clock buffers
xsense_buffer sense_out vss vss vdd vdd sense_clk sky130_fd_sc_hd__clkbuf_2
xref_buffer ref_out vss vss vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_2

* estimated wire loads between the core, the buffers, the comparator and the control
cwire_sense_clk sense_clk vss 6f
cwire_ref_clk ref_clk vss 6f
cwire_t_d t_d vss 8f
cwire_t_a_lo t_a_lo vss 8f
cwire_t_a_hi t_a_hi vss 8f
cwire_q_lo q_lo vss 5f
cwire_q_hi q_hi vss 5f
.ends
