* Sequencer in d_cosim (Icarus). The bench supplies clk_run, rst_n, gc0 and gc1;
* the 40 MHz clock runs inside the wrapper while clk_run is high, with rising
* edges at 22.5 ns + k 25 ns. A line starts on an even clock when rst_n rises
* within the 25 ns before an edge at 22.5 ns + k 50 ns. Vectors are listed most
* significant bit first.

aadc [gc1 gc0 rst_n clk_run] [d_gc1 d_gc0 d_rst_n d_clk_run] adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
aseq [d_gc1 d_gc0 d_rst_n d_clk_run] [d_sel63 d_sel62 d_sel61 d_sel60 d_sel59 d_sel58 d_sel57 d_sel56
+ d_sel55 d_sel54 d_sel53 d_sel52 d_sel51 d_sel50 d_sel49 d_sel48
+ d_sel47 d_sel46 d_sel45 d_sel44 d_sel43 d_sel42 d_sel41 d_sel40
+ d_sel39 d_sel38 d_sel37 d_sel36 d_sel35 d_sel34 d_sel33 d_sel32
+ d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24
+ d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_ro_valid d_ro_read d_hold_e d_hold d_ls d_g3 d_g2 d_g1 d_g0
+ d_ph2 d_ph1 d_ph1e d_rd d_rd_s d_rd_r d_wr_s d_wr_r d_rd_b d_pre d_samp d_rst] sequencer
.model sequencer d_cosim delay=30n simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
* The output delay of 30 ns is longer than the benches' largest time step (20 ns),
* so d_cosim never cuts back a step after Icarus has run past it. The channel
* phases move at 2.5 ns + k 50 ns, 30 ns after the edge that sets them, and sel
* moves on the falling edges, 12.5 ns from them.
adac [d_sel63 d_sel62 d_sel61 d_sel60 d_sel59 d_sel58 d_sel57 d_sel56
+ d_sel55 d_sel54 d_sel53 d_sel52 d_sel51 d_sel50 d_sel49 d_sel48
+ d_sel47 d_sel46 d_sel45 d_sel44 d_sel43 d_sel42 d_sel41 d_sel40
+ d_sel39 d_sel38 d_sel37 d_sel36 d_sel35 d_sel34 d_sel33 d_sel32
+ d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24
+ d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_ro_valid d_ro_read d_hold_e d_hold d_g3 d_g2 d_g1 d_g0
+ d_ph2 d_ph1 d_ph1e d_rd d_rd_s d_rd_r d_wr_s d_wr_r d_rd_b d_pre d_samp d_rst]
+ [q_sel63 q_sel62 q_sel61 q_sel60 q_sel59 q_sel58 q_sel57 q_sel56
+ q_sel55 q_sel54 q_sel53 q_sel52 q_sel51 q_sel50 q_sel49 q_sel48
+ q_sel47 q_sel46 q_sel45 q_sel44 q_sel43 q_sel42 q_sel41 q_sel40
+ q_sel39 q_sel38 q_sel37 q_sel36 q_sel35 q_sel34 q_sel33 q_sel32
+ q_sel31 q_sel30 q_sel29 q_sel28 q_sel27 q_sel26 q_sel25 q_sel24
+ q_sel23 q_sel22 q_sel21 q_sel20 q_sel19 q_sel18 q_sel17 q_sel16
+ q_sel15 q_sel14 q_sel13 q_sel12 q_sel11 q_sel10 q_sel9 q_sel8
+ q_sel7 q_sel6 q_sel5 q_sel4 q_sel3 q_sel2 q_sel1 q_sel0
+ q_ro_valid q_ro_read q_hold_e q_hold q_gain3 q_gain2 q_gain1 q_gain0
+ q_ph2 q_ph1 q_ph1e q_rd q_rd_s q_rd_r q_wr_s q_wr_r q_rd_b q_pre q_samp q_rst]
+ dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Logic outputs reach the channel and the readout through a driver resistance.
r_gain3 q_gain3 gain3 200
r_gain2 q_gain2 gain2 200
r_gain1 q_gain1 gain1 200
r_gain0 q_gain0 gain0 200
r_ph2 q_ph2 ph2 200
r_ph1 q_ph1 ph1 200
r_ph1e q_ph1e ph1e 200
r_rd q_rd rd 200
r_rd_s q_rd_s rd_s 200
r_rd_r q_rd_r rd_r 200
r_wr_s q_wr_s wr_s 200
r_wr_r q_wr_r wr_r 200
r_rd_b q_rd_b rd_b 200
r_pre q_pre pre 200
r_samp q_samp samp 200
r_rst q_rst rst 200
r_hold_e q_hold_e hold_e 200
r_hold q_hold hold 200
r_ro_valid q_ro_valid ro_valid 200
r_ro_read q_ro_read ro_read 200
r_sel63 q_sel63 sel63 200
r_sel62 q_sel62 sel62 200
r_sel61 q_sel61 sel61 200
r_sel60 q_sel60 sel60 200
r_sel59 q_sel59 sel59 200
r_sel58 q_sel58 sel58 200
r_sel57 q_sel57 sel57 200
r_sel56 q_sel56 sel56 200
r_sel55 q_sel55 sel55 200
r_sel54 q_sel54 sel54 200
r_sel53 q_sel53 sel53 200
r_sel52 q_sel52 sel52 200
r_sel51 q_sel51 sel51 200
r_sel50 q_sel50 sel50 200
r_sel49 q_sel49 sel49 200
r_sel48 q_sel48 sel48 200
r_sel47 q_sel47 sel47 200
r_sel46 q_sel46 sel46 200
r_sel45 q_sel45 sel45 200
r_sel44 q_sel44 sel44 200
r_sel43 q_sel43 sel43 200
r_sel42 q_sel42 sel42 200
r_sel41 q_sel41 sel41 200
r_sel40 q_sel40 sel40 200
r_sel39 q_sel39 sel39 200
r_sel38 q_sel38 sel38 200
r_sel37 q_sel37 sel37 200
r_sel36 q_sel36 sel36 200
r_sel35 q_sel35 sel35 200
r_sel34 q_sel34 sel34 200
r_sel33 q_sel33 sel33 200
r_sel32 q_sel32 sel32 200
r_sel31 q_sel31 sel31 200
r_sel30 q_sel30 sel30 200
r_sel29 q_sel29 sel29 200
r_sel28 q_sel28 sel28 200
r_sel27 q_sel27 sel27 200
r_sel26 q_sel26 sel26 200
r_sel25 q_sel25 sel25 200
r_sel24 q_sel24 sel24 200
r_sel23 q_sel23 sel23 200
r_sel22 q_sel22 sel22 200
r_sel21 q_sel21 sel21 200
r_sel20 q_sel20 sel20 200
r_sel19 q_sel19 sel19 200
r_sel18 q_sel18 sel18 200
r_sel17 q_sel17 sel17 200
r_sel16 q_sel16 sel16 200
r_sel15 q_sel15 sel15 200
r_sel14 q_sel14 sel14 200
r_sel13 q_sel13 sel13 200
r_sel12 q_sel12 sel12 200
r_sel11 q_sel11 sel11 200
r_sel10 q_sel10 sel10 200
r_sel9 q_sel9 sel9 200
r_sel8 q_sel8 sel8 200
r_sel7 q_sel7 sel7 200
r_sel6 q_sel6 sel6 200
r_sel5 q_sel5 sel5 200
r_sel4 q_sel4 sel4 200
r_sel3 q_sel3 sel3 200
r_sel2 q_sel2 sel2 200
r_sel1 q_sel1 sel1 200
r_sel0 q_sel0 sel0 200
