v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer} 0 -400 0 0 0.4 0.4 {}
T {20 uA, not more: the sink sits near its knee at the idle output, and more current makes the
gain rise with the pulse (+0.19 % at 500 mV with 40 uA, 0.05 % here)} 0 -350 0 0 0.25 0.25 {}
C {ipin.sym} 120 -60 0 0 {name=p1 lab=in}
C {opin.sym} 560 20 0 0 {name=p2 lab=out}
C {ipin.sym} 120 100 0 0 {name=p3 lab=vbn}
C {iopin.sym} 40 -180 0 1 {name=p4 lab=vdd}
C {iopin.sym} 40 220 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -60 0 0 {name=M1
W=160
L=0.5
nf=16}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=M2
W=8
L=1
nf=1}
N 40 -180 600 -180 {lab=vdd}
N 40 220 600 220 {lab=vss}
N 120 -60 260 -60 {lab=in}
N 300 -180 300 -90 {lab=vdd}
N 300 -60 300 -30 {lab=out}
N 300 -30 300 20 {lab=out}
N 300 20 300 70 {lab=out}
N 300 20 560 20 {lab=out}
N 120 100 260 100 {lab=vbn}
N 300 100 300 130 {lab=vss}
N 300 130 300 220 {lab=vss}
T {M1: body on source (deep n-well): no body effect;
weak inversion: Vgs 0.43 to 0.49 V, idle out
>= 0.21 V at ss_cold; gm 0.6 mS, 60 MHz into 1.5 pF} 380 -120 0 0 0.2 0.2 {}
T {M2: 4 vbn units: 20 uA, Vdsat 0.12 V
(ss_cold) to 0.16 V (ff_hot);
13 V/us down into 1.5 pF} 380 80 0 0 0.2 0.2 {}
