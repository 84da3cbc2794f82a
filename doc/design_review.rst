Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases by hand from the requirements, the plan and the kit's model files. A second
reading of the plan added cases R1 to R5. Each row gives the failing case, its severity, the fix
taken into the design and the bench or row of ``signoff/tripsense.toml`` that covers it.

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
     - core bench at every corner (bias current, diode voltages, ``ref_startup``); sweep at
       ss_hot reaches 0 C
   * - DR2
     - The starved share of the reference period follows the stack's supply law, about twice as
       steep as the sensing ring's, so the trip moves by tens of degrees over 1.62 to 1.98 V.
     - high
     - Degeneration resistor in the stack and the supply law recorded for each ring. Still unmet,
       see the design note on the supply law.
     - supply bench, ``supply_trip_shift`` at 0 C and 100 C (pending)
   * - DR3
     - The stack's overdrive changes from ss 1.62 V to ff 1.98 V, so curvature cancelled at
       typical alone leaves about 2 to 4 C of nonlinearity at the process corners.
     - high
     - Curvature set at tt, ss 1.62 V and ff 1.98 V together through the starving devices'
       lengths against P3 and N1 and the starved share.
     - sweep bench, ``ratio_nonlinearity`` at tt, ss_hot and ff_cold
   * - DR4
     - Ring frequencies move by a factor of two to three between corners, so a ring at 80 MHz at
       typical passes 125 MHz at ff and 0 C.
     - medium
     - Sensing ring centred near 61 MHz at typical; reference slower than the sensing ring;
       N_FAST chosen from the four corners.
     - core bench, ``sense_fmax`` and ``ref_fmax`` at 0 C and 100 C; ``flag_latency`` and
       ``setpoint_step`` at every corner
   * - DR5
     - Ring and bias switched off together leave the starved ring mid-cycle; the returning bias
       gives one extra reference edge in the next ARM.
     - medium
     - ref_en falls two cycles before bias_en, the powered-down bias holds the ring on full rails,
       and the counters leave reset one cycle before RUN.
     - trip bench, ``stray_ring_edges``; core bench first periods with the control's timing
   * - DR6
     - A t_d decoded from the count falls again when sense_en cuts the ring, and a runt edge
       restarts the count.
     - medium
     - t_d is a set-only register cleared in START, and both counters hold at their terminal
       counts.
     - logic bench (runt and extra edges after N); trip bench, ``single_td_edge``
   * - DR7
     - Three conversions in a fixed 12 us window do not finish at ss, and codes fixed at typical
       give wrong expected flags elsewhere.
     - medium
     - Each conversion starts on the clock after the last done; the deck measures both periods
       first and computes the codes and expected flags.
     - trip bench at every corner, ``trip_corners`` and ``flag_latency``
   * - DR8
     - Bridges from the cosimulated logic would drive the comparator with ideal edges and leave
       the ring buffers unloaded.
     - medium
     - Kit buffers after every bridge into an analog pin, kit clock buffers as loads on the ring
       clocks and kit buffers on the comparator outputs.
     - trip bench netlist; comparator bench with kit drivers, ``comparator_aperture``
   * - DR9
     - With standard PMOS pull-ups ss and 0 C is slower than ss and 100 C.
     - low
     - ``flag_latency`` is held at every corner.
     - trip bench at ss_hot and ss_cold
   * - DR10
     - The first estimate of CI time left out the agreement search and the planted faults.
     - low
     - Faults aim at short benches; sweeps loop temperatures in one ngspice session.
     - CI log
   * - R1
     - In idle the plan holds vbp at vss while P3 stays diode-connected, so P3 conducts from vdd
       into the vbp pull-down, over 100 uA between conversions.
     - high
     - A transmission gate opens P3's diode link in power-down, and N2's switch Ns2 is off, so
       idle current is leakage alone.
     - core bench, ``idle_current`` at every corner; planted fault ``p3_diode_link``
   * - R2
     - Both rings near 60 MHz cross equal frequency inside the range, where 1 fF of coupling can
       lock them over about 0.6 C.
     - medium
     - The reference ring is kept slower, with the period ratio below 0.9 at every corner and
       temperature.
     - sweep bench, ``ratio_below_lock``; a long run of the extracted core is pending
   * - R3
     - The trip deck's third conversion (held) expects 0 after a clear, so a dead q_lo path passes.
     - medium
     - Conversions run set (code 10 below), held (5 above with a window of 31, flag must stay 1),
       then clear (10 above).
     - trip bench, ``trip_typical`` and ``trip_corners``
   * - R4
     - A start given on the clock after done falls in STOP, which the step table would ignore,
       and the host waits for ever.
     - medium
     - busy stays high to the end of STOP and done is pulsed on that last cycle, so any start
       with busy low begins a conversion.
     - logic bench (one-cycle starts on the first three clocks after done); trip bench host
       starts on the clock after done
   * - R5
     - Quadratic fits of the periods drop the cubic residue left after curvature cancellation,
       so the model under-reports the trimmed error.
     - medium
     - The model computes each sample's trip error from its simulated ratios at all six
       temperatures with an interpolation through every point.
     - model bench (pending)
