* Pixel node: the photodiode's capacitance as a MIM, which with F1's gate and
* the reset drain makes about 20.7 fF at tt (20.5 to 21.1 fF over 0.8 to 1.2 V).
* The photocurrent, where a bench has one, is gpd: a VCCS on the level of its
* node photo (one volt a millivolt of pixel step), whose gain is set in line 1.

xcpd pix 0 sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 MF=1 m=1
