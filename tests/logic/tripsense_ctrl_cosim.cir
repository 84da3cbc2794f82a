tripsense_ctrl through d_cosim, one fast conversion with stand-in rings

* host stimuli: sources with 100 ps edges behind 100 ohm and 20 fF
vclk clk_src 0 pulse(0 1.8 0 100p 100p 3.9n 8n)
rclk clk_src clk_pin 100
cclk clk_pin 0 20f
vrst rst_src 0 pwl(0 0 40n 0 40.1n 1.8)
rrst rst_src rst_pin 100
crst rst_pin 0 20f
vstart start_src 0 pwl(0 0 81n 0 81.1n 1.8 89n 1.8 89.1n 0)
rstart start_src start_pin 100
cstart start_pin 0 20f
vhigh high_src 0 1.8
rhigh high_src high_pin 100
chigh high_pin 0 20f
vlow low_src 0 0
rlow low_src low_pin 100
clow low_pin 0 20f

.model to_digital adc_bridge(in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p)
abridge [clk_pin rst_pin start_pin high_pin low_pin] [clk rst_n start one zero] to_digital

* stand-in rings: a NAND and six inverters each, at rest with the output high,
* so the first rising edge comes one period after the enable rises;
* 14 stage delays give 16.1 ns for the sensing ring and 14 ns for the reference
.model sense_nand d_nand(rise_delay=1.15n fall_delay=1.15n input_load=1f)
.model sense_inverter d_inverter(rise_delay=1.15n fall_delay=1.15n input_load=1f)
asense0 [sense_en sense_clk] sense_1 sense_nand
asense1 sense_1 sense_2 sense_inverter
asense2 sense_2 sense_3 sense_inverter
asense3 sense_3 sense_4 sense_inverter
asense4 sense_4 sense_5 sense_inverter
asense5 sense_5 sense_6 sense_inverter
asense6 sense_6 sense_clk sense_inverter

.model ref_nand d_nand(rise_delay=1n fall_delay=1n input_load=1f)
.model ref_inverter d_inverter(rise_delay=1n fall_delay=1n input_load=1f)
aref0 [ref_en ref_clk] ref_1 ref_nand
aref1 ref_1 ref_2 ref_inverter
aref2 ref_2 ref_3 ref_inverter
aref3 ref_3 ref_4 ref_inverter
aref4 ref_4 ref_5 ref_inverter
aref5 ref_5 ref_6 ref_inverter
aref6 ref_6 ref_clk ref_inverter

* stand-in time comparator: two flip-flops clocked by t_d
.model comparator_flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
acompare_lo t_a_lo t_d zero zero q_lo q_lo_n comparator_flop
acompare_hi t_a_hi t_d zero zero q_hi q_hi_n comparator_flop

* control: mode 0, set-point 290 (0000 0001 0010 0010), hyst 0, c0_set 688
* (0000 0000 0010 1011 0000, C0 = 43), gain_set -8192 (1110 0000 0000 0000, g = -0.5),
* release pair 0; the flag starts clear, so the set pair decides
* C is 86 give or take one, C/C0 about 2, so N' = 208 * 3.5 / 2.5 = 291 periods;
* N'*Td = 291 * 16.1 ns = 4685 ns is longer than M*Tc = 290 * 14 ns = 4060 ns,
* so the flag must be set, where without the correction N*Td = 3349 ns would clear it
.model ctrl d_cosim simulation="./build/verilator/tripsense_ctrl.so" delay=10p
acontrol [clk rst_n start zero
+ zero zero zero zero zero zero zero one zero zero one zero zero zero one zero
+ zero zero zero zero zero
+ sense_clk ref_clk q_lo q_hi
+ zero zero zero zero zero zero zero zero zero zero one zero one zero one one zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ one one one zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+ [flag busy done bias_en sense_en ref_en t_d t_a_lo t_a_hi
+ c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] ctrl

.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
aoutputs [flag done t_d busy] [flag_out done_out t_d_out busy_out] to_analog
rflag flag_out 0 100k
rdone done_out 0 100k
rtd t_d_out 0 100k
rbusy busy_out 0 100k

.option noinit

.control
set num_threads=1
tran 50p 5.2u
let t_done = -1
let t_d_time = -1
let flag_at_done = -1
meas tran t_done when v(done_out)=0.9 rise=1
meas tran t_d_time when v(t_d_out)=0.9 rise=1
meas tran flag_at_done find v(flag_out) when v(done_out)=0.9 rise=1
if t_done < 0 or t_d_time < 0 or flag_at_done < 0
  echo "smoke: a measure failed"
  quit 1
end
let flag_value = flag_at_done gt 0.9
let latency_us = (t_done - 88n) / 1u
echo t_d at $&t_d_time s and done at $&t_done s so latency $&latency_us us
echo flag = $&flag_value and expected 1
if flag_value = 1
  quit 0
end
quit 1
.endc

.end
