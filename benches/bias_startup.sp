begonia-charge bias_startup: the beta-multiplier bias from a supply ramp, with its real loads
* settle_us: supply ramp start until MN1's drain current stays within 5% of its last 5 us;
* a bias that never starts prints none
.include fixture.spice
.include ../spice/channel.spice
.include trimcode.spice
vlos vlos 0 pwl(0 0 10u {vcal_hi - 0.4})
rinj lows inj 50
xchan in out vref vbl vcal_hi vcal_lo inj az prst t0 t1 t2 t3 t4 cmp vdd 0 channel
.control
save @m.xchan.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] xchan.vbn xchan.vbp xchan.vbcn xchan.vbcp
tran 20n 60u uic
let iu = @m.xchan.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
meas tran ifin avg iu from=55u to=60u
meas tran vbn_v avg v(xchan.vbn) from=55u to=60u
meas tran vbp_v avg v(xchan.vbp) from=55u to=60u
meas tran vbcn_v avg v(xchan.vbcn) from=55u to=60u
meas tran vbcp_v avg v(xchan.vbcp) from=55u to=60u
let unit_ua = ifin*1e6
print unit_ua
if ifin > 1e-6
  let lo = 0.95*ifin
  let hi = 1.05*ifin
  meas tran t_lo when iu=lo cross=last
  meas tran imax max iu from=$&t_lo to=60u
  let t_set = t_lo
  if imax > hi
    meas tran t_hi when iu=hi cross=last
    if t_hi > t_set
      let t_set = t_hi
    end
  end
  let settle_us = t_set*1e6
  print settle_us
else
  echo "the bias did not start: unit current $&unit_ua uA"
end
.endc
.end
