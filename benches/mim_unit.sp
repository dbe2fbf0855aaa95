begonia-charge mim_unit: the units that set a gain or a time constant, each from a one-device run
* Cf and Cinj unit
x1 a 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
v1 a 0 dc 0 ac 1
* shaper Cu: a cap_mim_m3_2 stacked over a cap_mim_m3_1 of the same size
x2 b 0 sky130_fd_pr__cap_mim_m3_1 W=37.5 L=37.5 MF=1
x3 b 0 sky130_fd_pr__cap_mim_m3_2 W=37.5 L=37.5 MF=1
v2 b 0 dc 0 ac 1
* shaper Ru
x4 c 0 0 sky130_fd_pr__res_high_po W=2 L=79.2 mult=1
v4 c 0 0.1
* trim ladder RTOP, RS, RBOT
x5 d 0 0 sky130_fd_pr__res_high_po W=2 L=235.88 mult=1
v5 d 0 0.1
x6 e 0 0 sky130_fd_pr__res_high_po W=10 L=1.675 mult=1
v6 e 0 0.1
x7 f 0 0 sky130_fd_pr__res_high_po W=2 L=51.24 mult=1
v7 f 0 0.1
.control
op
let shaper_ru_kohm = -0.1/i(v4)/1e3
let rtop_kohm = -0.1/i(v5)/1e3
let rs_ohm = -0.1/i(v6)
let rbot_kohm = -0.1/i(v7)/1e3
let ladder_kohm = rtop_kohm + 31*rs_ohm/1e3 + rbot_kohm
let k0 = ladder_kohm/(rbot_kohm + 15*rs_ohm/1e3)
print shaper_ru_kohm rtop_kohm rs_ohm rbot_kohm ladder_kohm k0
set dc = $curplot
ac lin 1 1meg 1meg
let unit_ff = -imag(i(v1))/(2*pi*1e6)*1e15
let shaper_cu_pf = -imag(i(v2))/(2*pi*1e6)*1e12
let tau_us = 6*{$dc}.shaper_ru_kohm*shaper_cu_pf*1e-3
print unit_ff shaper_cu_pf tau_us
.endc
.end
