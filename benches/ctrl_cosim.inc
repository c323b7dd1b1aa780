* Boucla controller in d_cosim, with hd buffers at its pins

.subckt boucla_ctrl_cosim dvdd vss clk rst_n start cds pd comp_hi comp_lo comp_ov
+ smp fb s1o s1s s1v rst pre ahi alo bhi blo strobe en sig
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 valid

* Input loads
* The bridges below sense voltage only, so each pin gets the hd input that a
* synthesised controller would put there. The clock gets the 2.1 fF that the
* hd Liberty gives a clkbuf_1 input instead of the cell itself, because a
* buffer toggling on every edge more than doubled the run time and changes
* nothing behind 50 ohm.
cin_clk clk vss 2.1f
xin_rst_n rst_n vss vss dvdd dvdd rst_n_b sky130_fd_sc_hd__buf_1
xin_start start vss vss dvdd dvdd start_b sky130_fd_sc_hd__buf_1
xin_cds cds vss vss dvdd dvdd cds_b sky130_fd_sc_hd__buf_1
xin_pd pd vss vss dvdd dvdd pd_b sky130_fd_sc_hd__buf_1
xin_comp_hi comp_hi vss vss dvdd dvdd comp_hi_b sky130_fd_sc_hd__buf_1
xin_comp_lo comp_lo vss vss dvdd dvdd comp_lo_b sky130_fd_sc_hd__buf_1
xin_comp_ov comp_ov vss vss dvdd dvdd comp_ov_b sky130_fd_sc_hd__buf_1

* Input bridges
* The threshold sits at half of DVDD, where an hd input switches. Delays that
* matter are in the buffers and in the controller's own delay, so the bridges
* add only 10 ps.
ain [%vd(clk vss) %vd(rst_n_b vss) %vd(start_b vss) %vd(cds_b vss) %vd(pd_b vss)
+ %vd(comp_hi_b vss) %vd(comp_lo_b vss) %vd(comp_ov_b vss)]
+ [clk_d rst_n_d start_d cds_d pd_d comp_hi_d comp_lo_d comp_ov_d] ctrl_in
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Controller
* Icarus starts with every register unknown and sees rst_n only as an edge or
* at a clock, so a bench must hold rst_n low across at least one rising clock
* edge. With rst_n high from time zero every output stays unknown.
* The 0.3 ns output delay stands for a clkbuf_1 (0.09 ns) and the clock-to-Q of
* a dfrtp_1 driving a buf_2 (0.18 ns rising, 0.20 ns falling), both simulated
* at tt.
actrl [clk_d rst_n_d start_d cds_d pd_d comp_hi_d comp_lo_d comp_ov_d]
+ [smp_d fb_d s1o_d s1s_d s1v_d rst_d pre_d ahi_d alo_d bhi_d blo_d strobe_d en_d sig_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d code10_d valid_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/boucla_ctrl_cosim.vvp"] delay=0.3n

* Output bridges
* A 50 ps ramp is the full swing of that flop's Q, whose 20 to 80 % edge
* measured 25 ps. The hd buffers behind it set the edges that the column sees.
aout [smp_d fb_d s1o_d s1s_d s1v_d rst_d pre_d ahi_d alo_d bhi_d blo_d strobe_d en_d sig_d]
+ [%vd(smp_u vss) %vd(fb_u vss) %vd(s1o_u vss) %vd(s1s_u vss) %vd(s1v_u vss) %vd(rst_u vss) %vd(pre_u vss)
+ %vd(ahi_u vss) %vd(alo_u vss) %vd(bhi_u vss) %vd(blo_u vss) %vd(strobe_u vss) %vd(en_u vss) %vd(sig_u vss)] ctrl_out
acode [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d code10_d valid_d]
+ [%vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss)
+ %vd(code6 vss) %vd(code7 vss) %vd(code8 vss) %vd(code9 vss) %vd(code10 vss) %vd(valid vss)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

* Output drivers
xout_smp smp_u vss vss dvdd dvdd smp sky130_fd_sc_hd__buf_2
xout_fb fb_u vss vss dvdd dvdd fb sky130_fd_sc_hd__buf_2
xout_s1o s1o_u vss vss dvdd dvdd s1o sky130_fd_sc_hd__buf_2
xout_s1s s1s_u vss vss dvdd dvdd s1s sky130_fd_sc_hd__buf_2
xout_s1v s1v_u vss vss dvdd dvdd s1v sky130_fd_sc_hd__buf_2
xout_rst rst_u vss vss dvdd dvdd rst sky130_fd_sc_hd__buf_2
xout_pre pre_u vss vss dvdd dvdd pre sky130_fd_sc_hd__buf_2
xout_ahi ahi_u vss vss dvdd dvdd ahi sky130_fd_sc_hd__buf_2
xout_alo alo_u vss vss dvdd dvdd alo sky130_fd_sc_hd__buf_2
xout_bhi bhi_u vss vss dvdd dvdd bhi sky130_fd_sc_hd__buf_2
xout_blo blo_u vss vss dvdd dvdd blo sky130_fd_sc_hd__buf_2
xout_strobe strobe_u vss vss dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xout_en en_u vss vss dvdd dvdd en sky130_fd_sc_hd__buf_2
xout_sig sig_u vss vss dvdd dvdd sig sky130_fd_sc_hd__buf_2

* Wire loads
* Each control is taken as 150 um of minimum met1 from the controller to its
* level shifter. The Magic tech file of the PDK gives about 0.085 fF/um to
* substrate and 0.044 fF/um to one neighbour, so about 20 fF a line.
cw_smp smp vss 20f
cw_fb fb vss 20f
cw_s1o s1o vss 20f
cw_s1s s1s vss 20f
cw_s1v s1v vss 20f
cw_rst rst vss 20f
cw_pre pre vss 20f
cw_ahi ahi vss 20f
cw_alo alo vss 20f
cw_bhi bhi vss 20f
cw_blo blo vss 20f
cw_strobe strobe vss 20f
cw_en en vss 20f
cw_sig sig vss 20f
.ends boucla_ctrl_cosim
