begonia-charge mim_unit: one cap_mim_m3_1 of {w} x {l} um, its capacitance from an .ac run
* Every capacitor whose value sets a gain or a ratio is sized by this run of the kit's model:
* the 50.0 fF unit of Cf and Cinj is 4.85 um square at tt (4.6 um square is 45.1 fF).
.param w=4.85 l=4.85
x1 a 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1
v1 a 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let unit_ff = -imag(i(v1))/(2*pi*1e6)*1e15
print unit_ff
.endc
.end
