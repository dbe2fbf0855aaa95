cal_search in ngspice through d_cosim (Verilator): the power-up and search sequence

.param vdd=1.8

vdd vdd 0 {vdd}
vzero zero 0 0

* clock and reset, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 15u 0 15.005u {vdd})
rrst rst_s rst_n 50
* cmp: trips in bit 4's INJECT (cleared), high through bit 3's AZ and HOLD until 300 ns into
* INJECT, before hit is armed (kept), trips on bit 2's cancel step (kept): code 01111
vcmp cmp_s 0 pwl(0 0 70.5u 0 70.505u {vdd} 71u {vdd} 71.005u 0
+ 81u 0 81.005u {vdd} 84.8u {vdd} 84.805u 0
+ 105.6u 0 105.605u {vdd} 106.5u {vdd} 106.505u 0)
rcmp cmp_s cmp 50
vtp tp_s 0 pwl(0 0 150u 0 150.005u {vdd} 155u {vdd} 155.005u 0)
rtp tp_s tpulse 50

* analog to digital: din = {force_code[4:0], force_en, tpulse, cmp, rst_n, clk}
ain [zero zero zero zero zero zero tpulse cmp rst_n clk]
+ [dfc4 dfc3 dfc2 dfc1 dfc0 dfen dtp dcmp drst dclk] tologic
.model tologic adc_bridge in_low=0.9 in_high=0.9

* d_cosim maps the first node of a list to the vector's most significant bit
adut [dfc4 dfc3 dfc2 dfc1 dfc0 dfen dtp dcmp drst dclk]
+ [ddone dprst daz dinj dt4 dt3 dt2 dt1 dt0] search
.model search d_cosim simulation="build/cosim/cal_search_cosim.so"

* digital to analog: dout = {done, prst, az, inj, trim[4:0]}
aout [ddone dprst daz dinj dt4 dt3 dt2 dt1 dt0] [done prst az inj t4 t3 t2 t1 t0] toanalog
.model toanalog dac_bridge out_low=0 out_high=1.8 t_rise=5n t_fall=5n

.control
set num_threads=1
tran 10n 160u
* a measure that fails leaves -1 and fails its check
let prst_fall_us = -1
let az_rise_us = -1
let az_fall_us = -1
let inj_rise_us = -1
let inj_fall_us = -1
let done_rise_us = -1
let inj_tpulse = -1
let prst_reset = -1
meas tran prst_fall_us when v(prst)=0.9 fall=1
meas tran az_rise_us when v(az)=0.9 rise=1
meas tran az_fall_us when v(az)=0.9 fall=1
meas tran inj_rise_us when v(inj)=0.9 rise=1
meas tran inj_fall_us when v(inj)=0.9 fall=1
meas tran done_rise_us when v(done)=0.9 rise=1
meas tran inj_tpulse find v(inj) at=152u
meas tran prst_reset find v(prst) at=10u
* the code at the start of the trials of bits 4 and 3, and after done
let code_trial4 = -1
let code_trial3 = -1
let code_final = -1
let tat = 62.9u
let nrun = 0
repeat 3
  let b4 = -1
  let b3 = -1
  let b2 = -1
  let b1 = -1
  let b0 = -1
  meas tran b4 find v(t4) at=$&tat
  meas tran b3 find v(t3) at=$&tat
  meas tran b2 find v(t2) at=$&tat
  meas tran b1 find v(t1) at=$&tat
  meas tran b0 find v(t0) at=$&tat
  let cval = 16 * (b4 gt 0.9) + 8 * (b3 gt 0.9) + 4 * (b2 gt 0.9) + 2 * (b1 gt 0.9) + (b0 gt 0.9)
  if (b4 lt 0) | (b3 lt 0) | (b2 lt 0) | (b1 lt 0) | (b0 lt 0)
    let cval = -1
  end
  if nrun = 0
    let code_trial4 = cval
    let tat = 78.9u
  else
    if nrun = 1
      let code_trial3 = cval
      let tat = 149u
    else
      let code_final = cval
    end
  end
  let nrun = nrun + 1
end

let fails = 0
* rising edge k after the release at 14.5 us + k us: prst falls on edge 24, az from the falling
* edge after 51 to that after 53, inj from edge 54 to 59, done on 128; 20 ns for the bridges
if abs(prst_fall_us - 38.5u) gt 20n
  let fails = fails + 1
end
if abs(az_rise_us - 66.0u) gt 20n
  let fails = fails + 1
end
if abs(az_fall_us - 68.0u) gt 20n
  let fails = fails + 1
end
if abs(inj_rise_us - 68.5u) gt 20n
  let fails = fails + 1
end
if abs(inj_fall_us - 73.5u) gt 20n
  let fails = fails + 1
end
if abs(done_rise_us - 142.5u) gt 20n
  let fails = fails + 1
end
if code_trial4 ne 16
  let fails = fails + 1
end
if code_trial3 ne 8
  let fails = fails + 1
end
if code_final ne 15
  let fails = fails + 1
end
if inj_tpulse lt 1.7
  let fails = fails + 1
end
if prst_reset lt 1.7
  let fails = fails + 1
end
let prst_fall = prst_fall_us * 1e6
let az_rise = az_rise_us * 1e6
let az_fall = az_fall_us * 1e6
let inj_rise = inj_rise_us * 1e6
let done_rise = done_rise_us * 1e6
echo "prst_fall_us = $&prst_fall"
echo "az_rise_us = $&az_rise"
echo "az_fall_us = $&az_fall"
echo "inj_rise_us = $&inj_rise"
echo "done_us = $&done_rise"
echo "code = $&code_final"
echo "smoke_failures = $&fails"
.endc
.end
