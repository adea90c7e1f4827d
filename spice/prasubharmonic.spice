* prasubharmonic top level: analog leaves, logic boundary and co-simulated search

.subckt prasubharmonic rf lo if_out clk rst_n iref done vdd vss

* RF path
xlosplit lo lo_p lo_n vdd vss lo_splitter
xmixer rf lo_p lo_n vbias if_port vss mixer_core
xifamp if_port if_out vdd vss if_amplifier

* gate-bias calibrator
xbias iref d0 d1 d2 d3 d4 d5 vbias rep tgt vdd vss gate_bias
xcmp strobe rep tgt cmp vdd vss strongarm

* logic inputs
xbuf_clk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
xbuf_rst rst_n vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_2
acmp_in [clk_b rst_b cmp] [clk_d rst_d cmp_d] logic_in
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=50p fall_delay=50p)

* Search logic, one input and one output vector. d_cosim maps each node list
* MSB first, so din = {cmp, rst_n, clk} and dout = {done, strobe, code[5:0]}.
asearch [cmp_d rst_d clk_d] [done_d strobe_d c5_d c4_d c3_d c2_d c1_d c0_d] search_logic
.model search_logic d_cosim(simulation="$ROOT/build/vlib/sar_cosim.so" delay=50p)

* logic outputs
alogic_out [c0_d c1_d c2_d c3_d c4_d c5_d strobe_d done_d] [c0 c1 c2 c3 c4 c5 strobe_l done_l] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xbuf_d0 c0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_d1 c1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d2 c2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d3 c3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d4 c4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d5 c5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_l vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_done done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2

.ends prasubharmonic
