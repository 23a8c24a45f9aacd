* napdb_agc through d_cosim
.subckt agc_logic clk rst_n en agc_en hi lo code_in0 code_in1 code_in2 code_in3 g0 g1 g2 g3 settled over under

* Bridge the inputs at one threshold, half the supply, so that no edge reaches
* Icarus as unknown. Every delay is set, because XSPICE defaults to 1 ns.
abridge_in [code_in3 code_in2 code_in1 code_in0 lo hi agc_en en rst_n clk]
+ [d_ci3 d_ci2 d_ci1 d_ci0 d_lo d_hi d_agc_en d_en d_rst_n d_clk] agc_in
.model agc_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

* d_cosim takes the first node of each list as the vector's highest bit.
alogic [d_ci3 d_ci2 d_ci1 d_ci0 d_lo d_hi d_agc_en d_en d_rst_n d_clk]
+ [d_under d_over d_settled d_g3 d_g2 d_g1 d_g0] agc_sim
.model agc_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/napdb_agc_cosim.vvp"] delay=100p

* code and flags out with 200 ps edges
abridge_out [d_g0 d_g1 d_g2 d_g3 d_settled d_over d_under] [g0s g1s g2s g3s settled over under] agc_out
.model agc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=200p t_fall=200p

* gain pins through 1 kohm
rg0 g0s g0 1k
rg1 g1s g1 1k
rg2 g2s g2 1k
rg3 g3s g3 1k
.ends
