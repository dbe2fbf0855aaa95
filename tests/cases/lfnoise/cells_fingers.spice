* test netlist: the input pair of csa_core as an extraction gives it, each side in two
* single-finger devices of half the width under other names, and a dummy with its gate on vdd
.subckt csa_core in out vref vcal_sw vgf prst tail fold_p fold_n vdd vss
X0 fold_p in tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=10
X1 tail in fold_p vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=10
X2 fold_n vref tail vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=10
X3 tail vref fold_n vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=10
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=10
X5 in out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends
