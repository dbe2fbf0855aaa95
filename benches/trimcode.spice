* a channel without its logic: code {code}, az low, prst high until 20 us (F1)
.param code=16
.param tb4={floor(code/16)} tb3={floor(code/8)-2*floor(code/16)} tb2={floor(code/4)-2*floor(code/8)}
.param tb1={floor(code/2)-2*floor(code/4)} tb0={code-2*floor(code/2)}
vprst prsts 0 pwl(0 0 10u {vdd} 20u {vdd} 20.005u 0)
rprst prsts prst 50
vt4 t4s 0 pwl(0 0 10u {vdd*tb4})
rt4 t4s t4 50
vt3 t3s 0 pwl(0 0 10u {vdd*tb3})
rt3 t3s t3 50
vt2 t2s 0 pwl(0 0 10u {vdd*tb2})
rt2 t2s t2 50
vt1 t1s 0 pwl(0 0 10u {vdd*tb1})
rt1 t1s t1 50
vt0 t0s 0 pwl(0 0 10u {vdd*tb0})
rt0 t0s t0 50
vlow lows 0 0
raz lows az 50
