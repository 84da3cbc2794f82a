tripsense time comparator with kit drivers and loads

vdut vdd_dut 0 {vdd}
vdrive vdd_drive 0 {vdd}

* control-side drivers
* Six conversions, t_d rising at 20 ns and cleared at 70 ns in each 80 ns slot.
* A t_a edge is either 3 ns before t_d, 3 ns after it, or absent.
vtd t_d_source 0 pwl(0 0
+ 20n 0 20.2n {vdd} 70n {vdd} 70.2n 0
+ 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0
+ 180n 0 180.2n {vdd} 230n {vdd} 230.2n 0
+ 260n 0 260.2n {vdd} 310n {vdd} 310.2n 0
+ 340n 0 340.2n {vdd} 390n {vdd} 390.2n 0
+ 420n 0 420.2n {vdd} 470n {vdd} 470.2n 0)
vlo t_a_lo_source 0 pwl(0 0
+ 17n 0 17.2n {vdd} 70n {vdd} 70.2n 0
+ 103n 0 103.2n {vdd} 150n {vdd} 150.2n 0
+ 177n 0 177.2n {vdd} 230n {vdd} 230.2n 0
+ 263n 0 263.2n {vdd} 310n {vdd} 310.2n 0
+ 337n 0 337.2n {vdd} 390n {vdd} 390.2n 0)
vhi t_a_hi_source 0 pwl(0 0
+ 17n 0 17.2n {vdd} 70n {vdd} 70.2n 0
+ 103n 0 103.2n {vdd} 150n {vdd} 150.2n 0
+ 183n 0 183.2n {vdd} 230n {vdd} 230.2n 0
+ 257n 0 257.2n {vdd} 310n {vdd} 310.2n 0
+ 337n 0 337.2n {vdd} 390n {vdd} 390.2n 0)
xdrive_td t_d_source 0 0 vdd_drive vdd_drive t_d sky130_fd_sc_hd__buf_2
xdrive_lo t_a_lo_source 0 0 vdd_drive vdd_drive t_a_lo sky130_fd_sc_hd__buf_2
xdrive_hi t_a_hi_source 0 0 vdd_drive vdd_drive t_a_hi sky130_fd_sc_hd__buf_2

xdut t_d t_a_lo t_a_hi q_lo q_hi vdd_dut 0 time_comparator

* control-side loads
xload_lo q_lo 0 0 vdd_drive vdd_drive load_lo sky130_fd_sc_hd__buf_2
xload_hi q_hi 0 0 vdd_drive vdd_drive load_hi sky130_fd_sc_hd__buf_2

* Every transient keeps its maximum step at 50 ps or more. ngspice sets the smallest step to 1e-11
* of it, and with 10 ps some aperture trials stopped at a source breakpoint with "timestep too small".
* Gear integration keeps the long idle steps free of trapezoidal ringing in the supply current.
.options reltol=1e-4 method=gear

.control
set num_threads=1
save t_d t_a_lo t_a_hi q_lo q_hi vdut#branch

* Relations are written lt and gt because < and > redirect output in the control language.
let vsup = @vdut[dc]
let vhalf = 0.5 * vsup
let vhigh = 0.8 * vsup
let vlow = 0.2 * vsup
set measure_failures = 0

* reads 20 and 40 ns after t_d
tran 5p 480n 0 50p
if $sim_status ne 0
  echo "error: read transient aborted"
  set measure_failures = 1
end
compose expect_lo values 1 0 1 0 1 0
compose expect_hi values 1 0 0 1 1 0
let wrong = 0
let worst_delay = 0
let k = 0
while k lt 6
  let edge = k + 1
  let t_clock = -1
  meas tran t_clock when v(t_d)=$&vhalf rise=$&edge
  if t_clock lt 0
    echo "error: t_d edge $&edge not found"
    set measure_failures = 1
  else
    foreach offset 20n 40n
      let t_read = t_clock + $offset
      let read_lo = -1e9
      let read_hi = -1e9
      meas tran read_lo find v(q_lo) at=$&t_read
      meas tran read_hi find v(q_hi) at=$&t_read
      if (read_lo lt -1e8) or (read_hi lt -1e8)
        echo "error: read of conversion $&edge at +$offset failed"
        set measure_failures = 1
      end
      let wrong = wrong + expect_lo[k] * (read_lo lt vhigh) + (1 - expect_lo[k]) * (read_lo gt vlow)
      let wrong = wrong + expect_hi[k] * (read_hi lt vhigh) + (1 - expect_hi[k]) * (read_hi gt vlow)
    end

    * clock to output wherever an output must change
    if k gt 0
      let change_lo = abs(expect_lo[k] - expect_lo[k - 1])
      let change_hi = abs(expect_hi[k] - expect_hi[k - 1])
      if change_lo gt 0.5
        let t_output = -1
        meas tran t_output when v(q_lo)=$&vhalf cross=1 td=$&t_clock
        if t_output lt 0
          echo "error: q_lo did not change in conversion $&edge"
          set measure_failures = 1
        else
          let delay = t_output - t_clock
          if delay gt worst_delay
            let worst_delay = delay
          end
        end
      end
      if change_hi gt 0.5
        let t_output = -1
        meas tran t_output when v(q_hi)=$&vhalf cross=1 td=$&t_clock
        if t_output lt 0
          echo "error: q_hi did not change in conversion $&edge"
          set measure_failures = 1
        else
          let delay = t_output - t_clock
          if delay gt worst_delay
            let worst_delay = delay
          end
        end
      end
    end
  end
  let k = k + 1
end
if $measure_failures gt 0
  echo "error: reads incomplete, wrong_reads and clk_to_q_ps withheld"
else
  echo "wrong_reads = $&wrong"
  let clk_to_q_ps = worst_delay * 1e12
  echo "clk_to_q_ps = $&clk_to_q_ps"
end

* idle holds
* t_d high with q_lo = 1 and q_hi = 0, then everything low, then t_d high again with t_a_hi absent.
* Edge times are written out and every measure ends 100 us before an edge, because $& and meas
* keep six digits, which round 100 ms + 2 ns to 100 ms.
* ngspice merges breakpoints closer than 5e-5 of the maximum step (1 ns here), so the source ramps
* last 2 ns and sit at least 6 ns apart.
alter @vlo[pwl] = [ 0 0 14n 0 16n $&vsup 100m $&vsup 100.000002m 0 199.999994m 0 199.999996m $&vsup ]
alter @vtd[pwl] = [ 0 0 20n 0 22n $&vsup 100m $&vsup 100.000002m 0 200m 0 200.000002m $&vsup ]
alter @vhi[pwl] = [ 0 0 26n 0 28n $&vsup 100m $&vsup 100.000002m 0 ]
tran 1n 300m 0 20u
set idle_failures = 0
if $sim_status ne 0
  echo "error: idle transient aborted"
  set idle_failures = 1
end
let held_wrong = 0
foreach phase 1 2 3
  if $phase eq 1
    set window = ( 90m 99.9m )
  end
  if $phase eq 2
    set window = ( 190m 199.9m )
  end
  if $phase eq 3
    set window = ( 290m 299.9m )
  end
  let idle_current = 1e9
  meas tran idle_current avg i(vdut) from=$window[1] to=$window[2]
  let state_lo = -1e9
  let state_hi = -1e9
  meas tran state_lo find v(q_lo) at=$window[2]
  meas tran state_hi find v(q_hi) at=$window[2]
  if (idle_current gt 1e8) or (state_lo lt -1e8) or (state_hi lt -1e8)
    echo "error: idle measure of hold $phase failed"
    set idle_failures = 1
  end
  let held_wrong = held_wrong + (state_lo lt vhigh) + (state_hi gt vlow)
  let idle_$phase = -idle_current * 1e9
end
if $idle_failures gt 0
  echo "error: idle measures incomplete, idle_na withheld"
else
  let idle_high_na = idle_1
  if idle_3 gt idle_high_na
    let idle_high_na = idle_3
  end
  let idle_low_na = idle_2
  let idle_na = idle_high_na
  if idle_low_na gt idle_na
    let idle_na = idle_low_na
  end
  echo "idle_high_na = $&idle_high_na"
  echo "idle_low_na = $&idle_low_na"
  echo "idle_na = $&idle_na"
  echo "held_wrong = $&held_wrong"
end

* aperture search
* Each trial first clocks a 0 into q_hi, then moves t_a_hi ahead of the second t_d edge by the trial lead.
alter @vlo[pwl] = [ 0 0 120n 0 ]
alter @vtd[pwl] = [ 0 0 10n 0 10.2n $&vsup 25n $&vsup 25.2n 0 40n 0 40.2n $&vsup 120n $&vsup ]
set lead_pass = 300p
set lead_fail = -300p
set pin_lead = 0
set search_failures = 0
set trial = 0
while $trial lt 12
  if $trial eq 0
    set lead_now = $lead_pass
  else
    if $trial eq 1
      set lead_now = $lead_fail
    else
      let lead = ($lead_pass + $lead_fail) / 2
      set lead_now = "$&lead"
    end
  end
  let t_data = 40n - ($lead_now)
  let t_data_top = t_data + 200p
  alter @vhi[pwl] = [ 0 0 $&t_data 0 $&t_data_top $&vsup 120n $&vsup ]
  tran 2p 90n 0 50p
  if $sim_status ne 0
    echo "error: aperture trial $trial aborted"
    set search_failures = 1
  end
  let t_clock = -1
  let t_data_pin = -1
  meas tran t_clock when v(t_d)=$&vhalf rise=2
  meas tran t_data_pin when v(t_a_hi)=$&vhalf rise=1
  let t_first = t_clock + 20n
  let t_second = t_clock + 40n
  let first_read = -1e9
  let second_read = -1e9
  meas tran first_read find v(q_hi) at=$&t_first
  meas tran second_read find v(q_hi) at=$&t_second
  if (t_clock lt 0) or (t_data_pin lt 0) or (first_read lt -1e8) or (second_read lt -1e8)
    echo "error: aperture trial $trial failed to measure"
    set search_failures = 1
  end
  let pass = (first_read gt vhigh) * (second_read gt vhigh)
  if $trial eq 0
    if pass lt 0.5
      echo "error: q_hi misses t_a_hi $lead_pass ahead of t_d"
      set search_failures = 1
    end
    let lead_at_pin = t_clock - t_data_pin
    set pin_lead = "$&lead_at_pin"
  end
  if $trial eq 1
    if pass gt 0.5
      echo "error: q_hi takes t_a_hi $lead_fail behind t_d"
      set search_failures = 1
    end
  end
  if $trial gt 1
    if pass gt 0.5
      set lead_pass = $lead_now
      let lead_at_pin = t_clock - t_data_pin
      set pin_lead = "$&lead_at_pin"
    else
      set lead_fail = $lead_now
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end
if $search_failures gt 0
  echo "error: aperture search failed, aperture_ps withheld"
else
  * The decision point may fall just after the t_d edge, so the setup is signed and the aperture is its distance from the edge.
  let setup_ps = $pin_lead * 1e12
  let aperture_ps = abs(setup_ps)
  echo "setup_ps = $&setup_ps"
  echo "aperture_ps = $&aperture_ps"
end
.endc

.end
