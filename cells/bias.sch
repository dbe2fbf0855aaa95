v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -860 0 0 0.4 0.4 {}
C {opin.sym} 3000 -90 0 0 {name=p1 lab=vbn}
C {opin.sym} 3000 -330 0 0 {name=p2 lab=vbp}
C {opin.sym} 1780 -360 0 0 {name=p3 lab=vbcn}
C {opin.sym} 2080 -320 0 0 {name=p4 lab=vbcp}
C {opin.sym} 2500 -80 0 0 {name=p5 lab=vgf}
C {iopin.sym} 40 -600 0 1 {name=p6 lab=vdd}
C {iopin.sym} 40 160 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -200 0 1 {name=MN1
W=2
L=1
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -200 0 0 {name=MN2
W=8
L=1
nf=4}
C {sky130_fd_pr/res_high_po.sym} 1300 -80 0 0 {name=RS
W=1
L=43}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -460 0 1 {name=MP1
W=6
L=1
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -460 0 0 {name=MP2
W=6
L=1
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -160 0 0 {name=MFN
W=0.42
L=19}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -30 0 0 {name=CFN
W=32
L=32
MF=1}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -400 0 0 {name=MFP
W=0.42
L=19}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -420 2 1 {name=CFP
W=32
L=32
MF=1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=MSW
W=0.42
L=19}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MSI
W=2
L=1}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=MSU
W=1
L=1}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -460 0 0 {name=MP3
W=6
L=1
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=MN3
W=2
L=8
nf=1}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -200 0 0 {name=MN4
W=2
L=1
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -460 0 0 {name=MP4
W=6
L=4
nf=1}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -160 0 0 {name=MP5
W=0.42
L=19}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -260 0 0 {name=MP6
W=0.42
L=19}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -360 0 0 {name=MP7
W=0.42
L=19}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -460 0 0 {name=MP8
W=0.42
L=19}
C {lab_pin.sym} 240 -460 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 240 -200 0 0 {name=l2 lab=nr}
C {lab_pin.sym} 660 -280 0 1 {name=l3 lab=pr}
C {lab_wire.sym} 440 -330 0 0 {name=l4 lab=su}
C {lab_wire.sym} 1000 -380 0 0 {name=l5 lab=nr}
C {lab_wire.sym} 1300 -400 0 0 {name=l6 lab=pr}
C {lab_wire.sym} 1300 -140 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 1400 -200 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1620 -460 0 0 {name=l9 lab=pr}
C {lab_pin.sym} 1920 -200 0 0 {name=l10 lab=nr}
C {lab_pin.sym} 2200 -460 0 0 {name=l11 lab=pr}
C {lab_wire.sym} 2300 -410 0 0 {name=l12 lab=ngf3}
C {lab_wire.sym} 2300 -310 0 0 {name=l13 lab=ngf2}
C {lab_wire.sym} 2300 -210 0 0 {name=l14 lab=ngf1}
C {lab_pin.sym} 2620 -400 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2700 -480 0 1 {name=l16 lab=pr}
C {lab_pin.sym} 2800 -400 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2620 -160 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 2700 -240 0 1 {name=l19 lab=nr}
C {lab_pin.sym} 2800 -160 0 1 {name=l20 lab=vss}
N 40 -600 3000 -600 {lab=vdd}
N 40 160 3000 160 {lab=vss}
N 240 -460 280 -460 {lab=vss}
N 320 -600 320 -490 {lab=vdd}
N 320 -490 320 -460 {lab=vdd}
N 320 -430 320 -330 {lab=su}
N 320 -330 320 -230 {lab=su}
N 240 -200 280 -200 {lab=nr}
N 320 -200 320 -170 {lab=vss}
N 320 -170 320 160 {lab=vss}
N 320 -330 440 -330 {lab=su}
N 440 -330 600 -330 {lab=su}
N 600 -330 600 -200 {lab=su}
N 600 -200 620 -200 {lab=su}
N 660 -230 660 -280 {lab=pr}
N 660 -200 660 -170 {lab=vss}
N 660 -170 660 160 {lab=vss}
N 1000 -600 1000 -490 {lab=vdd}
N 1000 -490 1000 -460 {lab=vdd}
N 1300 -600 1300 -490 {lab=vdd}
N 1300 -490 1300 -460 {lab=vdd}
N 1040 -460 1200 -460 {lab=pr}
N 1200 -460 1260 -460 {lab=pr}
N 1200 -460 1200 -360 {lab=pr}
N 1200 -360 1300 -360 {lab=pr}
N 1000 -430 1000 -380 {lab=nr}
N 1000 -380 1000 -300 {lab=nr}
N 1000 -300 1000 -230 {lab=nr}
N 1300 -430 1300 -400 {lab=pr}
N 1300 -400 1300 -360 {lab=pr}
N 1300 -360 1300 -230 {lab=pr}
N 1000 -200 1000 -170 {lab=vss}
N 1000 -170 1000 160 {lab=vss}
N 1300 -200 1400 -200 {lab=vss}
N 1040 -200 1100 -200 {lab=nr}
N 1100 -200 1260 -200 {lab=nr}
N 1100 -200 1100 -300 {lab=nr}
N 1000 -300 1100 -300 {lab=nr}
N 1300 -170 1300 -140 {lab=ns}
N 1300 -140 1300 -110 {lab=ns}
N 1300 -50 1300 160 {lab=vss}
N 1280 -80 1240 -80 {lab=vss}
N 1240 -80 1240 160 {lab=vss}
N 1620 -460 1660 -460 {lab=pr}
N 1700 -600 1700 -490 {lab=vdd}
N 1700 -490 1700 -460 {lab=vdd}
N 1700 -430 1700 -360 {lab=vbcn}
N 1700 -360 1700 -300 {lab=vbcn}
N 1700 -300 1700 -230 {lab=vbcn}
N 1700 -360 1780 -360 {lab=vbcn}
N 1660 -200 1640 -200 {lab=vbcn}
N 1640 -200 1640 -300 {lab=vbcn}
N 1640 -300 1700 -300 {lab=vbcn}
N 1700 -200 1700 -170 {lab=vss}
N 1700 -170 1700 160 {lab=vss}
N 2000 -600 2000 -490 {lab=vdd}
N 2000 -490 2000 -460 {lab=vdd}
N 1960 -460 1940 -460 {lab=vbcp}
N 1940 -460 1940 -400 {lab=vbcp}
N 1940 -400 2000 -400 {lab=vbcp}
N 2000 -430 2000 -400 {lab=vbcp}
N 2000 -400 2000 -320 {lab=vbcp}
N 2000 -320 2000 -230 {lab=vbcp}
N 2000 -320 2080 -320 {lab=vbcp}
N 1920 -200 1960 -200 {lab=nr}
N 2000 -200 2000 -170 {lab=vss}
N 2000 -170 2000 160 {lab=vss}
N 2200 -460 2240 -460 {lab=pr}
N 2240 -460 2260 -460 {lab=pr}
N 2240 -460 2240 -360 {lab=pr}
N 2240 -360 2260 -360 {lab=pr}
N 2240 -360 2240 -260 {lab=pr}
N 2240 -260 2260 -260 {lab=pr}
N 2240 -260 2240 -160 {lab=pr}
N 2240 -160 2260 -160 {lab=pr}
N 2300 -600 2300 -490 {lab=vdd}
N 2300 -490 2300 -460 {lab=vdd}
N 2300 -430 2300 -410 {lab=ngf3}
N 2300 -410 2300 -390 {lab=ngf3}
N 2300 -330 2300 -310 {lab=ngf2}
N 2300 -310 2300 -290 {lab=ngf2}
N 2300 -230 2300 -210 {lab=ngf1}
N 2300 -210 2300 -190 {lab=ngf1}
N 2300 -130 2300 -80 {lab=vgf}
N 2300 -80 2500 -80 {lab=vgf}
N 2300 -360 2420 -360 {lab=vdd}
N 2300 -260 2420 -260 {lab=vdd}
N 2300 -160 2420 -160 {lab=vdd}
N 2420 -600 2420 -360 {lab=vdd}
N 2420 -360 2420 -260 {lab=vdd}
N 2420 -260 2420 -160 {lab=vdd}
N 2620 -400 2660 -400 {lab=vdd}
N 2700 -430 2700 -480 {lab=pr}
N 2700 -400 2800 -400 {lab=vss}
N 2700 -370 2700 -330 {lab=vbp}
N 2700 -330 2900 -330 {lab=vbp}
N 2900 -330 3000 -330 {lab=vbp}
N 2900 -600 2900 -450 {lab=vdd}
N 2900 -390 2900 -330 {lab=vbp}
N 2620 -160 2660 -160 {lab=vdd}
N 2700 -190 2700 -240 {lab=nr}
N 2700 -160 2800 -160 {lab=vss}
N 2700 -130 2700 -90 {lab=vbn}
N 2700 -90 2900 -90 {lab=vbn}
N 2900 -90 3000 -90 {lab=vbn}
N 2900 -90 2900 -60 {lab=vbn}
N 2900 0 2900 160 {lab=vss}
T {MSW: weak pull-up,
< 0.5 uA at ff_hot} 420 -500 0 0 0.2 0.2 {}
T {MSI: sense: su low
at a fraction of
the unit current} 430 -250 0 0 0.2 0.2 {}
T {MSU: kick: sinks
current from the PMOS
diode until the loop
runs} 770 -250 0 0 0.2 0.2 {}
T {start-up} 340 -10 0 0 0.2 0.2 {}
T {MP1: PMOS unit,
MP2's current into MN1} 770 -500 0 0 0.2 0.2 {}
T {MN1: NMOS unit;
filtered gate: vbn} 770 -130 0 0 0.2 0.2 {}
T {MP2: PMOS unit;
filtered gate: vbp} 1410 -500 0 0 0.2 0.2 {}
T {MN2: four units:
1:4 sets I*RS = Vov/2} 1420 -260 0 0 0.2 0.2 {}
T {RS: 14.3 kohm with heads:
I*RS = 67 mV, 5 uA at tt
(MN2's body effect)} 1420 -110 0 0 0.2 0.2 {}
T {beta multiplier: 5 uA,
Vov near 0.14 V} 720 10 0 0 0.2 0.2 {}
T {MP3: PMOS unit:
5 uA into MN3} 1810 -500 0 0 0.2 0.2 {}
T {MN3: W/L unit / 8:
gate 0.25 V above vbn} 1720 -120 0 0 0.2 0.2 {}
T {MP4: W/L unit / 4:
gate 0.25 V below vbp} 2020 -420 0 0 0.2 0.2 {}
T {MN4: NMOS unit:
5 uA out of MP4} 2020 -130 0 0 0.2 0.2 {}
T {cascode gates} 1720 10 0 0 0.2 0.2 {}
T {MP5 to MP8: 0.42/76 in series,
about 10 nA; four, since the
models stop near L = 20} 2440 -520 0 0 0.2 0.2 {}
T {MFP: as MFN,
for vbp} 2740 -520 0 0 0.2 0.2 {}
T {CFP: 2 pF to vdd, the
PMOS gates' reference} 3010 -450 0 0 0.2 0.2 {}
T {MFN: triode, gate at vdd:
about 500 kohm} 2740 -280 0 0 0.2 0.2 {}
T {CFN: 2 pF: tau about
1 us with MFN} 3010 -40 0 0 0.2 0.2 {}
T {output filters: without them the unit diodes' flicker reaches the output unshaped
through the buffer's sink (about 140 e-); corner near 160 kHz, settled a few us after power-up} 2030 30 0 0 0.2 0.2 {}
