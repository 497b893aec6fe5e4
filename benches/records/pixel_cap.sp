pixel_cap: capacitance of the pixel node with its reset device and the pixel follower's input

.include $ROOT/benches/common/levels.sp

xbias ibias nbias pbias ncas pcas vcmfb vdd 0 bias

* PIXEL NODE
* The bench's pixel node, with the reset device and its driver as in the channel netlist.
* rst is low, so the reset device is off as it is during integration.
.include $ROOT/benches/common/pixel.sp
vq_rst rst 0 0
xdrst rst rst_en rst_enb vdd 0 phase_driver
xmrst pix rst_enb vrst vrst sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1

* PIXEL FOLLOWER WITH ITS SAMPLING SWITCH AND CB
vq_samp samp 0 {vdd}
xdsamp samp samp_en samp_enb vdd 0 phase_driver
xf1 pix f1out nbias vdd 0 pixel_follower
xssamp f1out cb samp_en samp_enb vdd 0 tgate_hold
xcb cb 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1

* PROBE
* The level is held through 1 GOhm and the node probed at 100 kHz, where its
* susceptance is ten times that conductance and F1 still follows.
vlevel level 0 1.2
rlevel level pix 1G
iprobe 0 pix dc 0 ac 1

.control
set num_threads=1
foreach setting 1.2 1.15 1.1 1.05 1.0 0.9 0.8
  alter vlevel dc = $setting
  op
  let pix_dc = v(pix)
  echo "pix_level_v = $&pix_dc"
  ac lin 1 100k 100k
  let c_pix = imag(1 / v(pix)) / (2 * pi * 100e3) * 1e15
  echo "c_pix_ff = $&c_pix"
end
.endc

.end
