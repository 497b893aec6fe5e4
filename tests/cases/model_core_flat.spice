* cds_core, extracted by Magic (cut down for the model's tests)
.subckt cds_core in vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn fbp fbn cmfb cmfb_ota nbias
+ pbias ncas pcas vcmfb vdd vss
X0 bg3 g3_en linep vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X5 inn bg0 sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X6 inn bg3 sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X7 inn cfp sky130_fd_pr__cap_mim_m3_1 l=15.78 w=15.78
X8 inp linem sky130_fd_pr__cap_mim_m3_1 l=16 w=16
X9 inp cfn sky130_fd_pr__cap_mim_m3_1 l=15.78 w=15.78
X41 outn vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 bg0 inn 2.5e-14
Cw1 bg3 inn 2.5f
Cw2 cfp inn 2.3e-14
Cw3 inn inp 2e-14
Cw4 inn vss 8.5e-14
Cw5 bg0 bg1 6.0e-15
Cw6 inp vss 8.0e-14
.ends
