tripsense whole circuit: a measuring conversion ended by a reset, and three back-to-back fast conversions
.include $ROOT/spice/tripsense_analog.spice
.include $ROOT/build/spice/control_parameters.spice

* analog supply of the IP, and the logic's own for its buffers and loads
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vcount count 0 {n_fast}
rcount count 0 1meg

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
.model logic d_cosim simulation="$ROOT/build/verilator/trip_logic.so"

* control logic with the bench host, one library
aclk_in [clk rst_n] [clk_d rst_n_d] to_digital
alogic [clk_d rst_n_d sense_clk_d ref_clk_d q_lo_d q_hi_d mstar_15 mstar_14 mstar_13 mstar_12 mstar_11 mstar_10 mstar_9 mstar_8 mstar_7 mstar_6 mstar_5 mstar_4 mstar_3 mstar_2 mstar_1 mstar_0] [flag_d busy_d done_d bias_en_d sense_en_d ref_en_d t_d_d t_a_lo_d t_a_hi_d start_d finished_d control_rst_n_d] logic

* code of the host, written while the measuring conversion runs
vmstar_0 mstar_level_0 0 0
vmstar_1 mstar_level_1 0 0
vmstar_2 mstar_level_2 0 0
vmstar_3 mstar_level_3 0 0
vmstar_4 mstar_level_4 0 0
vmstar_5 mstar_level_5 0 0
vmstar_6 mstar_level_6 0 0
vmstar_7 mstar_level_7 0 0
vmstar_8 mstar_level_8 0 0
vmstar_9 mstar_level_9 0 0
vmstar_10 mstar_level_10 0 0
vmstar_11 mstar_level_11 0 0
vmstar_12 mstar_level_12 0 0
vmstar_13 mstar_level_13 0 0
vmstar_14 mstar_level_14 0 0
vmstar_15 mstar_level_15 0 0
amstar [mstar_level_15 mstar_level_14 mstar_level_13 mstar_level_12 mstar_level_11 mstar_level_10 mstar_level_9 mstar_level_8 mstar_level_7 mstar_level_6 mstar_level_5 mstar_level_4 mstar_level_3 mstar_level_2 mstar_level_1 mstar_level_0] [mstar_15 mstar_14 mstar_13 mstar_12 mstar_11 mstar_10 mstar_9 mstar_8 mstar_7 mstar_6 mstar_5 mstar_4 mstar_3 mstar_2 mstar_1 mstar_0] to_digital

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

.control
set num_threads=1
save v(vdd) v(count) v(sense_clk) v(ref_clk) v(sense_en) v(ref_en) v(t_d) v(start) v(done) v(flag) v(finished) v(control_rst_n) i(vdd)

* the run pauses inside the measuring conversion to measure both periods and write the codes
* A second tran would build a new logic model while the cosimulation shim keeps the old
* output levels, so an output already high when that run began would never be driven.
stop when time gt 2u
tran 50p 26u

* Each measure starts at -1e9 and is checked afterwards, because a failed meas leaves its vector as it was.
set failures = 0
set period_measures = ( supply count_n run_start sense_first sense_a sense_b ref_first ref_a ref_b )
foreach name $period_measures
  let $name = -1e9
end
meas tran supply find v(vdd) at=1n
meas tran count_n find v(count) at=1n
let half = supply/2
meas tran run_start when v(sense_en)=half rise=1
meas tran sense_first when v(sense_clk)=half rise=1 from=run_start
meas tran sense_a when v(sense_clk)=half rise=5 from=run_start
meas tran sense_b when v(sense_clk)=half rise=30 from=run_start
meas tran ref_first when v(ref_clk)=half rise=1 from=run_start
meas tran ref_a when v(ref_clk)=half rise=5 from=run_start
meas tran ref_b when v(ref_clk)=half rise=15 from=run_start
foreach name $period_measures
  if $name lt -1e8
    echo "error: measure $name failed"
    set failures = 1
  end
end
let sense_period = (sense_b - sense_a)/25
let ref_period = (ref_b - ref_a)/10
let mstar = 1 + (sense_first - ref_first + (count_n - 1)*sense_period)/ref_period
let code = floor(mstar + 0.5)
print sense_period ref_period mstar code

* host code bits
let remaining = code
let bit = 0
while bit lt 16
  let level = supply*(remaining - 2*floor(remaining/2))
  alter vmstar_$&bit dc = $&level
  let remaining = floor(remaining/2)
  let bit = bit + 1
end

* expected flags: set below the trip code, clear above the release code, else hold
let expected_1 = (code - 10) lt mstar
let high_2 = (code + 5) lt mstar
let low_2 = (code + 5 - 31) lt mstar
let expected_2 = high_2 + (1 - high_2)*low_2*expected_1
let expected_3 = (code + 10) lt mstar
print expected_1 expected_2 expected_3

* on to the third done after the reset
* The host resets the control as soon as it reads the code, which ends the measuring conversion.
delete all
stop when v(finished) gt $&half
if $failures gt 0
  echo "error: ring periods not measured, the conversions are not run"
else
  resume
end

* flags, latency and energy of conversions 1 to 3
* Done rises 1 to 3 are conversions 1 to 3, because the reset ends the measuring conversion before its done.
set conversion_measures = ( start_1 start_2 start_3 done_1 done_2 done_3 flag_1 flag_2 flag_3 charge_1 charge_2 charge_3 )
foreach name $conversion_measures
  let $name = -1e9
end
meas tran start_1 when v(start)=half rise=2
meas tran start_2 when v(start)=half rise=3
meas tran start_3 when v(start)=half rise=4
meas tran done_1 when v(done)=half rise=1
meas tran done_2 when v(done)=half rise=2
meas tran done_3 when v(done)=half rise=3
meas tran flag_1 find v(flag) at=done_1
meas tran flag_2 find v(flag) at=done_2
meas tran flag_3 find v(flag) at=done_3
meas tran charge_1 integ i(vdd) from=start_1 to=done_1
meas tran charge_2 integ i(vdd) from=start_2 to=done_2
meas tran charge_3 integ i(vdd) from=start_3 to=done_3
let wrong_flags = abs((flag_1 gt half) - expected_1) + abs((flag_2 gt half) - expected_2) + abs((flag_3 gt half) - expected_3)
compose latencies values (done_1 - start_1) (done_2 - start_2) (done_3 - start_3)
let latency_us = 1e6*vecmax(latencies)
compose charges values charge_1 charge_2 charge_3
let energy_nj = -1e9*supply*vecmin(charges)

* ring edges from each start to its RUN, where the counters leave reset, and after the last conversion
set edge_measures = ( start_0 reset_time run_0 run_1 run_2 run_3 stop_3 )
foreach name $edge_measures
  let $name = -1e9
end
meas tran start_0 when v(start)=half rise=1
meas tran reset_time when v(control_rst_n)=half fall=1 from=start_0
meas tran run_0 when v(ref_en)=half rise=1
meas tran run_1 when v(ref_en)=half rise=2
meas tran run_2 when v(ref_en)=half rise=3
meas tran run_3 when v(ref_en)=half rise=4
meas tran stop_3 when v(ref_en)=half fall=4
foreach name $conversion_measures $edge_measures
  if $name lt -1e8
    echo "error: measure $name failed"
    set failures = 1
  end
end
let points = length(time)
let later = time[1,points-1]
let sense_up = v(sense_clk) gt half
let ref_up = v(ref_clk) gt half
let t_d_up = v(t_d) gt half
let done_up = v(done) gt half
let sense_rise = (sense_up[1,points-1] - sense_up[0,points-2]) gt 0.5
let ref_rise = (ref_up[1,points-1] - ref_up[0,points-2]) gt 0.5
let t_d_rise = (t_d_up[1,points-1] - t_d_up[0,points-2]) gt 0.5
let done_rise = (done_up[1,points-1] - done_up[0,points-2]) gt 0.5
let arming = (later lt run_0) + (later gt start_1)*(later lt run_1) + (later gt start_2)*(later lt run_2) + (later gt start_3)*(later lt run_3)
let arm_edges = mean((sense_rise + ref_rise)*arming)*(points - 1)
let drain_edges = mean((sense_rise + ref_rise)*(later gt stop_3))*(points - 1)
let td_edges_0 = mean(t_d_rise*(later gt start_0)*(later lt reset_time))*(points - 1)
let td_edges_1 = mean(t_d_rise*(later gt start_1)*(later lt start_2))*(points - 1)
let td_edges_2 = mean(t_d_rise*(later gt start_2)*(later lt start_3))*(points - 1)
let td_edges_3 = mean(t_d_rise*(later gt start_3))*(points - 1)
compose td_edges values td_edges_1 td_edges_2 td_edges_3
let td_edges_max = vecmax(td_edges)
let td_edges_min = vecmin(td_edges)
let td_edges_worst = (td_edges_max gt 1)*td_edges_max + (td_edges_max le 1)*td_edges_min

* edges after the reset
* Ring edges count from 100 ns after the reset, because a gated ring still gives its draining edge after its enable falls.
let settled = reset_time + 100n
let resetting = (later gt reset_time)*(later lt start_1)
let ring_resetting = (later gt settled)*(later lt run_1)
let reset_strays = mean((done_rise + t_d_rise)*resetting + (sense_rise + ref_rise)*ring_resetting)*(points - 1)
let reset_us = 1e6*reset_time

* figures from complete measures only
if $failures gt 0
  echo "error: measures incomplete, the trip figures withheld"
else
  print flag_1 flag_2 flag_3 wrong_flags latency_us energy_nj
  print arm_edges drain_edges td_edges_0 td_edges_1 td_edges_2 td_edges_3 td_edges_worst
  print reset_us reset_strays
end
.endc
.end
