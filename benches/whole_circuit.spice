* The deck includes tripsense_analog and the control parameters, defines the d_cosim model logic on
* the host's library, sets host_code, host_c0 and host_gain (the ports' codes, the gain in two's
* complement) and supply_start and supply_step_ns, and drives the digital plan_1 and plan_0 (0 trip,
* 1 agree search, 2 fine).
.func host_bit(value, place) {vdd*(floor(value/2**place) - 2*floor(value/2**(place + 1)))}
.csparam k_fast={k_fast} clk_period={clk_period} count_offset={count_offset} c0_scale={c0_scale}
.csparam gain_scale={gain_scale} gain_cold={gain_cold} gain_hot={gain_hot} gain_cold_c={gain_cold_c}
.csparam gain_hot_c={gain_hot_c}

* analog supply of the IP, and the logic's own for its buffers and loads, each through a source
* resistance, from supply_start to the corner's supply in 100 ns at supply_step_ns
vdd vdd_source 0 pwl(0 {supply_start} {supply_step_ns*1e-9} {supply_start} {(supply_step_ns + 100)*1e-9} {vdd})
rvdd vdd_source vdd 0.2
vdig vdig_source 0 pwl(0 {supply_start} {supply_step_ns*1e-9} {supply_start} {(supply_step_ns + 100)*1e-9} {vdd})
rvdig vdig_source vdig 0.2
vcount count 0 {n_fast}
rcount count 0 1meg
btemperature temperature 0 v=temper

* host clock at 125 MHz and reset, through a source impedance
vclk clk_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_source clk 100
cclk clk 0 5f
vreset reset_source 0 pwl(0 0 30n 0 30.1n {vdd})
rreset reset_source rst_n 100
creset rst_n 0 5f

* bridges
.model to_digital adc_bridge(in_low=0.8 in_high=0.8 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)

* control logic with the bench host, one library
aclk_in [clk rst_n] [clk_d rst_n_d] to_digital
alogic [gain_15 gain_14 gain_13 gain_12 gain_11 gain_10 gain_9 gain_8 gain_7 gain_6 gain_5 gain_4 gain_3 gain_2 gain_1 gain_0
+ clk_d rst_n_d sense_clk_d ref_clk_d q_lo_d q_hi_d code_15 code_14 code_13 code_12 code_11 code_10 code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 plan_1 plan_0
+ c0_19 c0_18 c0_17 c0_16 c0_15 c0_14 c0_13 c0_12 c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0]
+ [flag_d busy_d done_d bias_en_d sense_en_d ref_en_d t_d_d t_a_lo_d t_a_hi_d start_d finished_d control_rst_n_d] logic

* code of the host, which the trip deck writes while its measuring conversion runs
vcode_0 code_level_0 0 {host_bit(host_code, 0)}
vcode_1 code_level_1 0 {host_bit(host_code, 1)}
vcode_2 code_level_2 0 {host_bit(host_code, 2)}
vcode_3 code_level_3 0 {host_bit(host_code, 3)}
vcode_4 code_level_4 0 {host_bit(host_code, 4)}
vcode_5 code_level_5 0 {host_bit(host_code, 5)}
vcode_6 code_level_6 0 {host_bit(host_code, 6)}
vcode_7 code_level_7 0 {host_bit(host_code, 7)}
vcode_8 code_level_8 0 {host_bit(host_code, 8)}
vcode_9 code_level_9 0 {host_bit(host_code, 9)}
vcode_10 code_level_10 0 {host_bit(host_code, 10)}
vcode_11 code_level_11 0 {host_bit(host_code, 11)}
vcode_12 code_level_12 0 {host_bit(host_code, 12)}
vcode_13 code_level_13 0 {host_bit(host_code, 13)}
vcode_14 code_level_14 0 {host_bit(host_code, 14)}
vcode_15 code_level_15 0 {host_bit(host_code, 15)}
acode [code_level_15 code_level_14 code_level_13 code_level_12 code_level_11 code_level_10 code_level_9 code_level_8 code_level_7 code_level_6 code_level_5 code_level_4 code_level_3 code_level_2 code_level_1 code_level_0] [code_15 code_14 code_13 code_12 code_11 code_10 code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0] to_digital

* count and gain of the supply correction, which the trip deck writes with the code
vc0_0 c0_level_0 0 {host_bit(host_c0, 0)}
vc0_1 c0_level_1 0 {host_bit(host_c0, 1)}
vc0_2 c0_level_2 0 {host_bit(host_c0, 2)}
vc0_3 c0_level_3 0 {host_bit(host_c0, 3)}
vc0_4 c0_level_4 0 {host_bit(host_c0, 4)}
vc0_5 c0_level_5 0 {host_bit(host_c0, 5)}
vc0_6 c0_level_6 0 {host_bit(host_c0, 6)}
vc0_7 c0_level_7 0 {host_bit(host_c0, 7)}
vc0_8 c0_level_8 0 {host_bit(host_c0, 8)}
vc0_9 c0_level_9 0 {host_bit(host_c0, 9)}
vc0_10 c0_level_10 0 {host_bit(host_c0, 10)}
vc0_11 c0_level_11 0 {host_bit(host_c0, 11)}
vc0_12 c0_level_12 0 {host_bit(host_c0, 12)}
vc0_13 c0_level_13 0 {host_bit(host_c0, 13)}
vc0_14 c0_level_14 0 {host_bit(host_c0, 14)}
vc0_15 c0_level_15 0 {host_bit(host_c0, 15)}
vc0_16 c0_level_16 0 {host_bit(host_c0, 16)}
vc0_17 c0_level_17 0 {host_bit(host_c0, 17)}
vc0_18 c0_level_18 0 {host_bit(host_c0, 18)}
vc0_19 c0_level_19 0 {host_bit(host_c0, 19)}
vgain_0 gain_level_0 0 {host_bit(host_gain, 0)}
vgain_1 gain_level_1 0 {host_bit(host_gain, 1)}
vgain_2 gain_level_2 0 {host_bit(host_gain, 2)}
vgain_3 gain_level_3 0 {host_bit(host_gain, 3)}
vgain_4 gain_level_4 0 {host_bit(host_gain, 4)}
vgain_5 gain_level_5 0 {host_bit(host_gain, 5)}
vgain_6 gain_level_6 0 {host_bit(host_gain, 6)}
vgain_7 gain_level_7 0 {host_bit(host_gain, 7)}
vgain_8 gain_level_8 0 {host_bit(host_gain, 8)}
vgain_9 gain_level_9 0 {host_bit(host_gain, 9)}
vgain_10 gain_level_10 0 {host_bit(host_gain, 10)}
vgain_11 gain_level_11 0 {host_bit(host_gain, 11)}
vgain_12 gain_level_12 0 {host_bit(host_gain, 12)}
vgain_13 gain_level_13 0 {host_bit(host_gain, 13)}
vgain_14 gain_level_14 0 {host_bit(host_gain, 14)}
vgain_15 gain_level_15 0 {host_bit(host_gain, 15)}
acorrection [c0_level_19 c0_level_18 c0_level_17 c0_level_16 c0_level_15 c0_level_14 c0_level_13 c0_level_12 c0_level_11 c0_level_10 c0_level_9 c0_level_8 c0_level_7 c0_level_6 c0_level_5 c0_level_4 c0_level_3 c0_level_2 c0_level_1 c0_level_0 gain_level_15 gain_level_14 gain_level_13 gain_level_12 gain_level_11 gain_level_10 gain_level_9 gain_level_8 gain_level_7 gain_level_6 gain_level_5 gain_level_4 gain_level_3 gain_level_2 gain_level_1 gain_level_0] [c0_19 c0_18 c0_17 c0_16 c0_15 c0_14 c0_13 c0_12 c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 gain_15 gain_14 gain_13 gain_12 gain_11 gain_10 gain_9 gain_8 gain_7 gain_6 gain_5 gain_4 gain_3 gain_2 gain_1 gain_0] to_digital

* logic outputs into the IP through kit buffers
aout [bias_en_d sense_en_d ref_en_d t_d_d t_a_lo_d t_a_hi_d] [bias_en_b sense_en_b ref_en_b t_d_b t_a_lo_b t_a_hi_b] to_analog
xbias_en_buffer bias_en_b 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xsense_en_buffer sense_en_b 0 0 vdig vdig sense_en sky130_fd_sc_hd__buf_2
xref_en_buffer ref_en_b 0 0 vdig vdig ref_en sky130_fd_sc_hd__buf_2
xt_d_buffer t_d_b 0 0 vdig vdig t_d sky130_fd_sc_hd__buf_2
xt_a_lo_buffer t_a_lo_b 0 0 vdig vdig t_a_lo sky130_fd_sc_hd__buf_2
xt_a_hi_buffer t_a_hi_b 0 0 vdig vdig t_a_hi sky130_fd_sc_hd__buf_2

* the analog IP
xip sense_en ref_en bias_en t_d t_a_lo t_a_hi sense_clk ref_clk q_lo q_hi vdd 0 tripsense_analog

* IP outputs into the logic through its input cells
xsense_clk_load sense_clk 0 0 vdig vdig sense_clk_tree sky130_fd_sc_hd__clkbuf_4
xref_clk_load ref_clk 0 0 vdig vdig ref_clk_tree sky130_fd_sc_hd__clkbuf_4
xq_lo_load q_lo 0 0 vdig vdig q_lo_in sky130_fd_sc_hd__buf_1
xq_hi_load q_hi 0 0 vdig vdig q_hi_in sky130_fd_sc_hd__buf_1
ain [sense_clk_tree ref_clk_tree q_lo_in q_hi_in] [sense_clk_d ref_clk_d q_lo_d q_hi_d] to_digital

* host-side views for the measures
aview [start_d done_d flag_d finished_d control_rst_n_d] [start done flag finished control_rst_n] to_analog
