* Line phases from repeating PWL sources, for benches that run without the sequencer.
* Lines start at 0 and repeat every 20 us; each phase reaches the channel through 200 Ohm.

vq_rst q_rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 20u 0) r=0
r_rst q_rst rst 200
vq_samp q_samp 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.95u {vdd} 1.951u 0 15.1u 0 15.101u {vdd} 15.95u {vdd} 15.951u 0 20u 0) r=0
r_samp q_samp samp 200
vq_pre q_pre 0 pwl(0 0 2.05u 0 2.051u {vdd} 2.1u {vdd} 2.101u 0 4.05u 0 4.051u {vdd} 4.1u {vdd} 4.101u 0 14.05u 0 14.051u {vdd} 14.25u {vdd} 14.251u 0 16.1u 0 16.101u {vdd} 16.15u {vdd} 16.151u 0 20u 0) r=0
r_pre q_pre pre 200
vq_rd_b q_rd_b 0 pwl(0 0 14.3u 0 14.301u {vdd} 15u {vdd} 15.001u 0 16.2u 0 16.201u {vdd} 17u {vdd} 17.001u 0 20u 0) r=0
r_rd_b q_rd_b rd_b 200
vq_wr_r q_wr_r 0 pwl(0 0 14.3u 0 14.301u {vdd} 14.95u {vdd} 14.951u 0 20u 0) r=0
r_wr_r q_wr_r wr_r 200
vq_wr_s q_wr_s 0 pwl(0 0 16.2u 0 16.201u {vdd} 16.95u {vdd} 16.951u 0 20u 0) r=0
r_wr_s q_wr_s wr_s 200
vq_rd_r q_rd_r 0 pwl(0 0 2.15u 0 2.151u {vdd} 4u {vdd} 4.001u 0 20u 0) r=0
r_rd_r q_rd_r rd_r 200
vq_rd_s q_rd_s 0 pwl(0 0 4.15u 0 4.151u {vdd} 14u {vdd} 14.001u 0 20u 0) r=0
r_rd_s q_rd_s rd_s 200
vq_rd q_rd 0 pwl(0 0 2.15u 0 2.151u {vdd} 3.95u {vdd} 3.951u 0 4.15u 0 4.151u {vdd} 13.95u {vdd} 13.951u 0 20u 0) r=0
r_rd q_rd rd 200
vq_ph1e q_ph1e 0 pwl(0 0 2.15u 0 2.151u {vdd} 3.9u {vdd} 3.901u 0 20u 0) r=0
r_ph1e q_ph1e ph1e 200
vq_ph1 q_ph1 0 pwl(0 0 2.15u 0 2.151u {vdd} 3.95u {vdd} 3.951u 0 20u 0) r=0
r_ph1 q_ph1 ph1 200
vq_ph2 q_ph2 0 pwl(0 {vdd} 2.1u {vdd} 2.101u 0 4.05u 0 4.051u {vdd} 20u {vdd}) r=0
r_ph2 q_ph2 ph2 200
vq_hold q_hold 0 pwl(0 0 4.15u 0 4.151u {vdd} 13.85u {vdd} 13.851u 0 20u 0) r=0
r_hold q_hold hold 200
vq_hold_e q_hold_e 0 pwl(0 0 4.15u 0 4.151u {vdd} 13.8u {vdd} 13.801u 0 20u 0) r=0
r_hold_e q_hold_e hold_e 200
