.subckt sar_digital CLK RST_N CMP SAMPLE CMP_EN UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC

* INPUT BRIDGES
* The SR latch and the clock swing rail to rail, so one threshold serves every corner.
ainput [CMP RST_N CLK] [d_cmp d_rst_n d_clk] input_bridge
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* SAR LOGIC
alogic [d_cmp d_rst_n d_clk]
+ [d_dnp8 d_dnp7 d_dnp6 d_dnp5 d_dnp4 d_dnp3 d_dnp2 d_dnp1 d_dnp0 d_upp8 d_upp7 d_upp6 d_upp5 d_upp4
+ d_upp3 d_upp2 d_upp1 d_upp0 d_dnn8 d_dnn7 d_dnn6 d_dnn5 d_dnn4 d_dnn3 d_dnn2 d_dnn1 d_dnn0 d_upn8
+ d_upn7 d_upn6 d_upn5 d_upn4 d_upn3 d_upn2 d_upn1 d_upn0 d_eoc d_dout9 d_dout8 d_dout7 d_dout6
+ d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_cmp_en d_sample] sar_logic_model
.model sar_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=100p

* OUTPUT BRIDGES
* The edges stand for a small logic output cell. The analog loads are the
* cdac_switch input inverters and the kit buffers in sar_core.
aoutput [d_dnp8 d_dnp7 d_dnp6 d_dnp5 d_dnp4 d_dnp3 d_dnp2 d_dnp1 d_dnp0 d_upp8 d_upp7 d_upp6 d_upp5
+ d_upp4 d_upp3 d_upp2 d_upp1 d_upp0 d_dnn8 d_dnn7 d_dnn6 d_dnn5 d_dnn4 d_dnn3 d_dnn2 d_dnn1 d_dnn0
+ d_upn8 d_upn7 d_upn6 d_upn5 d_upn4 d_upn3 d_upn2 d_upn1 d_upn0 d_eoc d_dout9 d_dout8 d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_cmp_en d_sample]
+ [DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 DNN8
+ DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 EOC DOUT9
+ DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 CMP_EN SAMPLE] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
.ends sar_digital
