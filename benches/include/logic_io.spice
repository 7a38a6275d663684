.subckt sink_logic_io RST_N CLK POL STBY CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ POL_Q STBY_Q D18 D17 D16 D15 D14 D13 D12 D11 D10 D9
+ D8 D7 D6 D5 D4 D3 D2 D1 D0 VDD VSS

* INPUT BRIDGES
* A single threshold at mid-supply keeps the bridge from passing an unknown state,
* which the Verilog register would take as an extra clock edge.
ainputs [%vd(RST_N VSS) %vd(CLK VSS) %vd(POL VSS) %vd(STBY VSS) %vd(CODE7 VSS) %vd(CODE6 VSS)
+ %vd(CODE5 VSS) %vd(CODE4 VSS) %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)]
+ [rst_n_d clk_d pol_d stby_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* REGISTER AND DECODER
.include $ROOT/build/rtl/cosim_model.spice
aregister [rst_n_d clk_d pol_d stby_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [pol_q_d stby_q_d d18_d d17_d d16_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d
+ d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] sink_cosim_model

* OUTPUT BRIDGES
* The high level is the bench's .param vdd, because a dac_bridge cannot follow
* the VDD pin. The bench must set both from the same parameter.
aoutputs [pol_q_d stby_q_d d18_d d17_d d16_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d
+ d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [%vd(pol_q_a VSS) %vd(stby_q_a VSS) %vd(d18_a VSS) %vd(d17_a VSS) %vd(d16_a VSS) %vd(d15_a VSS)
+ %vd(d14_a VSS) %vd(d13_a VSS) %vd(d12_a VSS) %vd(d11_a VSS) %vd(d10_a VSS) %vd(d9_a VSS)
+ %vd(d8_a VSS) %vd(d7_a VSS) %vd(d6_a VSS) %vd(d5_a VSS) %vd(d4_a VSS)
+ %vd(d3_a VSS) %vd(d2_a VSS) %vd(d1_a VSS) %vd(d0_a VSS)] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* OUTPUT BUFFERS
rpol_q pol_q_a pol_q_b 1k
xbuffer_pol_q POL_Q pol_q_b VDD VSS sg13g2_buf_2
rstby_q stby_q_a stby_q_b 1k
xbuffer_stby_q STBY_Q stby_q_b VDD VSS sg13g2_buf_2
rd18 d18_a d18_b 1k
xbuffer18 D18 d18_b VDD VSS sg13g2_buf_2
rd17 d17_a d17_b 1k
xbuffer17 D17 d17_b VDD VSS sg13g2_buf_2
rd16 d16_a d16_b 1k
xbuffer16 D16 d16_b VDD VSS sg13g2_buf_2
rd15 d15_a d15_b 1k
xbuffer15 D15 d15_b VDD VSS sg13g2_buf_2
rd14 d14_a d14_b 1k
xbuffer14 D14 d14_b VDD VSS sg13g2_buf_2
rd13 d13_a d13_b 1k
xbuffer13 D13 d13_b VDD VSS sg13g2_buf_2
rd12 d12_a d12_b 1k
xbuffer12 D12 d12_b VDD VSS sg13g2_buf_2
rd11 d11_a d11_b 1k
xbuffer11 D11 d11_b VDD VSS sg13g2_buf_2
rd10 d10_a d10_b 1k
xbuffer10 D10 d10_b VDD VSS sg13g2_buf_2
rd9 d9_a d9_b 1k
xbuffer9 D9 d9_b VDD VSS sg13g2_buf_2
rd8 d8_a d8_b 1k
xbuffer8 D8 d8_b VDD VSS sg13g2_buf_2
rd7 d7_a d7_b 1k
xbuffer7 D7 d7_b VDD VSS sg13g2_buf_2
rd6 d6_a d6_b 1k
xbuffer6 D6 d6_b VDD VSS sg13g2_buf_2
rd5 d5_a d5_b 1k
xbuffer5 D5 d5_b VDD VSS sg13g2_buf_2
rd4 d4_a d4_b 1k
xbuffer4 D4 d4_b VDD VSS sg13g2_buf_2
rd3 d3_a d3_b 1k
xbuffer3 D3 d3_b VDD VSS sg13g2_buf_2
rd2 d2_a d2_b 1k
xbuffer2 D2 d2_b VDD VSS sg13g2_buf_2
rd1 d1_a d1_b 1k
xbuffer1 D1 d1_b VDD VSS sg13g2_buf_2
rd0 d0_a d0_b 1k
xbuffer0 D0 d0_b VDD VSS sg13g2_buf_2
.ends sink_logic_io
