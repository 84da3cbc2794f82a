Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They read the
requirements, the plan and the kit's model files and Liberty, worked concrete cases through them
without simulation and found DR1 to DR10. A second reading of the plan, also without simulation,
added cases R1 to R5. Each row gives the failing case, its severity, the fix taken into the design
and the bench or row of ``signoff/tripsense.toml`` that covers it now. The figures quoted are from
the sign-off run of 2026-12-23 on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With standard devices the P1 and N1 thresholds add up to about 1.67 V at ss and 0 C, above
       the 1.62 V supply, so the stack drops into weak inversion and the reference ring stalls.
     - high
     - P1, N1, N2, P3 and every starving device are low-threshold devices.
     - core bench at every corner (bias current, diode voltages, ``ref_startup``) and sweep at
       ss_hot reaches 0 C
   * - DR2
     - The starved share of the reference period follows the stack's supply law, about twice as
       steep as the sensing ring's, so the trip moves by tens of degrees over 1.62 to 1.98 V.
     - high
     - Degeneration resistor in the stack and the supply law recorded for each ring. At tt the
       reference ring's dlnT/dVDD is -1.50 /V at 0 C and -1.05 /V at 100 C against the sensing
       ring's -0.86 and -0.76 /V, so the trip moves 53.5 C and 35.2 C. Unmet after three attempts,
       see the design note "Trip shift with supply".
     - supply bench, ``supply_trip_shift`` at 0 C and 100 C (pending)
   * - DR3
     - The stack's overdrive changes from ss 1.62 V to ff 1.98 V, so curvature cancelled at
       typical alone leaves about 2 to 4 C of nonlinearity at the process corners.
     - high
     - Curvature set at tt, ss 1.62 V and ff 1.98 V together through the starving devices'
       lengths against P3 and N1 and the starved share. The reference ring's quadratic term of
       ln T is 6.3, 3.2 and 1.4 ppm/C2 at 1.62, 1.8 and 1.98 V (tt), so the ratio's nonlinearity
       is 0.04 C at tt, 0.21 C at ss_hot and 0.32 C at ff_cold.
     - sweep bench, ``ratio_nonlinearity`` at tt, ss_hot and ff_cold
   * - DR4
     - Ring frequencies move by a factor of two to three between corners, so a ring at 80 MHz at
       typical passes 125 MHz at ff and 0 C.
     - medium
     - Sensing ring at 59.5 MHz at tt and 25 C, at most 89.1 MHz at ff_cold and 0 C, with the
       reference ring slower. N_FAST = 208 was chosen from the four corners (datasheet, section
       Choice of N_FAST).
     - core bench, ``sense_fmax`` and ``ref_fmax`` at 0 C and 100 C, ``flag_latency`` and
       ``setpoint_step`` at every corner
   * - DR5
     - Ring and bias switched off together leave the starved ring mid-cycle, and the returning bias
       gives one extra reference edge in the next ARM.
     - medium
     - ref_en falls two cycles before bias_en, the powered-down bias holds the ring on full rails,
       and the counters leave reset one cycle before RUN.
     - trip bench, ``arm_ring_edges`` (0 at every corner) and core bench, ``ref_startup``
   * - DR6
     - A t_d decoded from the count falls again when sense_en cuts the ring, and a runt edge
       restarts the count.
     - medium
     - t_d is a set-only register cleared in START, and both counters hold at their terminal
       counts.
     - logic bench (runt and extra edges after N) and trip bench, ``single_td_edge``
   * - DR7
     - Three conversions in a fixed 12 us window do not finish at ss, and codes fixed at typical
       give wrong expected flags elsewhere.
     - medium
     - Each conversion starts on the clock after the last done. The deck measures both periods
       in a first conversion, computes the codes and expected flags, and resumes the same
       transient for the set, hold and clear conversions (ss_hot, the slowest, reaches its last done at 24.1 us of 26 us).
     - trip bench at every corner, ``trip_corners`` and ``flag_latency``
   * - DR8
     - Bridges from the cosimulated logic would drive the comparator with ideal edges and leave
       the ring buffers unloaded.
     - medium
     - Kit buffers after every bridge into an analog pin, kit clock buffers as loads on the ring
       clocks and kit buffers on the comparator outputs.
     - trip bench netlist and comparator bench with kit drivers, ``comparator_aperture``
   * - DR9
     - With standard PMOS pull-ups ss and 0 C is slower than ss and 100 C.
     - low
     - ``flag_latency`` is held at every corner.
     - trip bench at ss_hot and ss_cold
   * - DR10
     - The first estimate of CI time left out the agreement search and the planted faults.
     - low
     - Circuit faults aim at the short core bench, and the sweeps loop their temperatures in one ngspice session. The whole sign-off takes about 6 minutes of wall time on 8 cores without the faults.
     - CI log
   * - R1
     - In idle the plan holds vbp at vss while P3 stays diode-connected, so P3 conducts from vdd
       into the vbp pull-down, over 100 uA between conversions.
     - high
     - A transmission gate opens P3's diode link in power-down, and N2's switch Ns2 is off, so
       idle current is leakage alone.
     - core bench, ``idle_current`` at every corner, and planted fault ``p3_diode_link``
   * - R2
     - Both rings near 60 MHz cross equal frequency inside the range, where 1 fF of coupling can
       lock them over about 0.6 C.
     - medium
     - The reference ring is kept slower, with the period ratio below 0.9 at every corner and
       temperature.
     - sweep bench, ``ratio_below_lock`` (0.78 at most). A long run of the extracted core with
       rail resistance is pending.
   * - R3
     - The trip deck's third conversion (held) expects 0 after a clear, so a dead q_lo path passes.
     - medium
     - The conversions run set (code M* - 10), hold (M* + 5 with H = 31, the flag must stay 1)
       and clear (M* + 10 with H = 0), after a first conversion that measures M*.
     - trip bench, ``trip_typical`` and ``trip_corners``
   * - R4
     - A start given on the clock after done falls in STOP, which the step table would ignore,
       and the host waits for ever.
     - medium
     - busy stays high to the end of STOP and done is pulsed on that last cycle, so any start
       with busy low begins a conversion. A start edge that arrives in STOP is kept and begins the
       next conversion.
     - logic bench (one-cycle starts on the first three clocks after done), planted fault
       ``start_in_stop``, and the trip bench, whose host starts on the clock after done
   * - R5
     - Quadratic fits of the periods drop the cubic residue left after curvature cancellation,
       so the model under-reports the trimmed error.
     - medium
     - The model computes each sample's trip error from its simulated ratios at all six
       temperatures with an interpolation through every point.
     - ``fine_trip_error``, pending until the model bench is built, with the rule in its pending row
