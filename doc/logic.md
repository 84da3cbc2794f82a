# Control logic

tripsense_ctrl runs one conversion per accepted start. It counts N periods of the sensing ring (sense_clk) to make t_d and counts reference ring edges (ref_clk) against the set-point M and the release code M - H' to make t_a_hi and t_a_lo. The two TSPC flip-flops of the time comparator sample t_a_lo and t_a_hi on the rising edge of t_d, and the control reads their outputs q_lo and q_hi into the flag once t_d has been synchronised into clk. The method is that of "A Time-Domain CMOS Oscillator-Based Thermostat with Digital Set-Point Programming" (Sensors, 2013), sections 2.1 to 2.3.

The control also corrects the trip for the supply. It counts clk cycles over the first K reference periods of every conversion, reports that count C on ref_count, and replaces N by N' = N·((1 - g)·C + (1 + g)·C0)/((1 + g)·C + (1 - g)·C0), where C0 and g come from the host for the mark that decides the conversion. The sense side counts both edges of sense_clk, so N' has half-period resolution. With C0 = 0 the correction is off and t_d comes after exactly N periods, as before the correction. The correction follows the tripsense architecture, section Supply correction.

## Parameters

| parameter | default | meaning |
|---|---|---|
| N_FAST | 208 | sensing periods per fast conversion |
| N_FINE | 32·N_FAST | sensing periods per fine conversion |
| K_FAST | 48 | reference periods of the supply count in fast mode |
| K_FINE | 32·K_FAST | reference periods of the supply count in fine mode |

## Ports

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| clk | in | 1 | | host clock, 125 MHz |
| rst_n | in | 1 | | active low, asserts asynchronously, released through two clk flops |
| start | in | 1 | clk | rising edge starts a conversion |
| mode | in | 1 | clk | 0 counts N_FAST, 1 counts N_FINE, taken with start |
| setpoint | in | 16 | clk | trip code M, taken with start |
| hyst | in | 5 | clk | window H in codes, taken with start and clamped to M |
| c0_set | in | 20 | clk | C0 at the set point, unsigned with 4 fraction bits, taken with start while the flag is clear |
| c0_release | in | 20 | clk | C0 at the release point, unsigned with 4 fraction bits, taken with start while the flag is set |
| gain_set | in | 16 | clk | g at the set point, signed with 14 fraction bits, taken with c0_set |
| gain_release | in | 16 | clk | g at the release point, signed with 14 fraction bits, taken with c0_release |
| flag | out | 1 | clk | over-temperature, updated at DONE, 0 after reset |
| busy | out | 1 | clk | high from the first START cycle to the last STOP cycle |
| done | out | 1 | clk | one-cycle pulse on the last STOP cycle, flag valid |
| ref_count | out | 16 | clk | C of the last conversion, updated at DONE with the flag, 65535 if the K-th reference edge did not come in time, 0 after reset |
| sense_clk | in | 1 | | sensing ring output, at most 125 MHz |
| ref_clk | in | 1 | | reference ring output, at most 125 MHz |
| q_lo | in | 1 | | comparator state of t_a_lo at the t_d edge |
| q_hi | in | 1 | | comparator state of t_a_hi at the t_d edge |
| bias_en | out | 1 | clk | enables tc_bias |
| sense_en | out | 1 | | enables the sensing ring, ref_en gated by t_d |
| ref_en | out | 1 | clk | enables the reference ring |
| t_d | out | 1 | sense_clk | set on the sense_clk edge, rising or falling, that completes N' in half periods |
| t_a_lo | out | 1 | ref_clk | set on the (M - H')-th ref_clk edge of RUN |
| t_a_hi | out | 1 | ref_clk | set on the M-th ref_clk edge of RUN |

t_a_lo and t_a_hi drive the comparator, so each is a flip-flop output with no logic after it. t_d is the OR of two set-only flip-flops, one clocked by each edge of sense_clk. Both are cleared together in START and only set in RUN, so t_d rises once and has no glitch. sense_en is the AND of ref_en and the inverse of t_d. Both inputs change at most once in RUN and never together, so sense_en has no glitch.

## Conversion

| state | clk cycles | action |
|---|---|---|
| IDLE | | busy low, flag held, counters in reset |
| START | 2 | request registered at entry, t_d, t_a_lo and t_a_hi cleared, busy high |
| ARM | 12 | bias_en high at entry, counters released at the start of the last cycle |
| RUN | N'·Td | sense_en and ref_en rise at entry, sense_en falls with t_d |
| DONE | 3 | two synchroniser cycles on t_d, then one cycle that begins with ref_en falling and the flag updated |
| STOP | 6 | bias_en falls and done pulses at the start of the sixth cycle |

The three DONE cycles begin on the first clk edge after t_d. The state register stays in RUN through the first two, while t_d passes the synchroniser, so the DONE state itself lasts one clk cycle. ref_en falls as the DONE state is entered and bias_en six clk cycles later. The starved reference ring gives its draining edge up to half a period after ref_en falls, 31 ns at ss_cold, so it stops with its bias still on and before a back-to-back start. done rises N'·Td plus 22 to 23 clk cycles after the edge that accepted start, which for a fast conversion at tt (Td = 16.8 ns) with the correction off is 3.50 us plus about 180 ns.

At DONE entry the flag is updated as follows.

| q_hi | q_lo | flag |
|---|---|---|
| 1 | x | set |
| 0 | 0 | cleared |
| 0 | 1 | held |

With H = 0 the flag equals q_hi.

### Start handling

A rising edge of start is accepted in IDLE and starts the conversion on that edge. An edge that arrives in STOP is kept and starts the next conversion as soon as STOP ends, with busy held high, so a host that answers done in the done cycle or on any later clock never loses its start. An edge in START, ARM, RUN or DONE is ignored, and a start held high from then until after done is not a new edge. mode, setpoint and hyst are registered on the edge that accepts start, and so is one pair of c0 and gain. The flag is final by then, so the pair is that of the mark that decides the conversion, c0_set and gain_set while the flag is clear and c0_release and gain_release while it is set. start is ignored during reset and for two clk cycles after rst_n rises.

### Counters

The sensing ring rests high, so its first edge after sense_en rises is a fall, the f-th fall is half count 2f - 1 and the r-th rise half count 2r. A rising-edge counter, which starts at 1, and a falling-edge counter, which starts at 0, count its periods, so before its own edge the rise counter reads r and the fall counter f - 1. The rise flip-flop of t_d sets where twice its count reaches N' in half counts, and the fall flip-flop where twice its count plus one does, so each edge compares its own counter with N' directly and no sum crosses between the edges. Each counter holds once its own flip-flop is set, and both flip-flops only set, so a runt or an extra sense_clk edge after t_d changes nothing. With the correction off N' is 2N and t_d is set by the N-th rise, as before the correction. The reference counter is an up-counter that starts at 1, so before its k-th edge it reads k. The edge at which it reads M sets t_a_hi, the edge at which it reads M - H' sets t_a_lo, and the counter stops there. A code of zero cannot be reached by an edge, so M = 0 presets t_a_hi, and M - H' = 0 presets t_a_lo, at the start of the last ARM cycle, and the flag is set without any ref_clk edge. M = 65535 needs no wider counter because the counter stops at t_a_hi. An asynchronous reset cannot load a variable code, which is why an up-counter compared with M replaces the down-counter loaded with M of the tripsense architecture (section Conversion).

The four lowest bits of each ring counter count every edge of their own clock, and the upper bits are clocked through a clock gate only on the carry out of the lower four, so they see one edge in sixteen. The reference counter's and the gauge's lower bits are gated as well, by t_a_hi and gauge_full.

A separate gauge counter counts ref_clk rising edges up to K and sets gauge_full at the K-th. It does not stop at M, so C is the same for every set point, including codes below K.

All ring counters are held in asynchronous reset by ring_hold everywhere except the last ARM cycle and RUN. The rings are stopped when ring_hold falls, so no edge races the release. An edge in that last ARM cycle would count, and the rings are stopped then by design. ring_live, a separate flop equal to the inverse of ring_hold, qualifies the set terms of t_d, t_a_lo, t_a_hi and gauge_full, so an edge while the counters are held sets no mark.

If the sensing ring never reaches N', RUN does not end, and only rst_n recovers the control.

## Supply correction

### Formats

| quantity | port or register | format |
|---|---|---|
| C | ref_count | clk cycles, unsigned 16 bits, 65535 means no count |
| C0 | c0_set, c0_release | unsigned 20 bits, 4 fraction bits, the port holds 16·C0 |
| g | gain_set, gain_release | two's complement 16 bits, 14 fraction bits, the port holds 16384·g |
| 1 - g, 1 + g | factor_a, factor_b | unsigned 15 bits, 14 fraction bits, a and b below |
| N' | target_half | half periods of the sensing ring, unsigned 15 bits, 1 to 32767 |

### The count C

The clk counter starts on the clk edge that enters RUN, where ref_en rises, and counts every clk cycle until gauge_full has passed its two-flop synchroniser. The K-th reference edge at a time t after that edge therefore gives C = floor(t/Tclk) + 2. The fixed offset of the control is two clk cycles, and averaged over the phase of the ring against clk the count is K·Tc/Tclk + 1.5 when the ring's first rise comes one period after ref_en. A host that computes C0 from a measured reference period uses that mean. The count saturates at 65535. If the K-th edge has not passed the synchroniser by the clk edge that synchronises t_d, ref_count reads 65535.

### Arithmetic

With G the port value 16384·g, c0 the port value 16·C0, a = 16384 - G and b = 16384 + G, the control forms

numerator = 16·C·a + c0·b and denominator = 16·C·b + c0·a

and gives N' in half counts as

N2 = floor((4·N·numerator + denominator)/(2·denominator)),

which is 2·N·numerator/denominator rounded to the nearest half count, with an exact half rounded up. N2 is limited to 1 to 32767. The correction is off, and N2 = 2·N, when the deciding c0 is 0 or when g lies outside (-1, 1), that is below -16383 or above 16383 in the port's units. The denominator is then never below 1, so the divide cannot fail. An N2 above 32767 gives 32767, and t_d then waits 16384 sensing periods. The same arithmetic in integers is n_prime_half in model/correction.py, which the logic bench holds equal to the control.

### Schedule

The correction is formed once, after C is final, in a burst of 33 clk cycles that begins on the clk edge after gauge_sync passes the K-th reference edge. With G = 16384·g, the numerator and the denominator above are

numerator = 16384·(16·C + c0) - G·(16·C - c0) and denominator = 16384·(16·C + c0) + G·(16·C - c0),

so one product of G with 16·C - c0 serves both.

| burst step | clk cycles | action |
|---|---|---|
| 0 | 1 | 16·C - c0 into the dividend register, the product cleared |
| 1 | 1 | 16·C + c0 into the denominator register |
| 2 to 9 | 8 | the product G·(16·C - c0) by radix-4 Booth steps over G, most significant digit first, each adding -2 to 2 times 16·C - c0 to four times the product |
| 10 | 1 | denominator = 16384·(16·C + c0) + product |
| 11 | 1 | numerator = denominator - 2·product into the product register, the denominator copied to the dividend |
| 12 to 14 | 3 | 4·N·numerator added to the dividend as one shifted numerator for each set bit of N (208 has three), shifted five places further in fine mode |
| 15 | 1 | the dividend's upper part compared with V = 2·denominator, which gives the quotient's overflow |
| 16 to 30 | 15 | non-restoring division of the dividend by V, one quotient bit a cycle |
| 31 | 1 | target_half takes N2, or 32767 on an overflow, and at least 1 |
| 32 | 1 | target_request rises |

The dividend is 4·N·numerator + denominator, so the quotient is N2 with no rounding step after the divide. Each divide step subtracts V from twice the remainder plus the next dividend bit while the remainder is not negative, adds V while it is, and shifts in 1 for a result that is not negative, so the bits shifted in are the restoring quotient and no correction step follows. The remainder's sign selects only the next step's operation, which keeps it off the register's input. One 37-bit adder serves steps 0 to 11 and one 52-bit adder steps 12 to 30. The operation of each step, the Booth digit and the shift of a scale term are decoded into flops a step ahead, so each adder's operands are selected straight from flops. Fine mode uses N_FAST's set bits shifted, so N_FINE must be N_FAST times a power of two, which elaboration checks.

### N' in the sense domain

target_half is a clk register that resets to all ones. It takes 2·N in START when the correction is off and otherwise stays at all ones until the divide writes N2. The sense side compares with target_half when the correction is off or once target_request has passed the two-flop synchroniser target_sync, and with all ones before, so t_d always waits for N'. Both edge flip-flops compare with greater-or-equal, so an N' that arrives after its half count sets t_d on the next edge.

C leads t_d by M* at 1.8 V less K reference periods. From the K-th reference edge, N' reaches the sense domain after one to two clk cycles of gauge_sync, the 33 cycles of the burst and one to two sensing periods of target_sync. The burst, from gauge_sync to target_request, is held to a budget of 40 clk cycles, and the model's correction lead takes the pipeline at that budget plus the synchroniser's two cycles (42 clk) and two sensing periods. The logic bench measures both spans in every corrected conversion of the table.

| span | measured in the logic bench | design bound |
|---|---|---|
| gauge_sync to target_request | 33 clk cycles in each of 35 corrected conversions | 40 clk cycles (budget) |
| K-th reference edge to target_sync | 41.19 clk cycles, worst of 35 | 35 clk cycles and two sensing periods |

## Registers

Every register group sits behind one of the kit's integrated clock gates (sky130_fd_sc_hd__dlclkp_1), instantiated by name, so a group is clocked only in the cycles that can write it. Outside a conversion only reset_sync, start_last, the two clk synchronisers and the gates' own latches see clk. Every clk gate is also open while reset_n is low, because a two-state simulator starts reset_n at 0 with no falling edge and would otherwise never clock the reset values in.

| group | gate | clock open | registers |
|---|---|---|---|
| synchronisers | none | always | reset_sync, start_last, t_d_sync, gauge_sync |
| settings | settings_gate | at an accepted start | mode_q, setpoint_q, hyst_q, c0_q, gain_q, correction_on |
| state | state_gate | at an accepted start, in START, ARM, DONE and STOP, and in RUN once t_d_sync is set | state, step, start_pending, busy, done, flag, ref_count, bias_en, ref_en, ring_hold, ring_live, clear_marks, preset_hi, preset_lo |
| count | count_gate | in the first START cycle and while C counts | clock_count |
| burst | burst_gate | in START and the burst | burst_step, phase, digit_one, digit_two, digit_negative, scale_select, divide_over, target_half, target_request |
| product | product_gate | burst steps 0, 2 to 9 and 11 | product |
| denominator | denominator_gate | burst steps 1 and 10 | denominator |
| dividend | dividend_gate | burst steps 0 and 11 to 30 | dividend |
| sense counters | rise_high_gate, fall_high_gate for the upper bits | every sensing edge, the upper bits on a carry | rise_low, rise_high, fall_low, fall_high, t_d_rise, t_d_fall, target_sync |
| reference counters | mark_low_gate, mark_high_gate, gauge_low_gate, gauge_high_gate | every reference edge until t_a_hi or gauge_full, the upper bits on a carry | mark_low, mark_high, gauge_low, gauge_high, t_a_hi, t_a_lo, gauge_full |

| register | clock | reset | meaning |
|---|---|---|---|
| reset_sync | clk | 0 by rst_n | release synchroniser, its second bit resets everything below |
| start_last | clk | 1 | start one cycle earlier, for edge detection |
| t_d_sync | clk | 0 | two-flop synchroniser of t_d |
| gauge_sync | clk | 0 | two-flop synchroniser of gauge_full |
| mode_q, setpoint_q, hyst_q | settings | none | registered request |
| c0_q, gain_q | settings | none | c0 and G of the deciding pair |
| correction_on | settings | 0 | deciding c0 not 0 and g inside (-1, 1) |
| state, step | state | IDLE, 0 | conversion sequence |
| start_pending | state | 0 | start edge seen in STOP |
| ring_hold | state | 1 | asynchronous reset of the ring counters |
| ring_live | state | 0 | inverse of ring_hold for the set terms |
| clear_marks | state | 1 | asynchronous clear of t_d, t_a_lo and t_a_hi, high in START |
| preset_hi, preset_lo | state | 0 | asynchronous set of t_a_hi and t_a_lo for zero codes |
| flag, busy, done, bias_en, ref_en, ref_count | state | 0 | outputs |
| clock_count | count | 0 | C while it counts |
| burst_step | burst | 0 | burst sequence |
| phase, digit_one, digit_two, digit_negative, scale_select | burst | none | the next step's operation, Booth digit and scale shift |
| divide_over | burst | 0 | quotient above 32767 |
| target_half | burst | all ones | N2 in half counts |
| target_request | burst | 0 | N2 written, cleared in START |
| product | product | none | the product, then the numerator |
| denominator | denominator | none | 16·C + c0, then the denominator |
| dividend | dividend | none | 16·C - c0, then 4·N·numerator + denominator, then the divide's remainder and quotient |
| rise_low, rise_high | sense_clk rising | 1 by ring_hold | sensing rises, held once t_d is set |
| fall_low, fall_high | sense_clk falling | 0 by ring_hold | sensing falls, held once t_d is set |
| t_d_rise, t_d_fall | sense_clk, both edges | 0 by clear_marks | end of count at a rise or a fall, t_d is their OR |
| target_sync | sense_clk | 0 by ring_hold | two-flop synchroniser of target_request |
| mark_low, mark_high | ref_clk | 1 by ring_hold | reference edges, stop at t_a_hi |
| t_a_hi, t_a_lo | ref_clk | 0 by clear_marks, 1 by preset | marks for the comparator |
| gauge_low, gauge_high | ref_clk | 0 by ring_hold | reference edges, stop at K |
| gauge_full | ref_clk | 0 by clear_marks | K-th reference edge |

The marks M, M - H' and K - 1 and the tests for zero codes are formed from the settings by logic, not registered.

## Clock domains

clk, sense_clk and ref_clk are asynchronous to one another and each is timed at 8 ns. The crossings are these:

- t_d into clk goes through t_d_sync, and gauge_full into clk through gauge_sync.
- target_request into sense_clk goes through target_sync. target_half is written one clk cycle before target_request rises and is held until the next START, so the path from target_half into the sense_clk flops is a false path once target_sync has passed the request.
- q_lo and q_hi are read into flag without a synchroniser. They settle within the comparator's aperture of the t_d edge, at least two clk cycles before DONE reads them.
- mode_q, setpoint_q, hyst_q, correction_on, target_half with the correction off, and ring_live are static in the ring domains. They are written at an accepted start or in START, or change while the rings are stopped or after t_d, so the paths from them into sense_clk and ref_clk flops are false paths.
- ring_hold, clear_marks, preset_hi and preset_lo are flop outputs used only as asynchronous resets and sets, so they carry no glitch.

Inside the sense_clk domain the only path between the two edges is the rising-edge flop target_sync, which selects between two finished compares in front of t_d_fall. It is half a sense period long and passes one gate. The gate of the falling-edge counter's upper bits is clocked by an inverter of sense_clk, so its latch and its counter belong to the falling edge.

Each gate's enable comes from flops of the clock that it gates, so its latch sees only changes timed to that clock.

## Cosimulation

rtl/tripsense_ctrl_cosim.sv wraps the control for d_cosim. The ngspice shim takes no port wider than 32 bits, and vlnggen orders ports by width class (up to 8, 16, 32 or 64 bits) and keeps the declaration order only inside a class. The wrapper therefore has four inputs of 17 to 32 bits (inputs, c0_set, c0_release and gains, in that order) and two outputs of 9 to 16 bits (outputs, then ref_count). d_cosim takes the ports in that order and the most significant bit of each first, so the nodes are listed in the order below.

| node | input bit | signal |
|---|---|---|
| 1 | 28 | clk |
| 2 | 27 | rst_n |
| 3 | 26 | start |
| 4 | 25 | mode |
| 5 to 20 | 24 to 9 | setpoint[15] to setpoint[0] |
| 21 to 25 | 8 to 4 | hyst[4] to hyst[0] |
| 26 | 3 | sense_clk |
| 27 | 2 | ref_clk |
| 28 | 1 | q_lo |
| 29 | 0 | q_hi |
| 30 to 49 | c0_set 19 to 0 | c0_set[19] to c0_set[0] |
| 50 to 69 | c0_release 19 to 0 | c0_release[19] to c0_release[0] |
| 70 to 85 | gains 31 to 16 | gain_set[15] to gain_set[0] |
| 86 to 101 | gains 15 to 0 | gain_release[15] to gain_release[0] |

| node | output bit | signal |
|---|---|---|
| 1 | 8 | flag |
| 2 | 7 | busy |
| 3 | 6 | done |
| 4 | 5 | bias_en |
| 5 | 4 | sense_en |
| 6 | 3 | ref_en |
| 7 | 2 | t_d |
| 8 | 1 | t_a_lo |
| 9 | 0 | t_a_hi |
| 10 to 25 | ref_count 15 to 0 | ref_count[15] to ref_count[0] |

`make cosim` builds build/verilator/tripsense_ctrl.so. A deck run from the project root loads it with

```
.model ctrl d_cosim simulation="./build/verilator/tripsense_ctrl.so" delay=10p
acontrol [clk rst_n start mode sp15 ... sp0 h4 ... h0 sense_clk ref_clk q_lo q_hi
+ cs19 ... cs0 cr19 ... cr0 gs15 ... gs0 gr15 ... gr0]
+ [flag busy done bias_en sense_en ref_en t_d t_a_lo t_a_hi rc15 ... rc0] ctrl
```

Verilator is two-state, so an unknown digital input keeps the previous value. The library takes N_FAST and K_FAST from the RTL and the clock gate from the kit's own model. The whole-circuit decks build the control into their host's library instead, and that host programs one c0 and one g, taken from the deck, into both pairs.

## Verification

| command | what it runs | result line |
|---|---|---|
| make logic-test | Verilator testbench with ring and comparator models, the kit's clock gate model and the correction table, fixed seed | failures = 0 |
| make reset-test | Icarus reset test with every input at x or random during reset | unknown_outputs = 0 |
| make cosim cosim-test | one corrected fast conversion through d_cosim with digital stand-in rings | flag = 1 and expected 1 |
| python3 -m unittest tests.test_correction | the model's correction arithmetic on known values and the committed table against its generator | OK, with the power-law bound at 1.358 as a listed miss |

The testbench models each ring as a gated oscillator that rests high like the drawn rings, starts 1 ps after its enable rises, falls half a period and rises one period after the start, and finishes a low half period when its enable falls. The comparator is two flip-flops clocked by t_d. With this model the flag is set when M·Tc is before the t_d edge, cleared when (M - H')·Tc is after it, and held otherwise. An exact tie accepts either result. Ring periods are multiples of 4 ps, so every ring edge lies on an odd picosecond and none on a clk edge. Every conversion is checked for the flag, the clk cycle of each state change, the edge that sets t_d (the edge of N' in half periods), t_a_lo and t_a_hi, a single t_d edge, bias_en falling six cycles after ref_en, a one-cycle done, the latency, ref_count against the ring periods and target_half against the expected N'. ref_count may change only at DONE and must be 0 during and after reset. The directed cases cover both modes, set, clear and hold in both directions, set-point 0 with no ref_clk edge before t_d, set-point 65535, codes 1 and 2, hysteresis above the code, start while busy, a start held across done, a one-cycle start in each of the first five STOP cycles, in the done cycle and on each of the first three clocks after done, a runt and an extra sense_clk edge after the N-th, edges on both ring inputs in every cycle outside RUN, and reset in RUN and in ARM. Then 300 fast and 4 fine conversions follow with random periods (Td 8.7 to 30 ns, Td/Tc 0.7 to 1.4), codes mostly within 40 of the trip code, random hysteresis and random start timing, all with the correction off and random values on the correction inputs outside the start cycle. At least 30 each of set, clear and hold are required.

The corrected conversions come from tests/cases/correction_table.txt, which tests/cases/correction_table.py writes from the model's arithmetic. Each row gives the mode, the flag before it, the code, the window, both pairs of C0 and g, the two ring periods, and the expected C, N' in half counts and flag. The bench first brings the flag to the row's with a plain conversion when it differs, then runs the row and checks ref_count, the half count of the t_d edge, target_half and the flag. The rows cover the correction off by C0 = 0, C equal to C0, low and high supply at both ends of g, both pairs chosen by the flag, g of -1, 1, -2 and just inside (-1, 1), rounding at and beside a half count, the smallest and largest C of both modes, the widest and saturated N', codes 0, below K and 65535, a window above the code, a lead of 18 reference periods and a lead at the pipeline's budget. Two rows have N' arrive after its half count. There t_d must rise on the first edge after target_sync passes the request, one of them with N' clamped to one half count. A last directed case resets the control in the middle of the divide and checks that the next conversions run with the correction off.

For every corrected conversion the bench measures the burst from gauge_sync to target_request and fails it above 40 clk cycles, and measures N' from the K-th reference edge to target_sync and fails it above 35 clk cycles and two sensing periods. It prints the worst of each and fails the run if none was measured. It also fails any edge of the settings, state, count or burst clock while busy is low and no start is accepted, and any edge of the state clock in RUN before t_d_sync is set.

## Logic flow

`make flow` takes the control from its RTL to a routed and filled layout through the kit's stock OpenROAD-flow-scripts flow for sky130hd. One script, flow/run.py, runs the flow with flow/config.mk and the constraints in flow/tripsense_ctrl.sdc, times the routed logic at the slow and the fast corner with the flow's own extraction, simulates the routed netlist in Icarus beside the RTL, and takes the energy of one fast conversion from that simulation. It prints every figure as a "name = number" line and exits non-zero when a step fails, a report is missing or unreadable, a slack has no constrained path, or the routed netlist behaves otherwise than the RTL. The sign-off bench flow runs it, and `make gate-test` repeats everything after the flow on the last routed design.

### Settings

| setting | value | reason |
|---|---|---|
| reader | Yosys's own Verilog reader | its SystemVerilog reader takes no flop with both an asynchronous clear and preset, such as t_a_hi and t_a_lo |
| mapping | SYNTH_ARGS = -noabc | the generic synth skips its own abc pass, and the flow maps through its abc_new pass after it, as the tool notes give for sky130hd (Tool notes, section Flow) |
| adders | wrapped operators mapped as Sklansky trees, OpenROAD in its hierarchical mode | as Brent-Kung trees the product's 37-bit sum missed 8 ns at the slow corner by 2.8 ns (design note "Lean control over its cell budget") |
| port buffers | DONT_BUFFER_PORTS = 1 | every port meets a kit buffer on the analog side or the host's flop |
| slow corner | sky130_fd_sc_hd__ss_100C_1v60 | tripsense architecture, section Corners |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 | tripsense architecture, section Corners |
| clocks | clk, sense_clk and ref_clk at 8 ns, propagated after the tree | |
| derate | 0.95 early and 1.05 late on cells and nets | |
| host ports | input and output delay of 2 ns on clk, inputs driven by buf_2, outputs loaded with 10 fF | a quarter of the period for the host |
| analog outputs | 5 fF each, no output delay | each drives a kit buffer ahead of the analog pins |
| floorplan | CORE_UTILIZATION 65 %, PLACE_DENSITY 0.75 | shorter clk wires, which run through the whole conversion |
| clock trees | clkbuf_2, clkbuf_4 and clkbuf_8, no insertion-delay balancing, no dummy loads | eighteen gated nets each get a tree, and the balancing put four delay buffers on the always-running clk root |
| repair margins | 0.2 ns setup, 0.1 ns hold | the burst's adders end within 0.3 ns of the slow corner's period |
| cores | NUM_CORES = 8 | in the CI run the flow started 10.2 minutes into the spec group, beside the agree bench's four runs and the comparator's, and its placement and routing use all eight threads |
| energy | sky130_fd_sc_hd__tt_025C_1v80 with the flow's extraction | |

The flow's own seeds are left at their defaults. The CI run and the release check of this revision ran the flow in two clones and gave the same routed netlist, byte for byte, and the same figures. The flow's LVS target fails as installed and is not run.

In synthesis, ABC aborts with an assertion (giaTim.c, in Gia_ManDupCollapse_rec) in most of its abc_new runs, after writing its mapped result, so ABC's own check of the mapping does not run. The equivalence bench below takes its place.

### Equivalence

flow/equivalence.py runs the flow's synthesis alone and proves the synthesised netlist equal to the RTL with eqy. Yosys cannot read the kit's behavioural models, so the gate side takes each cell's function from the typical Liberty, and the integrated clock gate, whose Liberty function is a latch that Yosys does not model, is a black box on both sides. Ports and clock gates are matched by name, and each flop of the netlist with the RTL register bit that its instance is named after; flops on every clock, edge and asynchronous reset are modelled as they are, so a flop moved to another gated clock or edge is caught. Each partition is proven by induction first and by PDR where induction leaves it open, and an undecided partition counts as unproven. The bench prints the unproven outputs, which the row logic_equivalence holds at 0, and the partitions proven. `make equivalence-test` runs it on a copy of the netlist with the second flop of reset_sync reset by start instead of rst_n (tests/cases/equivalence_gate.patch, a deliberate test bug), which must leave outputs unproven.

### Crossings

No false path covers a pair of clocks as a whole. Each crossing is declared at the registers that make it safe.

| from | to | constraint | why it is safe |
|---|---|---|---|
| t_d_rise, t_d_fall | t_d_sync | at most 8 ns without clock latency, no hold check | two-flop synchroniser into clk |
| gauge_full | gauge_sync | at most 8 ns without clock latency, no hold check | two-flop synchroniser into clk |
| target_request | target_sync | at most 8 ns without clock latency, no hold check | two-flop synchroniser into sense_clk |
| ring_hold, clear_marks, preset_hi, preset_lo | sense_clk and ref_clk flops | false path | asynchronous clears and presets that change only while the rings are stopped |
| q_lo, q_hi | flag | false path | settled at the t_d edge, two clk cycles before DONE reads them |
| rst_n | reset_sync | false path | asserts asynchronously and is released through reset_sync |
| mode_q, setpoint_q, hyst_q, correction_on, target_half, ring_live | sense_clk and ref_clk flops | false path | written at an accepted start or in START, or before target_request for target_half, and held while the ring counters run |

In the routed design the only timed paths between two clocks are the three synchronisers' first stages. bias_en, sense_en, ref_en, t_d, t_a_lo and t_a_hi have no output delay, as none of them is read by a clock of the host.

### Gate-level benches

The routed netlist runs on the kit's cell models with FUNCTIONAL and UNIT_DELAY = #1, so each flop switches 1 ns after its clock and every gate in no time.

tests/logic/tripsense_ctrl_gate_tb.sv runs two fast conversions with the drawn core's ring periods at tt (Td of 20.781 ns and Tc of 45.5 ns, from the trip deck at tt on the extracted core) and a code of 95, first with the correction off, which clears the flag, then with C0 of 274.0 counts and g of -0.35, which runs the whole burst and sets it. The rings start low and rise during reset, because a ring gate's latch held high from time 0 stays unknown in the kit's cell models. The bench runs on the RTL and on the routed netlist, and the script requires the same flag, clk cycles from the start edge to done and ref_count from both. It fails a conversion whose t_d or K-th reference edge comes less than 1 ns before the clk edge that takes it, so that the netlist's later edges cannot move a synchroniser by a cycle unseen. A second dump of 1 us with clk running and no conversion gives the idle power.

The reset test runs on the netlist unchanged inside tests/logic/tripsense_ctrl_gate_reset_tb.sv, which clears its count of unknown outputs at 3.5 ns. rst_n reaches t_d, t_a_lo and t_a_hi through three flops of 1 ns each (reset_sync, clear_marks and the marks), so every output is unknown for the first 2 to 3 ns, and the test alone counts all 25 outputs at its 2 ns sample. Any output unknown after 3.5 ns still counts, and none is.

The energy is the power that OpenROAD's report_power gives at the typical Liberty under read_vcd of the corrected conversion, times the span of that dump, from the start edge to 5 ns after done. OpenSTA gives every pin of a clock network its SDC clock's rate rather than the dump's, so a gated clock would never rest and the rings would run at 125 MHz through the dump. The script therefore takes the clock tree, every cell whose outputs all carry a clock, while the clocks exist, checks that those cells' power at the clocks' rates equals report_power's Clock group, and then deletes the clocks, so that every pin takes its activity from the dump. It prints the energy of each register group by its flops' names, of the clock tree and of the rest, which must add up to the total, and fails on a group with no flop. It fails if any pin is left without simulated activity, except the pins of the router's antenna diodes, which the written netlist leaves out and whose load is counted in the switching power of their nets. OpenSTA reads a backslash in a VCD scope as an escape, so the script doubles those in the escaped instance names of the wrapped operators before it reads the dump. Gates switch in no time in the cell models, so the dump holds no glitches and their power is not counted. The script also prints how many clock gates sit in each clock's tree in the CTS log and how many sit in none, and fails if the log cannot be read.

### Results

The figures come from the flow and equivalence benches of the sign-off run in the clean-clone CI run of revision f9ab33f on 2026-12-25, 20:38 UTC. In the CI run of the same revision at 21:42 UTC the flow bench took 24.9 minutes of wall time with its NUM_CORES at 8 beside the sign-off's simulations, and the equivalence bench 0.7 minutes.

| figure | slow corner | fast corner | worst |
|---|---|---|---|
| setup slack | 0.299 ns | 3.302 ns | 0.299 ns |
| hold slack | 0.425 ns | 0.111 ns | 0.111 ns |

| figure | value |
|---|---|
| router violations | 0 |
| die area | 36 920 um2 |
| cell area, with taps and without fill | 27 135 um2, against a budget of 20 000 um2 |
| clock gates in the clk, sense_clk and ref_clk trees | 8, 2 and 4, none outside a tree |
| fast conversion simulated, start to 5 ns after done | 4517 ns |
| power at tt during the conversion | 406 uW |
| energy per corrected fast conversion at tt | 1834 pJ, against a budget of 2000 pJ |
| idle power at tt with clk running | 110 uW |
| synthesised netlist against RTL | 0 unproven outputs, 70 of 70 partitions proven |

| group | energy per conversion |
|---|---|
| clock tree | 800 pJ |
| rest (combinational logic) | 383 pJ |
| burst | 165 pJ |
| synchronisers | 160 pJ |
| sense counters | 147 pJ |
| count | 87 pJ |
| reference counters | 56 pJ |
| state | 33 pJ |
| settings | 2 pJ |

The rows logic_energy_budget and logic_equivalence are met. The row logic_cells_budget is missed and stays in signoff/pending with three recorded attempts (design note "Lean control over its cell budget"). The clk root, which runs through the whole conversion, takes most of the clock tree's share. Before the lean control the routed logic took 62 377 um2 of cells and 20.0 nJ, read with the clock pins at the SDC clocks' rates (design note "Logic energy and area").
