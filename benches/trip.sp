tripsense whole circuit: a measuring conversion ended by a reset, and three back-to-back fast conversions
.include $ROOT/spice/tripsense_analog.spice
.include $ROOT/build/spice/control_parameters.spice
.model logic d_cosim simulation="$ROOT/build/verilator/conversion_host.so"
* The measuring conversion runs at 1.8 V with the correction off, and the supply then steps through
* its source to the corner's before conversion 1 starts.
.param host_code=0 host_c0=0 host_gain=0 supply_start=1.8 supply_step_ns=2020
.include $ROOT/benches/whole_circuit.spice

* plan of the host: trip
* The plan bits are taken from existing nodes, because a source of their own would renumber the
* matrix and move the trip figures in their last digits.
aplan [0 0] [plan_1 plan_0] to_digital

.control
set num_threads=1
* ngspice lowers trtol to 1 wherever an XSPICE device is present. The core's own runs keep its default
* of 7, and so does this deck, which halves its time with no figure moved beyond its fourth digit.
set xtrtol=7
save v(vdd) v(count) v(temperature) v(sense_clk) v(ref_clk) v(sense_en) v(ref_en) v(t_d) v(start) v(done) v(flag) v(finished) v(control_rst_n) i(vdd)

* the run pauses inside the measuring conversion to measure both periods and write the codes
* A second tran would build a new logic model while the cosimulation shim keeps the old
* output levels, so an output already high when that run began would never be driven.
* The 100 ps step moves the measured M* by 0.03 codes against 50 ps, far inside the codes' margins.
stop when time gt 2u
tran 100p 30u

* Each measure starts at -1e9 and is checked afterwards, because a failed meas leaves its vector as it was.
set failures = 0
set period_measures = ( supply count_n deck_temperature run_start sense_first sense_a sense_b ref_first ref_a ref_b )
foreach name $period_measures
  let $name = -1e9
end
meas tran supply find v(vdd) at=1n
meas tran count_n find v(count) at=1n
meas tran deck_temperature find v(temperature) at=1n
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
  alter vcode_$&bit dc = $&level
  let remaining = floor(remaining/2)
  let bit = bit + 1
end

* the die's own count at 1.8 V in the ports' format, averaged over the ring's phase against clk,
* and the typical gain at the deck's temperature, in two's complement
let c0 = k_fast*ref_period/clk_period + count_offset - 0.5
let c0_code = floor(c0*c0_scale + 0.5)
let gain = gain_cold + (gain_hot - gain_cold)*(deck_temperature - gain_cold_c)/(gain_hot_c - gain_cold_c)
let gain_code = floor(gain*gain_scale + 0.5)
let gain_word = gain_code + 65536*(gain_code lt 0)
print c0 c0_code gain gain_code
let remaining = c0_code
let bit = 0
while bit lt 20
  let level = supply*(remaining - 2*floor(remaining/2))
  alter vc0_$&bit dc = $&level
  let remaining = floor(remaining/2)
  let bit = bit + 1
end
let remaining = gain_word
let bit = 0
while bit lt 16
  let level = supply*(remaining - 2*floor(remaining/2))
  alter vgain_$&bit dc = $&level
  let remaining = floor(remaining/2)
  let bit = bit + 1
end

* expected flags against the 1.8 V trip point, onto which the correction maps the corner's supply
* set below the trip code, clear above the release code, else hold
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
set first_start = 2
set conversions = 3
source $ROOT/benches/conversion_measures.ngs
set charge_measures = ( charge_1 charge_2 charge_3 supply_run )
foreach name $charge_measures
  let $name = -1e9
end
meas tran supply_run find v(vdd) at=start_1
meas tran charge_1 integ i(vdd) from=start_1 to=done_1
meas tran charge_2 integ i(vdd) from=start_2 to=done_2
meas tran charge_3 integ i(vdd) from=start_3 to=done_3
let wrong_flags = abs((flag_1 gt half) - expected_1) + abs((flag_2 gt half) - expected_2) + abs((flag_3 gt half) - expected_3)
compose charges values charge_1 charge_2 charge_3
let energy_nj = -1e9*supply_run*vecmin(charges)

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
foreach name $charge_measures $edge_measures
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
