Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They read the
requirements, the plan and the kit's model files and Liberty, worked concrete cases through them
without simulation and found DR1 to DR10. A second reading of the plan, also without simulation,
added cases R1 to R5. After the first cut the netlists, decks and waveforms were read again and the
revised plan went to one more reviewer, working by reading and arithmetic, which gave DR11 to DR17.
The supply correction that DR11 calls for was reviewed the same way as an architecture change and
gave DR18 to DR22. After the core was drawn, its layout, logs and sign-off run were read again, and
the revised sections on the model, the agreement search, the supply correction and the logic flow
went to one more reviewer, working by reading and arithmetic, which gave DR23 to DR27. The model,
its bench and the agreement bench were then read again with the sign-off run of a clean clone and
runs at conditions that CI does not use, and the model's code and the supply correction that extends
it went to one more reviewer, working by reading and arithmetic, which gave DR28 to DR34. The plan's
second release (a lean control, an under-temperature window and a drawn comparator) went to one more
reviewer, working by reading the control, the model's arithmetic and the recorded figures and by
simulating the kit's clock gate alone, which gave DR35 to DR39. DR40 is a fault of the model's
resolution figure found after the release check, and DR41 a fault of the fast step found after the
redraw. Each row gives the failing case, its severity, the fix taken into the design or decided for
it, and the bench or row of ``signoff/tripsense.toml`` that covers it now or will. A row's figures
are from the runs made when it was closed, on the schematic unless the row names the extracted core
or the model, and the tripsense datasheet gives the present ones.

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
     - core bench at every corner (bias current, ``ref_startup``), sweep bench at each process
       corner (each diode's overdrive over 0 to 100 C, ss at 1.62 V reaching 0 C)
   * - DR2
     - The starved share of the reference period follows the stack's supply law, about twice as
       steep as the sensing ring's, so the trip moves by tens of degrees over 1.62 to 1.98 V.
     - high
     - Degeneration resistor in the stack and the supply law recorded for each ring. At tt the
       reference ring's dlnT/dVDD is -1.50 /V at 0 C and -1.05 /V at 100 C against the sensing
       ring's -0.86 and -0.76 /V, so the trip moves 53.5 C and 35.1 C. Unmet after three attempts,
       see the design note "Trip shift with supply". Closed in the control by the supply
       correction (DR11).
     - supply bench, ``supply_trip_shift`` at 0 C and 100 C, 1.41 C and 1.84 C corrected
   * - DR3
     - The stack's overdrive changes from ss 1.62 V to ff 1.98 V, so curvature cancelled at
       typical alone leaves about 2 to 4 C of nonlinearity at the process corners.
     - high
     - Curvature set at tt, ss 1.62 V and ff 1.98 V together through the starving devices'
       lengths against P3 and N1 and the starved share. The reference ring's quadratic term of
       ln T is 6.3, 3.2 and 1.5 ppm/C2 at 1.62, 1.8 and 1.98 V (tt), so the ratio's nonlinearity
       is 0.02 C at tt, 0.23 C at ss_hot and 0.27 C at ff_cold, and at most 0.065 C over eight
       mismatch samples at tt. The fall starvers stay in triode and set only 14 to 20 % of the
       fall (``make starver-share``), so the starved share is mostly the rise's.
     - sweep bench, ``ratio_nonlinearity`` at tt, ss_hot and ff_cold, ``mismatch_nonlinearity``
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
       in a first conversion, computes the codes and expected flags, ends that conversion with a
       reset of the control and resumes the same transient for the set, hold and clear
       conversions (ss_hot, the slowest, reaches its last done at 25.6 us of 30 us on the extracted
       core with the supply correction on).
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
     - Circuit faults aim at the short core bench, and the sweeps loop their temperatures in one
       ngspice session. The README lists each bench's minutes from the last CI run.
     - CI log
   * - R1
     - In idle the plan holds vbp at vss while P3 stays diode-connected, so P3 conducts from vdd
       into the vbp pull-down, over 100 uA between conversions.
     - high
     - A transmission gate opens P3's diode link in power-down, and N2's switch Ns2 is off, so
       idle current is leakage alone.
     - core bench, ``idle_current`` at 0 C and 100 C of every process corner, and planted fault
       ``p3_diode_link``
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
       and clear (M* + 10 with H = 0), after a measuring conversion that a reset of the control
       ends.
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
     - The model reads each die's ratio, reference period and first-edge skew through a cubic
       that passes every one of its six simulated temperatures (not-a-knot ends), and takes
       the trip error on a 1 C grid from it.
     - model bench, ``fine_trip_error`` over eight samples at tt and the four corners, and the
       known-bow case of the model's unit tests
   * - DR11
     - The trip moves 53.5 C at 0 C and 35.2 C at 100 C over 1.62 to 1.98 V (tt). The difference of
       the supply laws changes with temperature, so the resistor, the current density and the
       flavour of P1 trade one end for the other, and a knob that cuts the ratio slope costs
       latency that N cannot repay.
     - high
     - Closed in the control by the supply correction: the reference period is counted against
       clk in RUN, compared with the die's trimmed count at nominal supply, and the sense count is
       scaled before it is reached. It comes with the drawn core and the model.
     - supply bench, ``supply_trip_shift`` at 0 C and 100 C on the schematic: 1.41 C and 1.84 C
       corrected, 53.2 C and 35.0 C with the correction off
   * - DR12
     - Settled idle is 117 nA at ff, 1.62 V, 100 C and 168 nA at 1.98 V, against the 100 nA
       budget, and the row was held at four corners, none fast and hot.
     - medium
     - The leak was found in M8, the minimum-length pfet of P3's diode link, not in Ns1 and Ns2
       (design note "Idle current at fast and hot"). M8, M9 and M11 are 0.35 um long and M7 is
       3 um wide. Idle is taken 5.1 us after power-down, 78.3 nA at ff, 1.98 V, 100 C.
     - core bench, ``idle_current`` at 0 C and 100 C of tt, ss and ff, and the crossing at ff,
       1.62 V, 100 C
   * - DR13
     - R passes 1/2, 3/5, 2/3 and 3/4 inside the range, and a harmonic of one ring can pull the
       other through shared rails and hold the code over a band of temperature.
     - medium
     - ``make lock-run`` runs the extracted core with 10 ohm in each rail at 0.25 C steps around
       each fraction inside 0 to 100 C, about three beats a step, and takes the band from the
       phase pull of the steps. Each ring's tracks run on its own side of the bands, so no wire
       of one ring crosses the other's (design notes "Ring nodes beside the bias lines" and
       "Rings locked through crossing wires"). On the present core 3/5 does not lock and 1/2
       holds over 0.009 C at tt, 0.024 C at ff_cold and 0.008 C at ss_hot, also with the rails'
       10 ohm. The model holds the ratio at 1/2 over the measured band.
     - lock run, a make target outside CI, recorded in the datasheet; row fine_resolution, whose
       step crosses the band
   * - DR14
     - Once the core is drawn, the p3_diode_link patch edits a schematic that the core bench no
       longer simulates, and the core bench's threshold probes fail on renumbered devices.
     - high
     - The threshold probes and the overdrives built on them are in the sweep bench's schematic
       runs, and the core bench measures nets and supply currents only. The p3_diode_link fault
       now aims at ``idle_current_schematic`` of the powerdown bench, which runs the schematic
       view (170 uA against the 100 nA bound with the patch, 14.9 nA without). The layout fault
       leaves via2 out of the bias resistor's head stacks and fails LVS. vbp, vbn, p1_drain and
       n1_source are labelled in the top cell.
     - faults groups of ``signoff run`` on signoff/tripsense.toml and signoff/tripsense_core.toml,
       every fault caught; core bench on the extracted core
   * - DR15
     - The trip deck at ss_hot takes most of CI's time, extraction may double it, and the model
       and agreement benches add over 100 CPU minutes.
     - medium
     - The trip deck ends its measuring conversion with a reset of the control and checks that
       the logic survives it. Every bench's minutes are printed in the README, the agreement
       bench runs two conversions and the model's fault aims at fine_resolution_widest. On the extracted
       core the trip deck at ss_hot took 12.1 minutes and ``make check`` in ``.ci/run`` 15 min 34 s.
       With the model and agree benches it took 36 min 2 s, over the 30-minute aim, and with the
       supply correction and the flow 32 min 14 s (design note "CI time over its aim"). With 100 ps
       steps on the drawn core, the model's fault at ff_cold alone and the flow on eight cores it
       takes 22 min 30 s on a clean clone of this revision, the trip deck at ss_hot 8.4 minutes.
     - trip bench, ``reset_survival``; CI wall time at every landing, at most 30 minutes
   * - DR16
     - The R and s budgets quoted the 1.8 V characterisation, so at each corner's own supply they
       would reject the first cut and still admit a 3.0 C step.
     - low
     - dR/dT is budgeted between 1/(2.6·N) and 1/(1.5·N) and R below 0.9, both at each corner's
       own supply. The sweep prints dR/dT and the lowest and highest R.
     - sweep bench, ``setpoint_step``, ``ratio_below_lock``, ``ratio_slope_corners`` and
       ``ratio_lowest``
   * - DR17
     - Benches share no results, so the model cannot take its mismatch samples from the sweep.
     - low
     - The model bench simulates its own fixed-seed samples on the extracted core, the view of
       the agreement row, and signoff gives sample k the same seed in every bench.
     - model bench, ``fine_trip_error`` and ``fine_trip_error_untrimmed`` with eight samples
   * - DR18
     - A first-order correction term moves the code 15.8 counts where the law needs 12.7 at tt,
       0 C, 1.62 V, which drops the trip 6.5 C.
     - high
     - The power law is computed with one divide, N' = N·((1 - g)·C + (1 + g)·C0)/((1 + g)·C +
       (1 - g)·C0), within 0.08 % of it.
     - logic bench against the model's arithmetic on the table that the model generates, and the
       supply bench. The bilinear form lies 0.082 % from the power law at the case given, a
       listed miss of the model's unit test against the 0.08 % stated
   * - DR19
     - A correction in whole codes jumps a fast step of 2.1 to 2.4 C at a time, and five supply
       points under-report it.
     - high
     - The correction resolves finer than a count of N', and the row is judged with the integer
       arithmetic on a 1 mV grid from fitted periods.
     - supply bench, ``supply_trip_shift``, largest single jump 0.62 C at 0 C and 0.85 C at
       100 C on the 1 mV grid
   * - DR20
     - Reference marks moved while the counter runs are raced or missed, which clears the flag
       70 C late at small codes and large windows.
     - high
     - The sense count is scaled instead, loaded by a synchronised one-bit request and compared
       with greater-or-equal.
     - logic bench at the smallest codes and largest windows, codes below K and N' arriving late,
       and the trip deck with the correction on at every corner
   * - DR21
     - Trim conversions would be corrected themselves, C0 of 0 divides by zero, and a straight
       line between the trim counts is 2.6 counts off at 50 C.
     - medium
     - C0 of 0 turns the correction off for the trim, C0 has fraction bits, the host interpolates
       ln C0 with the design's quadratic term, and fine mode counts over 32·K periods.
     - logic bench (C0 of 0, g out of range) and the model's host (``CountLine``, rows
       count_line_error and count_line_error_samples)
   * - DR22
     - The release mark corrected with the set point's count releases 13 C low at nominal supply
       for a set point of 100 C and H = 31.
     - medium
     - Each mark has its own count from the host (c0_set, c0_release), and only the mark that
       decides the conversion is used.
     - logic bench, both pairs chosen by the flag on the table's rows
   * - DR23
     - With the supply correction a conversion at ss_hot takes about 7.7 us, and reading the
       reference count at 1.8 V through the control would put the trip deck's third done past
       its 26 us end at ss_hot and ss_cold.
     - high
     - The trip deck and the agreement bench compute C0 from the reference period that they
       measure at 1.8 V, step the supply through a real source to the corner's, and end late
       enough for their corrected conversions.
     - trip deck and agree bench at every corner with the correction on: the trip deck's last
       done at ss_hot comes at 25.6 us of a 30 us run, and its latency there is 7.76 us
   * - DR24
     - An ss die given the design's typical C0 reads the process as low supply, and its latency
       at ss_hot passes 8 us.
     - medium
     - Only the die's own trimmed C0, or 0, is a valid setting. An untrimmed part runs with the
       correction off.
     - the datasheet's host procedure, and the model's untrimmed error, which is taken with the
       correction off
   * - DR25
     - N' and M chosen as a pair within one count of each give no finer step than plain
       rounding of N', so the trip jumps 1.5 to 1.8 C on the 1 mV grid.
     - medium
     - The sense counter counts both edges of sense_clk, so N' has half-count resolution, and the
       pair is dropped.
     - supply bench on the 1 mV grid, 1.41 C and 1.84 C
   * - DR26
     - The reference count C can end after the sensing ring passes N, so a die low in R would
       trip uncorrected, about 19 C low.
     - medium
     - The sense-side N' register resets to all ones and takes N at START only with C0 = 0,
       K = 48, and the pipeline to N' is held to 16 clk.
     - logic bench (pipeline length, late N'); since the correction is formed once after the count
       (DR36) the pipeline is 35 clk cycles and two sensing periods from the K-th reference edge,
       and the 16-cycle budget gave way to one of 40 clk cycles for the burst (design note
       "Correction pipeline past its budget"); the model's lead for a die 3 sigma low in R at
       every corner, at its supply and 1.8 V, row correction_lead
   * - DR27
     - g scaled by the trimmed C0 reads the MIM capacitors' spread as process, which costs about
       2 C of trip at 0 C for a tt die with its capacitors 17 % high.
     - medium
     - g is measured on each die at trim by one more fine bisection at a second supply at each
       trim temperature, and interpolated over the code.
     - the supply bench, which measures g as the host does (``pinned_gain``): -0.424 at 0 C
       and -0.277 at 100 C at tt
   * - DR28
     - Both rings started together pull each other toward a period ratio of 1/2 over the model's
       window, 1164 ppm at ff_cold and 20 C, which widened ff_cold's fine step to 0.0951 C and its
       extracted nonlinearity to 0.39 C, and the model's lock band counted the effect twice.
     - medium
     - The model and the sweep's extracted view take each ring's free-running period: the
       reference ring runs alone from a start as in RUN, then the sensing ring alone, each offset
       from its own enable. The lock run's band is the model's only lock effect (design note
       "Rings pulled in the model's runs").
     - model bench and sweep at every corner and sample; ``make free-check``, whose ratio at 20 C
       lies 0.8 ppm from each ring run alone at ff_cold and 3.4 ppm at tt, against 834 ppm and
       29 ppm with both rings together; fine step now 0.089 C at ff_cold and extracted
       nonlinearity 0.27 C
   * - DR29
     - The host programs whole codes, but the error rows took the line's fractional code and left
       out up to half a fine step.
     - low
     - The line's code is rounded to the nearest whole code, as the host rounds it.
     - model unit test of the rounding in both directions; ``fine_trip_error``
   * - DR30
     - The jitter estimate divided a stage's output noise by the output slope, so it followed the
       stage's DC gain, 42.8 ps at 0 C and 30.1 ps at 20 C on the reference stage at tt.
     - low
     - Input-referred noise at the threshold, integrated up to one over the edge's transition
       time, over the input slope (design note "Jitter estimate scaled by the stage's gain").
     - model bench's edge estimates at each temperature and corner, each within 1.1 % of the line
       through its neighbours; unit tests of the band integral
   * - DR31
     - With the supply correction on, the agreement's model code would still come from N_FAST at
       the corner's supply while the transistors trip near the die's 1.8 V code, 7 to 11 codes
       apart at three corners.
     - high
     - m becomes the corrected trip code: the model's own core runs at the corner's supply and at
       1.8 V give C and C0, and the control's arithmetic with the deck's own C0 and g gives N'
       and M*.
     - agree bench at every corner with the correction on, a difference of 0 codes at each
   * - DR32
     - The error rows stepped over the lock band on a 1 C grid, 0.16 C against 0.41 C at tt on a
       0.01 C grid, and tt's band was applied at ss_hot, where the lock run found none.
     - medium
     - The error is taken at every 0.01 C, and each corner holds the band that the lock run
       measured there, the widest measured band where it did not run (design note "Trim error
       stepping over the lock band").
     - model unit test with a band between 1 C grid points; ``fine_trip_error`` and its stretch
       row, 0.45 C worst over the eight samples
   * - DR33
     - g taken from one second supply is a secant, which leaves -0.82 C at 1.98 V at tt and 100 C
       where a slope pinned at 1.8 V through both ends leaves 0.53 C.
     - medium
     - Two more fine bisections at each trim temperature, at 1.62 V and 1.98 V, and g as the slope
       through the 1.8 V point.
     - supply bench with the host's pinned g, 1.41 C and 1.84 C
   * - DR34
     - Each die's own curvature of ln Tc differs from the design's quadratic term that the host
       uses to interpolate ln C0, which misses C0 by up to 0.28 % near 50 C, about 0.27 C of trip.
     - low
     - The model carries each die's own term in its corrected error at every corner and sample,
       and a corner past 0.5 C makes the host read C at a third trim temperature.
     - model bench, rows count_line_error and count_line_error_samples (0.04 C at tt, at most
       0.34 C at ss, 0.22 C over the samples) and fine_trip_error_corrected (0.61 C at worst)
   * - DR35
     - The energy budget of the lean control does not close with clk on 40 flip-flops through the
       conversion and the ring counters ungated: about 3.0 nJ against 2 nJ, and the flow's
       activity had rings of 16 and 14 ns instead of the drawn core's tt periods.
     - high
     - Only the synchronisers and the gates' latches see clk outside the count and the burst, the
       ring counters are gated (the mark counter at t_a_hi, the gauge at K, upper bits on a
       carry), the activity is a corrected fast conversion at the drawn core's tt periods, and
       the energy is printed by register group.
     - flow bench, rows logic_energy_budget and logic_energy, with the energy of each group
   * - DR36
     - A serial correction with one adder takes about 81 clk cycles against a lead of 67 at ff
       less two sensing periods, so a die 3 sigma low in R at ff_cold would trip 3 to 5 codes low.
     - high
     - Numerator and denominator as 16384·(16·C + c0) ∓ G·(16·C - c0), one radix-4 product and a
       burst of 33 clk cycles from gauge_sync to the request, held to 40 in the logic bench.
     - logic bench (burst of every corrected conversion against 40 clk cycles); row
       correction_lead with the model's pipeline at 42 clk cycles
   * - DR37
     - With done after both window conversions, flag's latency from done passes 8 us in window
       mode.
     - high
     - done and flag after the over-temperature conversion, done_cold and flag_cold after the
       second, busy until done_cold.
     - planned with the under-temperature window, not built yet
   * - DR38
     - A start accepted in STOP between the two conversions of a window would reload the settings
       before the cold conversion and lose its own conversion.
     - medium
     - A start is accepted only with busy low or in the STOP after the last conversion of a
       sequence.
     - planned with the under-temperature window, not built yet
   * - DR39
     - A count gate closed by the K-th reference edge itself stops C two counts short of the
       model's, about 0.9 C of trip, and its latch would see an enable not timed to clk.
     - medium
     - The count's gate is enabled by the synchronised edge, gauge_sync, as the counting term was.
     - logic bench against the model's table, C checked bit for bit in every conversion
   * - DR40
     - The fine step left the lock band out: 0.085 C, where neighbouring codes tripped 0.50 C apart
       at tt.
     - high
     - Step taken between codes' trips. Rings' wiring separated, band 0.024 C at most.
     - model bench, fine_resolution
   * - DR41
     - Fast step at ss with 1.98 V 3.03 C, extracted, because the corners run ss only at 1.62 V.
     - medium
     - Reference stage MIM cut from 3.34 to 3.09 um, 2.86 C.
     - sweep, setpoint_step_high_supply at tt and ss with 1.98 V
