v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injsw} 0 -520 0 0 0.4 0.4 {}
T {NMOS only: at 0.1 to 0.6 V an NMOS is strong at every corner; at 1.0 V both kinds are nearly off at ss_cold} 0 -470 0 0 0.25 0.25 {}
C {ipin.sym} 720 60 0 0 {name=p1 lab=vcal_hi}
C {ipin.sym} 720 120 0 0 {name=p2 lab=vcal_lo}
C {ipin.sym} 40 -70 0 0 {name=p3 lab=inj}
C {opin.sym} 1360 -230 0 0 {name=p4 lab=vcal_sw}
C {iopin.sym} 40 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} 40 200 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -140 0 1 {name=MLN
W=2
L=0.5}
C {sky130_fd_pr/pfet_01v8.sym} 180 -180 0 0 {name=MGP
W=0.42
L=8}
C {sky130_fd_pr/nfet_01v8.sym} 180 40 0 0 {name=MGN
W=1
L=0.15}
C {sky130_fd_pr/nfet_01v8.sym} 560 -20 1 0 {name=MGC
W=10
L=10}
C {sky130_fd_pr/nfet_01v8.sym} 780 -140 0 0 {name=MHN
W=4
L=0.5}
C {lab_pin.sym} 1180 -140 0 1 {name=l1 lab=inj}
C {lab_wire.sym} 960 -140 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 420 -70 0 0 {name=l3 lab=hg}
N 40 -300 1400 -300 {lab=vdd}
N 40 200 1400 200 {lab=vss}
N 40 -70 120 -70 {lab=inj}
N 120 -180 120 -70 {lab=inj}
N 120 -70 120 40 {lab=inj}
N 120 -180 160 -180 {lab=inj}
N 120 40 160 40 {lab=inj}
N 200 -300 200 -210 {lab=vdd}
N 200 -210 200 -180 {lab=vdd}
N 200 -150 200 -70 {lab=hg}
N 200 -70 200 10 {lab=hg}
N 200 40 200 70 {lab=vss}
N 200 70 200 200 {lab=vss}
N 200 -70 420 -70 {lab=hg}
N 420 -70 560 -70 {lab=hg}
N 560 -70 740 -70 {lab=hg}
N 560 -70 560 -40 {lab=hg}
N 530 0 560 0 {lab=vss}
N 560 0 590 0 {lab=vss}
N 560 0 560 200 {lab=vss}
N 740 -70 740 -140 {lab=hg}
N 740 -140 760 -140 {lab=hg}
N 800 -170 800 -230 {lab=vcal_sw}
N 800 -230 1100 -230 {lab=vcal_sw}
N 1100 -230 1360 -230 {lab=vcal_sw}
N 1100 -170 1100 -230 {lab=vcal_sw}
N 800 -140 960 -140 {lab=vss}
N 960 -140 1100 -140 {lab=vss}
N 1140 -140 1180 -140 {lab=inj}
N 800 -110 800 60 {lab=vcal_hi}
N 720 60 800 60 {lab=vcal_hi}
N 1100 -110 1100 120 {lab=vcal_lo}
N 720 120 1100 120 {lab=vcal_lo}
T {MGP: starved, 3 uA into 1.3 pF: hg crosses
vcal_hi + Vt in 1 us, so the cancel step
is slow and the shaper's undershoot small} 300 -250 0 0 0.2 0.2 {}
T {MGN: opens the return
path within ns of inj} 300 60 0 0 0.2 0.2 {}
T {MGC: about 1 pF in inversion:
the return ramp} 330 -50 0 0 0.2 0.2 {}
T {MHN: 1.5 kohm at 0.6 V, even at
ss_cold: the auto-zero kick through
Cc' settles in ns, not into the CSA} 820 -60 0 0 0.2 0.2 {}
T {MLN: 2 kohm: 0.6 pF in 10 ns;
L 0.5 cuts its leakage at 85 C} 1140 -60 0 0 0.2 0.2 {}
