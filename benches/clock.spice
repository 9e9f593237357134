* chop_clock through d_cosim, with kit output buffers

.subckt clock_source clk rst_n ph1 ph2 settle track rrl_clear rrl_fast input_ph1 input_ph2 input_join
+ demod_ph1 demod_ph2 vdd vss

* analog to digital
aclock_in [clk rst_n] [clk_d rst_n_d] clock_in
.model clock_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=100p fall_delay=100p

* divider, built by make build
adivider [rst_n_d clk_d] [demod_ph2_d demod_ph1_d input_join_d input_ph2_d input_ph1_d fast_d clear_d track_d settle_d ph2_d ph1_d] divider
.model divider d_cosim simulation="$ROOT/build/chop_clock.so" delay=400p

* digital to analog
* dac_bridge drives against node 0, so vss must be the bench ground
aclock_out [ph1_d ph2_d settle_d track_d clear_d fast_d input_ph1_d input_ph2_d input_join_d demod_ph1_d demod_ph2_d]
+ [ph1_a ph2_a settle_a track_a clear_a fast_a input_ph1_a input_ph2_a input_join_a demod_ph1_a demod_ph2_a] clock_out
.model clock_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=1n t_fall=1n

* output cells of the routed divider
xbuf_ph1 ph1_a vss vss vdd vdd ph1 sky130_fd_sc_hd__buf_2
xbuf_ph2 ph2_a vss vss vdd vdd ph2 sky130_fd_sc_hd__buf_2
xbuf_settle settle_a vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
xbuf_track track_a vss vss vdd vdd track sky130_fd_sc_hd__buf_2
xbuf_clear clear_a vss vss vdd vdd rrl_clear sky130_fd_sc_hd__buf_2
xbuf_fast fast_a vss vss vdd vdd rrl_fast sky130_fd_sc_hd__buf_2
xbuf_input_ph1 input_ph1_a vss vss vdd vdd input_ph1 sky130_fd_sc_hd__buf_2
xbuf_input_ph2 input_ph2_a vss vss vdd vdd input_ph2 sky130_fd_sc_hd__buf_2
xbuf_input_join input_join_a vss vss vdd vdd input_join sky130_fd_sc_hd__buf_2
xbuf_demod_ph1 demod_ph1_a vss vss vdd vdd demod_ph1 sky130_fd_sc_hd__buf_2
xbuf_demod_ph2 demod_ph2_a vss vss vdd vdd demod_ph2 sky130_fd_sc_hd__buf_2

.ends clock_source

.subckt bench_clock clk
* 16 mhz with 1 ns edges, rising at each multiple of 62.5 ns and falling 31.25 ns later
* each corner of a pulse source cuts the time step and restarts the integration order, which cost a
* sixth of a step run at tt. a dac bridge lands on its corners without that.
vcontrol control 0 1
aoscillator control clock_d oscillator
.model oscillator d_osc cntl_array=[0 2] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12
adriver [clock_d] [clk] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=1n t_fall=1n
.ends bench_clock
