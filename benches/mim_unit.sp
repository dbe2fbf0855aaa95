begonia-charge mim_unit: one cap_mim_m3_1 of {w} x {l} um, its capacitance from an .ac run
.param w=4.85 l=4.85
x1 a 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1
v1 a 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let unit_ff = -imag(i(v1))/(2*pi*1e6)*1e15
print unit_ff
.endc
.end
