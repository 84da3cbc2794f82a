tripsense core: start-up, ring frequencies, bias and idle current

* supplies: core alone on vdd, drivers and loads on vdig
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* conversion timing of the control at 125 MHz
* bias_en at 48 ns, both rings 12 clk cycles later, ref_en off at 1000 ns, bias_en 2 cycles after it
vbias_source bias_source 0 pwl(0 0 48n 0 48.2n {vdd} 1016n {vdd} 1016.2n 0)
vsense_source sense_source 0 pwl(0 0 144n 0 144.2n {vdd} 992n {vdd} 992.2n 0)
vref_source ref_source 0 pwl(0 0 144n 0 144.2n {vdd} 1000n {vdd} 1000.2n 0)
rbias_source bias_source bias_drive 200
rsense_source sense_source sense_drive 200
rref_source ref_source ref_drive 200
xbias_driver bias_drive 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xsense_driver sense_drive 0 0 vdig vdig sense_en sky130_fd_sc_hd__buf_2
xref_driver ref_drive 0 0 vdig vdig ref_en sky130_fd_sc_hd__buf_2

xcore sense_en ref_en bias_en sense_out ref_out vdd 0 tripsense_core

* ring clock buffers of the level above
xsense_buffer sense_out 0 0 vdd vdd sense_clk sky130_fd_sc_hd__clkbuf_2
xref_buffer ref_out 0 0 vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_2
cwire_sense_clk sense_clk 0 6f
cwire_ref_clk ref_clk 0 6f

* counter clock loads
xsense_load sense_clk 0 0 vdig vdig sense_load sky130_fd_sc_hd__clkbuf_4
xref_load ref_clk 0 0 vdig vdig ref_load sky130_fd_sc_hd__clkbuf_4

.control
set num_threads=1
save v(vdd) v(sense_clk) v(ref_clk) i(vdd) v(xcore.vbp) v(xcore.vbn) v(xcore.xbias.p1_drain) v(xcore.xbias.n1_source)
tran 20p 1300n

* first and steady periods after the ring enables
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran sense_edge1 when v(sense_clk)=half rise=1 from=144n
meas tran sense_edge2 when v(sense_clk)=half rise=2 from=144n
meas tran sense_edge4 when v(sense_clk)=half rise=4 from=144n
meas tran sense_edge16 when v(sense_clk)=half rise=16 from=144n
meas tran ref_edge1 when v(ref_clk)=half rise=1 from=144n
meas tran ref_edge2 when v(ref_clk)=half rise=2 from=144n
meas tran ref_edge4 when v(ref_clk)=half rise=4 from=144n
meas tran ref_edge10 when v(ref_clk)=half rise=10 from=144n
let sense_period = (sense_edge16 - sense_edge4)/12
let ref_period = (ref_edge10 - ref_edge4)/6
let sense_mhz = 1e-6/sense_period
let ref_mhz = 1e-6/ref_period
let sense_first_err_pct = 100*((sense_edge2 - sense_edge1) - sense_period)/sense_period
let ref_first_err_pct = 100*((ref_edge2 - ref_edge1) - ref_period)/ref_period
let sense_start_ns = 1e9*(sense_edge1 - 144n)
let ref_start_ns = 1e9*(ref_edge1 - 144n)
print sense_mhz ref_mhz sense_first_err_pct ref_first_err_pct sense_start_ns ref_start_ns

* bias settled, rings at rest
meas tran bias_current avg i(vdd) from=110n to=142n
meas tran vbn_on avg v(xcore.vbn) from=110n to=142n
meas tran vbp_on avg v(xcore.vbp) from=110n to=142n
meas tran p1_drain_on avg v(xcore.xbias.p1_drain) from=110n to=142n
meas tran n1_source_on avg v(xcore.xbias.n1_source) from=110n to=142n
let bias_ua = -1e6*bias_current
let p1_vsg = supply - p1_drain_on
let n1_vgs = vbn_on - n1_source_on
let p3_vsg = supply - vbp_on
print bias_ua p1_vsg n1_vgs p3_vsg

* bias settled within the last 5 mV before RUN
meas tran vbp_at_run find v(xcore.vbp) at=142n
meas tran vbn_at_run find v(xcore.vbn) at=142n
let vbp_near = vbp_at_run - 0.005
let vbn_near = vbn_at_run + 0.005
meas tran vbp_settled when v(xcore.vbp)=vbp_near cross=last from=48n to=142n
meas tran vbn_settled when v(xcore.vbn)=vbn_near cross=last from=48n to=142n
compose settled values vbp_settled vbn_settled
let bias_settle_ns = 1e9*(vecmax(settled) - 48n)
print bias_settle_ns

* settled idle, over 5 us after power-down, from a second run with coarse steps
* The idle stretch would cost minutes at the 20 ps step that the periods need.
tran 1n 6500n 0 1n
meas tran idle_settled avg i(vdd) from=6100n to=6500n
* An average past the run's end reads 0 with no error, so the current is taken at the end too,
* where a run cut short fails the measure and voids the run.
meas tran idle_last find i(vdd) at=6499n
let idle_na = -1e9*idle_settled + 0*idle_last
print idle_na
.endc
.end
