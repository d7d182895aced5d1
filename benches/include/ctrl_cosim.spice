* ammvec_ctrl in d_cosim (Icarus) with kit buffers on every output

.subckt ctrl_cosim clk rst_n trim_load mode mute phase0 phase1 phase2 phase3 phase4 phase5
+ qtrim_in0 qtrim_in1 qtrim_in2 gtrim_i_in0 gtrim_i_in1 gtrim_i_in2 gtrim_q_in0 gtrim_q_in1
+ gtrim_q_in2 en_st_i0 en_st_i1 en_st_i2 en_st_i3 en_cr_i0 en_cr_i1 en_cr_i2 en_cr_i3
+ en_bl_i0 en_bl_i1 en_bl_i2 en_bl_i3 en_st_q0 en_st_q1 en_st_q2 en_st_q3 en_cr_q0
+ en_cr_q1 en_cr_q2 en_cr_q3 en_bl_q0 en_bl_q1 en_bl_q2 en_bl_q3 qtrim0 qtrim1 qtrim2
+ gtrim_i0 gtrim_i1 gtrim_i2 gtrim_q0 gtrim_q1 gtrim_q2 vdd vss
+ params: vsupply=1.8

* Pass vsupply={vdd} from the deck so that the bridge levels follow the corner supply.
* The bridge and d_cosim delays are picoseconds because the XSPICE default of 1 ns would
* take a third of the clock. The kit buffers give the real output delay and edges.

* input bridges
aadc [ %vd(clk vss) %vd(rst_n vss) %vd(trim_load vss) %vd(mode vss) %vd(mute vss)
+ %vd(phase5 vss) %vd(phase4 vss) %vd(phase3 vss) %vd(phase2 vss) %vd(phase1 vss)
+ %vd(phase0 vss) %vd(qtrim_in2 vss) %vd(qtrim_in1 vss) %vd(qtrim_in0 vss)
+ %vd(gtrim_i_in2 vss) %vd(gtrim_i_in1 vss) %vd(gtrim_i_in0 vss) %vd(gtrim_q_in2 vss)
+ %vd(gtrim_q_in1 vss) %vd(gtrim_q_in0 vss) ]
+ [ d_clk d_rst_n d_trim_load d_mode d_mute d_phase5 d_phase4 d_phase3 d_phase2 d_phase1
+ d_phase0 d_qtrim_in2 d_qtrim_in1 d_qtrim_in0 d_gtrim_i_in2 d_gtrim_i_in1 d_gtrim_i_in0
+ d_gtrim_q_in2 d_gtrim_q_in1 d_gtrim_q_in0 ] ctrl_adc
* One threshold at half the supply, so that no edge passes through an unknown level. Icarus
* counts 0 to x and x to 1 as two rising edges, which clocks both register stages at one edge.
.model ctrl_adc adc_bridge in_low={0.5*vsupply} in_high={0.5*vsupply}
+ rise_delay=1p fall_delay=1p

* decoder, $ROOT is replaced with the project root by signoff
alogic [ d_clk d_rst_n d_trim_load d_mode d_mute d_phase5 d_phase4 d_phase3 d_phase2
+ d_phase1 d_phase0 d_qtrim_in2 d_qtrim_in1 d_qtrim_in0 d_gtrim_i_in2 d_gtrim_i_in1
+ d_gtrim_i_in0 d_gtrim_q_in2 d_gtrim_q_in1 d_gtrim_q_in0 ]
+ [ d_en_st_i3 d_en_st_i2 d_en_st_i1 d_en_st_i0 d_en_cr_i3 d_en_cr_i2 d_en_cr_i1
+ d_en_cr_i0 d_en_bl_i3 d_en_bl_i2 d_en_bl_i1 d_en_bl_i0 d_en_st_q3 d_en_st_q2 d_en_st_q1
+ d_en_st_q0 d_en_cr_q3 d_en_cr_q2 d_en_cr_q1 d_en_cr_q0 d_en_bl_q3 d_en_bl_q2 d_en_bl_q1
+ d_en_bl_q0 d_qtrim2 d_qtrim1 d_qtrim0 d_gtrim_i2 d_gtrim_i1 d_gtrim_i0 d_gtrim_q2
+ d_gtrim_q1 d_gtrim_q0 ] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/ammvec_ctrl_cosim.vvp"]

* output bridges
adac [ d_en_st_i3 d_en_st_i2 d_en_st_i1 d_en_st_i0 d_en_cr_i3 d_en_cr_i2 d_en_cr_i1
+ d_en_cr_i0 d_en_bl_i3 d_en_bl_i2 d_en_bl_i1 d_en_bl_i0 d_en_st_q3 d_en_st_q2 d_en_st_q1
+ d_en_st_q0 d_en_cr_q3 d_en_cr_q2 d_en_cr_q1 d_en_cr_q0 d_en_bl_q3 d_en_bl_q2 d_en_bl_q1
+ d_en_bl_q0 d_qtrim2 d_qtrim1 d_qtrim0 d_gtrim_i2 d_gtrim_i1 d_gtrim_i0 d_gtrim_q2
+ d_gtrim_q1 d_gtrim_q0 ]
+ [ r_en_st_i3 r_en_st_i2 r_en_st_i1 r_en_st_i0 r_en_cr_i3 r_en_cr_i2 r_en_cr_i1
+ r_en_cr_i0 r_en_bl_i3 r_en_bl_i2 r_en_bl_i1 r_en_bl_i0 r_en_st_q3 r_en_st_q2 r_en_st_q1
+ r_en_st_q0 r_en_cr_q3 r_en_cr_q2 r_en_cr_q1 r_en_cr_q0 r_en_bl_q3 r_en_bl_q2 r_en_bl_q1
+ r_en_bl_q0 r_qtrim2 r_qtrim1 r_qtrim0 r_gtrim_i2 r_gtrim_i1 r_gtrim_i0 r_gtrim_q2
+ r_gtrim_q1 r_gtrim_q0 ] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vsupply} out_undef={0.5*vsupply}
+ t_rise=100p t_fall=100p

* output buffers
xbuf_en_st_i3 r_en_st_i3 vss vss vdd vdd en_st_i3 sky130_fd_sc_hd__buf_2
xbuf_en_st_i2 r_en_st_i2 vss vss vdd vdd en_st_i2 sky130_fd_sc_hd__buf_2
xbuf_en_st_i1 r_en_st_i1 vss vss vdd vdd en_st_i1 sky130_fd_sc_hd__buf_2
xbuf_en_st_i0 r_en_st_i0 vss vss vdd vdd en_st_i0 sky130_fd_sc_hd__buf_2
xbuf_en_cr_i3 r_en_cr_i3 vss vss vdd vdd en_cr_i3 sky130_fd_sc_hd__buf_2
xbuf_en_cr_i2 r_en_cr_i2 vss vss vdd vdd en_cr_i2 sky130_fd_sc_hd__buf_2
xbuf_en_cr_i1 r_en_cr_i1 vss vss vdd vdd en_cr_i1 sky130_fd_sc_hd__buf_2
xbuf_en_cr_i0 r_en_cr_i0 vss vss vdd vdd en_cr_i0 sky130_fd_sc_hd__buf_2
xbuf_en_bl_i3 r_en_bl_i3 vss vss vdd vdd en_bl_i3 sky130_fd_sc_hd__buf_2
xbuf_en_bl_i2 r_en_bl_i2 vss vss vdd vdd en_bl_i2 sky130_fd_sc_hd__buf_2
xbuf_en_bl_i1 r_en_bl_i1 vss vss vdd vdd en_bl_i1 sky130_fd_sc_hd__buf_2
xbuf_en_bl_i0 r_en_bl_i0 vss vss vdd vdd en_bl_i0 sky130_fd_sc_hd__buf_2
xbuf_en_st_q3 r_en_st_q3 vss vss vdd vdd en_st_q3 sky130_fd_sc_hd__buf_2
xbuf_en_st_q2 r_en_st_q2 vss vss vdd vdd en_st_q2 sky130_fd_sc_hd__buf_2
xbuf_en_st_q1 r_en_st_q1 vss vss vdd vdd en_st_q1 sky130_fd_sc_hd__buf_2
xbuf_en_st_q0 r_en_st_q0 vss vss vdd vdd en_st_q0 sky130_fd_sc_hd__buf_2
xbuf_en_cr_q3 r_en_cr_q3 vss vss vdd vdd en_cr_q3 sky130_fd_sc_hd__buf_2
xbuf_en_cr_q2 r_en_cr_q2 vss vss vdd vdd en_cr_q2 sky130_fd_sc_hd__buf_2
xbuf_en_cr_q1 r_en_cr_q1 vss vss vdd vdd en_cr_q1 sky130_fd_sc_hd__buf_2
xbuf_en_cr_q0 r_en_cr_q0 vss vss vdd vdd en_cr_q0 sky130_fd_sc_hd__buf_2
xbuf_en_bl_q3 r_en_bl_q3 vss vss vdd vdd en_bl_q3 sky130_fd_sc_hd__buf_2
xbuf_en_bl_q2 r_en_bl_q2 vss vss vdd vdd en_bl_q2 sky130_fd_sc_hd__buf_2
xbuf_en_bl_q1 r_en_bl_q1 vss vss vdd vdd en_bl_q1 sky130_fd_sc_hd__buf_2
xbuf_en_bl_q0 r_en_bl_q0 vss vss vdd vdd en_bl_q0 sky130_fd_sc_hd__buf_2
xbuf_qtrim2 r_qtrim2 vss vss vdd vdd qtrim2 sky130_fd_sc_hd__buf_2
xbuf_qtrim1 r_qtrim1 vss vss vdd vdd qtrim1 sky130_fd_sc_hd__buf_2
xbuf_qtrim0 r_qtrim0 vss vss vdd vdd qtrim0 sky130_fd_sc_hd__buf_2
xbuf_gtrim_i2 r_gtrim_i2 vss vss vdd vdd gtrim_i2 sky130_fd_sc_hd__buf_2
xbuf_gtrim_i1 r_gtrim_i1 vss vss vdd vdd gtrim_i1 sky130_fd_sc_hd__buf_2
xbuf_gtrim_i0 r_gtrim_i0 vss vss vdd vdd gtrim_i0 sky130_fd_sc_hd__buf_2
xbuf_gtrim_q2 r_gtrim_q2 vss vss vdd vdd gtrim_q2 sky130_fd_sc_hd__buf_2
xbuf_gtrim_q1 r_gtrim_q1 vss vss vdd vdd gtrim_q1 sky130_fd_sc_hd__buf_2
xbuf_gtrim_q0 r_gtrim_q0 vss vss vdd vdd gtrim_q0 sky130_fd_sc_hd__buf_2

.ends ctrl_cosim
