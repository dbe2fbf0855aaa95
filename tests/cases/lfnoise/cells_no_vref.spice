* test netlist: the input pair of csa_core with the vref side missing (its gate on vdd)
.subckt csa_core in out vref vcal_sw vgf prst tail fold_p fold_n vdd vss
XM1 fold_p in tail vdd sky130_fd_pr__pfet_01v8 l=10 w=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XM2 fold_n vdd tail vdd sky130_fd_pr__pfet_01v8 l=10 w=10 nf=2 mult=1 m=1
.ends
