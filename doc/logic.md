# Control logic

tripsense_ctrl runs one conversion per accepted start. It counts N rising edges of the sensing ring (sense_clk) to make t_d and counts reference ring edges (ref_clk) against the set-point M and the release code M - H' to make t_a_hi and t_a_lo. The two TSPC flip-flops of the time comparator sample t_a_lo and t_a_hi on the rising edge of t_d, and the control reads their outputs q_lo and q_hi into the flag once t_d has been synchronised into clk. The method is that of "A Time-Domain CMOS Oscillator-Based Thermostat with Digital Set-Point Programming" (Sensors, 2013), sections 2.1 to 2.3.

## Parameters

| parameter | default | meaning |
|---|---|---|
| N_FAST | 208 | sensing periods per fast conversion |
| N_FINE | 32·N_FAST | sensing periods per fine conversion |

## Ports

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| clk | in | 1 | | host clock, 125 MHz |
| rst_n | in | 1 | | active low, asserts asynchronously, released through two clk flops |
| start | in | 1 | clk | rising edge starts a conversion |
| mode | in | 1 | clk | 0 counts N_FAST, 1 counts N_FINE, taken with start |
| setpoint | in | 16 | clk | trip code M, taken with start |
| hyst | in | 5 | clk | window H in codes, taken with start and clamped to M |
| flag | out | 1 | clk | over-temperature, updated at DONE, 0 after reset |
| busy | out | 1 | clk | high from the first START cycle to the last STOP cycle |
| done | out | 1 | clk | one-cycle pulse on the last STOP cycle, flag valid |
| sense_clk | in | 1 | | sensing ring output, at most 125 MHz |
| ref_clk | in | 1 | | reference ring output, at most 125 MHz |
| q_lo | in | 1 | | comparator state of t_a_lo at the t_d edge |
| q_hi | in | 1 | | comparator state of t_a_hi at the t_d edge |
| bias_en | out | 1 | clk | enables tc_bias |
| sense_en | out | 1 | | enables the sensing ring, ref_en gated by t_d |
| ref_en | out | 1 | clk | enables the reference ring |
| t_d | out | 1 | sense_clk | set on the N-th sense_clk edge of RUN |
| t_a_lo | out | 1 | ref_clk | set on the (M - H')-th ref_clk edge of RUN |
| t_a_hi | out | 1 | ref_clk | set on the M-th ref_clk edge of RUN |

t_d, t_a_lo and t_a_hi drive the comparator, so each is a flip-flop output with no logic after it. sense_en is the AND of ref_en and the inverse of t_d. Both inputs come from flip-flops and never change together, so sense_en has no glitch.

## Conversion

| state | clk cycles | action |
|---|---|---|
| IDLE | | busy low, flag held, counters in reset |
| START | 2 | request registered at entry, t_d, t_a_lo and t_a_hi cleared, busy high |
| ARM | 12 | bias_en high at entry, counters released at the start of the last cycle |
| RUN | N·Td | sense_en and ref_en rise at entry, sense_en falls with t_d |
| DONE | 3 | two synchroniser cycles on t_d, then one cycle that begins with ref_en falling and the flag updated |
| STOP | 2 | bias_en falls and done pulses at the start of the second cycle |

The three DONE cycles begin on the first clk edge after t_d. The state register stays in RUN through the first two, while t_d passes the synchroniser, so the DONE state itself lasts one clk cycle. ref_en falls as the DONE state is entered and bias_en two clk cycles later, so the reference ring stops with its bias still on. done rises N·Td plus 18 to 19 clk cycles after the edge that accepted start, which for a fast conversion at tt (Td = 16.8 ns) is 3.50 us plus about 150 ns.

At DONE entry the flag is updated as follows.

| q_hi | q_lo | flag |
|---|---|---|
| 1 | x | set |
| 0 | 0 | cleared |
| 0 | 1 | held |

With H = 0 the flag equals q_hi.

### Start handling

A rising edge of start is accepted in IDLE and starts the conversion on that edge. An edge that arrives in STOP is kept and starts the next conversion as soon as STOP ends, with busy held high, so a host that answers done in the done cycle or on any later clock never loses its start. An edge in START, ARM, RUN or DONE is ignored, and a start held high from then until after done is not a new edge. mode, setpoint and hyst are registered on the edge that accepts start. start is ignored during reset and for two clk cycles after rst_n rises.

### Counters

The sense counter holds at N once t_d is set, so a runt or an extra sense_clk edge after the N-th changes nothing. The reference counter is an up-counter. The edge that takes it from M - 1 to M sets t_a_hi, the edge that takes it from M - H' - 1 to M - H' sets t_a_lo, and the counter stops at M. A code of zero cannot be reached by an edge, so M = 0 presets t_a_hi, and M - H' = 0 presets t_a_lo, at the start of the last ARM cycle, and the flag is set without any ref_clk edge. M = 65535 never wraps because the counter stops at M. An asynchronous reset cannot load a variable code, which is why an up-counter compared with M replaces the down-counter loaded with M of the tripsense architecture (section Conversion).

Both counters are held in asynchronous reset by ring_hold everywhere except the last ARM cycle and RUN. The rings are stopped when ring_hold falls, so no edge races the release. An edge in that last ARM cycle would count, and the rings are stopped then by design. ring_live, a separate flop equal to the inverse of ring_hold, qualifies the set terms of t_d, t_a_lo and t_a_hi, so an edge while the counters are held sets no mark.

If the sensing ring never reaches N, RUN does not end, and only rst_n recovers the control.

## Registers

| register | clock | reset | meaning |
|---|---|---|---|
| reset_sync | clk | 0 by rst_n | release synchroniser, its second bit resets everything below |
| state, step | clk | IDLE, 0 | conversion sequence |
| start_last | clk | 1 | start one cycle earlier, for edge detection |
| start_pending | clk | 0 | start edge seen in STOP |
| mode_q, setpoint_q, hyst_q | clk | 0 | registered request |
| sense_last | clk | 0 | N - 1, written in START |
| hi_last, lo_last | clk | 0 | M - 1 and M - H' - 1, written in START |
| hi_zero, lo_zero | clk | 0 | M = 0 and M - H' = 0, written in START |
| ring_hold | clk | 1 | asynchronous reset of both counters |
| ring_live | clk | 0 | inverse of ring_hold for the set terms |
| clear_marks | clk | 1 | asynchronous clear of t_d, t_a_lo and t_a_hi, high in START |
| preset_hi, preset_lo | clk | 0 | asynchronous set of t_a_hi and t_a_lo for zero codes |
| t_d_sync | clk | 0 | two-flop synchroniser of t_d |
| flag, busy, done, bias_en, ref_en | clk | 0 | outputs |
| sense_count | sense_clk | 0 by ring_hold | sensing edges, stops at N |
| t_d | sense_clk | 0 by clear_marks | end of count |
| ref_count | ref_clk | 0 by ring_hold | reference edges, stops at M |
| t_a_hi, t_a_lo | ref_clk | 0 by clear_marks, 1 by preset | marks for the comparator |

## Clock domains

clk, sense_clk and ref_clk are asynchronous to one another and each is timed at 8 ns. The crossings are these:

- t_d into clk goes through t_d_sync.
- q_lo and q_hi are read into flag without a synchroniser. They settle within the comparator's aperture of the t_d edge, at least two clk cycles before DONE reads them.
- sense_last, hi_last, lo_last and ring_live are static in the ring domains. They are written in START or change while the rings are stopped or after t_d, so the paths from them into sense_clk and ref_clk flops are false paths.
- ring_hold, clear_marks, preset_hi and preset_lo are flop outputs used only as asynchronous resets and sets, so they carry no glitch.

## Cosimulation

rtl/tripsense_ctrl_cosim.sv wraps the control with one input vector and one output vector, because vlnggen reorders separate ports. d_cosim takes the first node of each bracket as the most significant bit, so the nodes are listed in the order below.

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

`make cosim` builds build/verilator/tripsense_ctrl.so. A deck run from the project root loads it with

```
.model ctrl d_cosim simulation="./build/verilator/tripsense_ctrl.so" delay=10p
acontrol [clk rst_n start mode sp15 ... sp0 h4 ... h0 sense_clk ref_clk q_lo q_hi]
+ [flag busy done bias_en sense_en ref_en t_d t_a_lo t_a_hi] ctrl
```

Verilator is two-state, so an unknown digital input keeps the previous value. The library takes N_FAST from the RTL.

## Verification

| command | what it runs | result line |
|---|---|---|
| make logic-test | Verilator testbench with ring and comparator models, fixed seed | failures = 0 |
| make reset-test | Icarus reset test with every input at x or random during reset | unknown_outputs = 0 |
| ngspice -b tests/logic/tripsense_ctrl_cosim.cir | one fast conversion through d_cosim with digital stand-in rings, after make cosim | flag = 1 and expected 1 |

The testbench models each ring as a gated oscillator that starts from rest and gives its first rising edge one period after its enable rises, and the comparator as two flip-flops clocked by t_d. With this model the flag is set when M·Tc < N·Td, cleared when (M - H')·Tc > N·Td, and held otherwise. An exact tie accepts either result. Ring periods are odd numbers of picoseconds that are not multiples of 5, so no ring edge falls on a clk edge. Every conversion is checked for the flag, the clk cycle of each state change, the edge that sets t_d, t_a_lo and t_a_hi, a single t_d edge, bias_en falling two cycles after ref_en, a one-cycle done and the latency. The directed cases cover both modes, set, clear and hold in both directions, set-point 0 with no ref_clk edge before t_d, set-point 65535, codes 1 and 2, hysteresis above the code, start while busy, a start held across done, a one-cycle start in the first STOP cycle, in the done cycle and on each of the first three clocks after done, a runt and an extra sense_clk edge after the N-th, edges on both ring inputs in every cycle outside RUN, and reset in RUN and in ARM. Then 300 fast and 4 fine conversions follow with random periods (Td 8.7 to 30 ns, Td/Tc 0.7 to 1.4), codes mostly within 40 of the trip code, random hysteresis and random start timing. At least 30 each of set, clear and hold are required.
