* every time constant is 6 Ru Cu (res_high_po W 1 L 240, 76.6 kohm; MIM 22 x 22 um, 0.98 pF),
* so the three poles track and the peak does not move over corners; Ru's length is set by the
* shaper_step bench for a 1.0 us peaking time at tt. Cd/C1 = 1.5: R1 loads node a, and a larger
* Cd keeps Rd's noise down. No pole-zero element: a fixed one could not follow Mf.
* shaper_net brings the ladder's tap and the amp's inverting input out apart for the loop bench
.subckt shaper_net in out tap inn t0 t1 t2 t3 t4 vbl vbn vdd vss
* Cd = 3 Cu = 2.9 pF (tau_d = Rd Cd = 2 Ru x 3 Cu)
XCD1 a in sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCD2 a in sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCD3 a in sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
* Rd = 2 Ru = 153 kohm to the baseline
XRD1 a rd1 vss sky130_fd_pr__res_high_po W=1 L=240.0 mult=1 m=1
XRD2 rd1 vbl vss sky130_fd_pr__res_high_po W=1 L=240.0 mult=1 m=1
* R1 = 3 Ru = 230 kohm, C1 = 2 Cu = 2.0 pF (tau_1 = 3 Ru x 2 Cu)
XR11 a r11 vss sky130_fd_pr__res_high_po W=1 L=240.0 mult=1 m=1
XR12 r11 r12 vss sky130_fd_pr__res_high_po W=1 L=240.0 mult=1 m=1
XR13 r12 b vss sky130_fd_pr__res_high_po W=1 L=240.0 mult=1 m=1
XC11 b vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XC12 b vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
* non-inverting, K(code) from the ladder between ao and vbl
XAMP b inn ao vbn vdd vss shaper_amp
XLAD ao vbl tap t0 t1 t2 t3 t4 vdd vss trim_ladder
* R2 = 3 Ru = 230 kohm, C2 = 2 Cu = 2.0 pF (tau_2 = 3 Ru x 2 Cu); C2 at 2 pF holds R2's kT/C noise to 31 e-
XR21 ao r21 vss sky130_fd_pr__res_high_po W=1 L=240.0 mult=1 m=1
XR22 r21 r22 vss sky130_fd_pr__res_high_po W=1 L=240.0 mult=1 m=1
XR23 r22 out vss sky130_fd_pr__res_high_po W=1 L=240.0 mult=1 m=1
XC21 out vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XC22 out vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
* estimated wire loads
CWA a vss 20f
CWB b vss 10f
CWN inn vss 10f
CWO ao vss 20f
CWT out vss 10f
.ends shaper_net

.subckt shaper in out t0 t1 t2 t3 t4 vbl vbn vdd vss
XNET in out fb fb t0 t1 t2 t3 t4 vbl vbn vdd vss shaper_net
.ends shaper
