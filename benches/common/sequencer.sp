* Sequencer in d_cosim (Icarus). The bench supplies clk_run, rst_n, gc0 and gc1;
* the 20 MHz clock runs inside the wrapper while clk_run is high, with rising
* edges at 22.5 ns + k 50 ns. Vectors are listed most significant bit first.

aadc [gc1 gc0 rst_n clk_run] [d_gc1 d_gc0 d_rst_n d_clk_run] adc_logic
.model adc_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
aseq [d_gc1 d_gc0 d_rst_n d_clk_run] [d_ls d_g3 d_g2 d_g1 d_g0 d_ph2 d_ph1 d_ph1e d_rd d_rd_s d_rd_r
+ d_wr_s d_wr_r d_rd_b d_pre d_samp d_rst] sequencer
.model sequencer d_cosim delay=30n simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
* The output delay of 30 ns is longer than the benches' largest time step (20 ns),
* so d_cosim never cuts back a step after Icarus has run past it; the phases move
* at 2.5 ns + k 50 ns, 30 ns after the edge that sets them.
adac [d_g3 d_g2 d_g1 d_g0 d_ph2 d_ph1 d_ph1e d_rd d_rd_s d_rd_r d_wr_s d_wr_r d_rd_b d_pre d_samp d_rst]
+ [q_gain3 q_gain2 q_gain1 q_gain0 q_ph2 q_ph1 q_ph1e q_rd q_rd_s q_rd_r q_wr_s q_wr_r q_rd_b q_pre q_samp q_rst]
+ dac_logic
.model dac_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Logic outputs reach the channel through a driver resistance.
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
