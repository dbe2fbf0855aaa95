v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_amp} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} 480 -360 0 0 {name=p1 lab=tail}
C {iopin.sym} 1380 -130 0 0 {name=p2 lab=fold_p}
C {iopin.sym} 820 -130 0 1 {name=p3 lab=fold_n}
C {iopin.sym} 1840 -320 0 0 {name=p4 lab=hiz}
C {opin.sym} 2100 -330 0 0 {name=p5 lab=out}
C {ipin.sym} 1040 160 0 0 {name=p6 lab=vbn}
C {ipin.sym} 40 -460 0 0 {name=p7 lab=vbp}
C {ipin.sym} 40 -300 0 0 {name=p8 lab=vbcn}
C {ipin.sym} 980 -340 0 1 {name=p9 lab=vbcp}
C {iopin.sym} 40 -560 0 1 {name=p10 lab=vdd}
C {iopin.sym} 40 240 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -460 0 0 {name=MT
W=48
L=1
nf=8}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -60 0 0 {name=MS1A
W=22
L=1
nf=11}
C {sky130_fd_pr/nfet_01v8.sym} 1280 60 0 0 {name=MS1B
W=22
L=1
nf=11}
C {sky130_fd_pr/nfet_01v8.sym} 920 -60 0 1 {name=MS2A
W=22
L=1
nf=11}
C {sky130_fd_pr/nfet_01v8.sym} 920 60 0 1 {name=MS2B
W=22
L=1
nf=11}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -200 0 0 {name=MC1
W=20
L=2
nf=4}
C {sky130_fd_pr/nfet_01v8.sym} 920 -200 0 1 {name=MC2
W=20
L=2
nf=4}
C {sky130_fd_pr/pfet_01v8.sym} 920 -460 0 1 {name=MP1
W=6
L=1
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -460 0 0 {name=MP2
W=6
L=1
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 920 -340 0 1 {name=MP3
W=24
L=1
nf=4}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -340 0 0 {name=MP4
W=24
L=1
nf=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -200 0 0 {name=MFO
W=180
L=1
nf=18}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -460 0 0 {name=MFS
W=36
L=1
nf=6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -200 0 0 {name=CC
W=12
L=12
MF=1
model=cap_mim_m3_1}
C {sky130_fd_pr/pfet_01v8.sym} 180 -460 0 0 {name=MPB
W=6
L=1
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=MCB
W=0.8
L=1
nf=1}
C {lab_pin.sym} 360 -460 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 1900 -460 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 1220 -340 0 0 {name=l3 lab=vbcp}
C {lab_wire.sym} 200 -200 0 0 {name=l4 lab=vcn}
C {lab_wire.sym} 1100 -200 0 0 {name=l5 lab=vcn}
C {lab_wire.sym} 1000 -270 0 0 {name=l6 lab=md}
C {lab_wire.sym} 900 -400 0 0 {name=l7 lab=pm1}
C {lab_wire.sym} 1300 -400 0 0 {name=l8 lab=pm2}
C {lab_wire.sym} 900 0 0 0 {name=l9 lab=ns2}
C {lab_wire.sym} 1300 0 0 0 {name=l10 lab=ns1}
C {lab_pin.sym} 800 -340 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1400 -340 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 800 -200 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1400 -200 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 800 -60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1400 -60 0 1 {name=l16 lab=vss}
N 40 -560 200 -560 {lab=vdd}
N 200 -560 420 -560 {lab=vdd}
N 420 -560 900 -560 {lab=vdd}
N 900 -560 1300 -560 {lab=vdd}
N 1300 -560 1980 -560 {lab=vdd}
N 1980 -560 2120 -560 {lab=vdd}
N 40 240 200 240 {lab=vss}
N 200 240 900 240 {lab=vss}
N 900 240 1300 240 {lab=vss}
N 1300 240 1760 240 {lab=vss}
N 1760 240 1980 240 {lab=vss}
N 1980 240 2120 240 {lab=vss}
N 40 -460 160 -460 {lab=vbp}
N 200 -560 200 -490 {lab=vdd}
N 200 -490 200 -460 {lab=vdd}
N 200 -430 200 -200 {lab=vcn}
N 200 -200 200 0 {lab=vcn}
N 200 0 200 30 {lab=vcn}
N 140 0 200 0 {lab=vcn}
N 140 0 140 60 {lab=vcn}
N 140 60 160 60 {lab=vcn}
N 200 60 200 90 {lab=vss}
N 200 90 200 240 {lab=vss}
N 360 -460 380 -460 {lab=vbp}
N 420 -560 420 -490 {lab=vdd}
N 420 -490 420 -460 {lab=vdd}
N 420 -430 420 -360 {lab=tail}
N 420 -360 480 -360 {lab=tail}
N 900 -560 900 -490 {lab=vdd}
N 900 -490 900 -460 {lab=vdd}
N 900 -430 900 -400 {lab=pm1}
N 900 -400 900 -370 {lab=pm1}
N 900 -310 900 -270 {lab=md}
N 900 -270 900 -230 {lab=md}
N 900 -170 900 -130 {lab=fold_n}
N 900 -130 900 -90 {lab=fold_n}
N 820 -130 900 -130 {lab=fold_n}
N 900 -30 900 0 {lab=ns2}
N 900 0 900 30 {lab=ns2}
N 900 60 900 90 {lab=vss}
N 900 90 900 240 {lab=vss}
N 800 -340 900 -340 {lab=vdd}
N 800 -200 900 -200 {lab=vss}
N 800 -60 900 -60 {lab=vss}
N 940 -340 980 -340 {lab=vbcp}
N 1300 -560 1300 -490 {lab=vdd}
N 1300 -490 1300 -460 {lab=vdd}
N 1300 -430 1300 -400 {lab=pm2}
N 1300 -400 1300 -370 {lab=pm2}
N 1300 -310 1300 -270 {lab=hiz}
N 1300 -270 1300 -230 {lab=hiz}
N 1300 -170 1300 -130 {lab=fold_p}
N 1300 -130 1300 -90 {lab=fold_p}
N 1300 -130 1380 -130 {lab=fold_p}
N 1300 -30 1300 0 {lab=ns1}
N 1300 0 1300 30 {lab=ns1}
N 1300 60 1300 90 {lab=vss}
N 1300 90 1300 240 {lab=vss}
N 1300 -340 1400 -340 {lab=vdd}
N 1300 -200 1400 -200 {lab=vss}
N 1300 -60 1400 -60 {lab=vss}
N 1220 -340 1260 -340 {lab=vbcp}
N 940 -460 1100 -460 {lab=md}
N 1100 -460 1260 -460 {lab=md}
N 1100 -460 1100 -270 {lab=md}
N 900 -270 1000 -270 {lab=md}
N 1000 -270 1100 -270 {lab=md}
N 940 -200 1100 -200 {lab=vcn}
N 1100 -200 1260 -200 {lab=vcn}
N 940 -60 1100 -60 {lab=vbn}
N 1100 -60 1260 -60 {lab=vbn}
N 940 60 1100 60 {lab=vbn}
N 1100 60 1260 60 {lab=vbn}
N 1100 -60 1100 60 {lab=vbn}
N 1100 60 1100 160 {lab=vbn}
N 1040 160 1100 160 {lab=vbn}
N 1300 -270 1760 -270 {lab=hiz}
N 1760 -270 1820 -270 {lab=hiz}
N 1820 -270 1900 -270 {lab=hiz}
N 1760 -270 1760 -230 {lab=hiz}
N 1760 -170 1760 240 {lab=vss}
N 1820 -270 1820 -320 {lab=hiz}
N 1820 -320 1840 -320 {lab=hiz}
N 1900 -270 1900 -200 {lab=hiz}
N 1900 -200 1940 -200 {lab=hiz}
N 1900 -460 1940 -460 {lab=vbp}
N 1980 -560 1980 -490 {lab=vdd}
N 1980 -490 1980 -460 {lab=vdd}
N 1980 -430 1980 -330 {lab=out}
N 1980 -330 1980 -230 {lab=out}
N 1980 -230 1980 -200 {lab=out}
N 1980 -330 2100 -330 {lab=out}
N 1980 -170 1980 240 {lab=vss}
T {vbcn: not used;
MC1, MC2 take vcn} 0 -280 0 0 0.2 0.2 {}
T {MPB: PMOS unit:
5 uA into MCB} 220 -410 0 0 0.2 0.2 {}
T {MCB: cascode-gate diode, 5 uA at 2.5 x
the unit's density: folding nodes at 0.17
to 0.23 V, the sinks' Vdsat + 0.05 V, at
every corner; vbcn would leave MC1 in
triode at hiz = 0.37 V} 220 100 0 0 0.2 0.2 {}
T {MT: 8 vbp units: 40 uA,
20 uA an input device} 360 -320 0 0 0.2 0.2 {}
T {MP1: PMOS unit, 5 uA:
mirror input, gate on md} 560 -490 0 0 0.2 0.2 {}
T {MP3: cascode on vbcp, 4 x the
unit W/L: its lower |Vgs| gives
MP1 0.25 V, above its Vdsat} 560 -300 0 0 0.2 0.2 {}
T {MC2: MC1's twin on the mirror side} 560 -180 0 0 0.2 0.2 {}
T {MS2A: MS1A's twin on fold_n} 560 -40 0 0 0.2 0.2 {}
T {MS2B: MS1B's twin} 560 80 0 0 0.2 0.2 {}
T {MP2: PMOS unit, 5 uA:
mirror output, hiz's load} 1440 -490 0 0 0.2 0.2 {}
T {MP4: MP3's twin:
output resistance gm ro^2} 1440 -390 0 0 0.2 0.2 {}
T {MC1: 4 uA at the unit's density / 6:
Vdsat 0.06 to 0.09 V, saturated with
hiz at 0.37 V; L 2 for gm ro 50 to 80} 1440 -240 0 0 0.2 0.2 {}
T {MS1A: fold_p sink, 11 vbn unit strips
in series with MS1B: 24 uA (M1's 20 uA
+ 4 uA of cascode); the unit's density
and Vdsat, ro about x3 for A0} 1440 -100 0 0 0.2 0.2 {}
T {MS1B: lower half, triode:
degenerates MS1A} 1440 60 0 0 0.2 0.2 {}
T {CC: 0.3 pF: crossover
near 10 MHz at Cdet
0.5 pF, PM >= 60 deg} 1780 -130 0 0 0.2 0.2 {}
T {MFS: 6 vbp units: 30 uA,
slews 2 pF at 15 V/us} 2000 -420 0 0 0.2 0.2 {}
T {MFO: lvt, body on source (own
n-well): no body effect; L 1: small
gds, gain 0.98; W 180, weak inversion:
out under 1.51 V at 50 fC, 1.7 V, -20 C} 2000 -140 0 0 0.2 0.2 {}
