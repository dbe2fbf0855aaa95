v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_ladder} -400 -1330 0 0 0.5 0.5 {}
T {taps even in beta = 1/K: beta(code) = (1 + s (16 - code)) / K0, s = 0.30 / 31, K0 = 5.02, set for 10 mV/fC in the shaper's step bench
Rtot 50 kohm at tt: the tap sees about 8 kohm, whose noise the amp multiplies by K; 16 uA of load at the top of the swing
each length from a one-device run of the kit's res_high_po at tt
switch k of a level passes node k to node k/2; gates alternate t_ib, t_i on the NMOS and t_i, t_ib on the PMOS, so the even ones close at t_i = 0} -400 -1270 0 0 0.25 0.25 {}
C {ipin.sym} -120 -880 0 0 {name=p1 lab=top}
C {ipin.sym} -120 -340 0 0 {name=p2 lab=bot}
C {opin.sym} 2650 -570 0 0 {name=p3 lab=tap}
C {ipin.sym} -320 -220 0 0 {name=p4 lab=t0}
C {ipin.sym} -320 -190 0 0 {name=p5 lab=t1}
C {ipin.sym} -320 -160 0 0 {name=p6 lab=t2}
C {ipin.sym} -320 -130 0 0 {name=p7 lab=t3}
C {ipin.sym} -320 -100 0 0 {name=p8 lab=t4}
C {iopin.sym} 120 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} 120 -40 0 0 {name=p10 lab=vss}
N -120 -880 0 -880 {lab=top}
N 0 -880 0 -830 {lab=top}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=RTOP
W=2
L=235.88
mult=1
model=res_high_po
spiceprefix=X
}
T {RTOP: 38.49 kohm,
(1 - beta(0)) Rtot} 150 -830 0 0 0.25 0.25 {}
N -20 -800 -60 -800 {lab=vss}
C {lab_pin.sym} -60 -800 0 0 {name=l1 lab=vss}
N 0 -770 0 -740 {lab=n[0]}
N 0 -740 40 -740 {lab=n[0]}
C {lab_pin.sym} 40 -740 0 1 {name=l2 lab=n[0]}
C {sky130_fd_pr/res_high_po.sym} 0 -630 0 0 {name=RS[0:30]
W=10
L=1.675
mult=1
model=res_high_po
spiceprefix=X
}
T {RS[c], n[c] to n[c+1]: 96.4 ohm,
(s / K0) Rtot; W 10: the heads, about 45%,
track the body to about 1% over corners} 150 -660 0 0 0.25 0.25 {}
N -20 -630 -60 -630 {lab=vss}
C {lab_pin.sym} -60 -630 0 0 {name=l3 lab=vss}
N 0 -660 0 -690 {lab=n[0:30] bus=true}
N 0 -690 40 -690 {lab=n[0:30] bus=true}
C {lab_pin.sym} 40 -690 0 1 {name=l4 lab=n[0:30]}
N 0 -600 0 -570 {lab=n[1:31] bus=true}
N 0 -570 40 -570 {lab=n[1:31] bus=true}
C {lab_pin.sym} 40 -570 0 1 {name=l5 lab=n[1:31]}
C {sky130_fd_pr/res_high_po.sym} 0 -460 0 0 {name=RBOT
W=2
L=51.24
mult=1
model=res_high_po
spiceprefix=X
}
T {RBOT: 8.52 kohm,
beta(31) Rtot} 150 -490 0 0 0.25 0.25 {}
N -20 -460 -60 -460 {lab=vss}
C {lab_pin.sym} -60 -460 0 0 {name=l6 lab=vss}
N 0 -490 0 -520 {lab=n[31]}
N 0 -520 40 -520 {lab=n[31]}
C {lab_pin.sym} 40 -520 0 1 {name=l7 lab=n[31]}
N 0 -430 0 -340 {lab=bot}
N -120 -340 0 -340 {lab=bot}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=MIP[0:4]
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {bit inverters: each
drives the gates of
up to 16 W 16 switches} 260 -230 0 0 0.25 0.25 {}
N 20 -250 20 -280 {lab=vdd}
N 20 -280 120 -280 {lab=vdd}
N 20 -220 110 -220 {lab=vdd}
C {lab_pin.sym} 110 -220 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MIN[0:4]
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -70 20 -40 {lab=vss}
N 20 -40 120 -40 {lab=vss}
N 20 -100 110 -100 {lab=vss}
C {lab_pin.sym} 110 -100 0 1 {name=l9 lab=vss}
N -20 -220 -60 -220 {lab=t0,t1,t2,t3,t4 bus=true}
N -60 -220 -60 -160 {lab=t0,t1,t2,t3,t4 bus=true}
N -60 -160 -60 -100 {lab=t0,t1,t2,t3,t4 bus=true}
N -60 -100 -20 -100 {lab=t0,t1,t2,t3,t4 bus=true}
N -60 -160 -100 -160 {lab=t0,t1,t2,t3,t4 bus=true}
C {lab_pin.sym} -100 -160 0 0 {name=l10 lab=t0,t1,t2,t3,t4}
N 20 -190 20 -160 {lab=t0b,t1b,t2b,t3b,t4b bus=true}
N 20 -160 20 -130 {lab=t0b,t1b,t2b,t3b,t4b bus=true}
N 20 -160 60 -160 {lab=t0b,t1b,t2b,t3b,t4b bus=true}
C {lab_pin.sym} 60 -160 0 1 {name=l11 lab=t0b,t1b,t2b,t3b,t4b}
C {sky130_fd_pr/nfet_01v8.sym} 700 -640 0 0 {name=MN0[0:31]
W=16
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP0[0:31]
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {level 0, t0: n[2j] or
n[2j+1] to m1[j]. MN0 W 16:
Ron 340 ohm at ss_hot, so
five in series add 10 e-
to the string's 30 e-, for
a little more tap
capacitance; MP0 W 1} 580 -400 0 0 0.25 0.25 {}
N 720 -670 720 -700 {lab=n[0:31] bus=true}
N 720 -700 660 -700 {lab=n[0:31] bus=true}
C {lab_pin.sym} 660 -700 0 0 {name=l12 lab=n[0:31]}
N 720 -470 720 -440 {lab=n[0:31] bus=true}
N 720 -440 660 -440 {lab=n[0:31] bus=true}
C {lab_pin.sym} 660 -440 0 0 {name=l13 lab=n[0:31]}
N 680 -640 640 -640 {lab=16*(t0b,t0) bus=true}
C {lab_pin.sym} 640 -640 0 0 {name=l14 lab=16*(t0b,t0)}
N 680 -500 640 -500 {lab=16*(t0,t0b) bus=true}
C {lab_pin.sym} 640 -500 0 0 {name=l15 lab=16*(t0,t0b)}
N 720 -640 810 -640 {lab=vss}
C {lab_pin.sym} 810 -640 0 1 {name=l16 lab=vss}
N 720 -500 810 -500 {lab=vdd}
C {lab_pin.sym} 810 -500 0 1 {name=l17 lab=vdd}
N 720 -610 720 -570 {lab=m1[0:15]*2 bus=true}
N 720 -570 720 -530 {lab=m1[0:15]*2 bus=true}
N 720 -570 850 -570 {lab=m1[0:15]*2 bus=true}
C {lab_pin.sym} 850 -570 0 1 {name=l18 lab=m1[0:15]*2}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -640 0 0 {name=MN1[0:15]
W=16
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -500 0 0 {name=MP1[0:15]
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {level 1, t1: m1[2j] or
m1[2j+1] to m2[j];
sizes as level 0} 1030 -400 0 0 0.25 0.25 {}
N 1170 -670 1170 -700 {lab=m1[0:15] bus=true}
N 1170 -700 1110 -700 {lab=m1[0:15] bus=true}
C {lab_pin.sym} 1110 -700 0 0 {name=l19 lab=m1[0:15]}
N 1170 -470 1170 -440 {lab=m1[0:15] bus=true}
N 1170 -440 1110 -440 {lab=m1[0:15] bus=true}
C {lab_pin.sym} 1110 -440 0 0 {name=l20 lab=m1[0:15]}
N 1130 -640 1090 -640 {lab=8*(t1b,t1) bus=true}
C {lab_pin.sym} 1090 -640 0 0 {name=l21 lab=8*(t1b,t1)}
N 1130 -500 1090 -500 {lab=8*(t1,t1b) bus=true}
C {lab_pin.sym} 1090 -500 0 0 {name=l22 lab=8*(t1,t1b)}
N 1170 -640 1260 -640 {lab=vss}
C {lab_pin.sym} 1260 -640 0 1 {name=l23 lab=vss}
N 1170 -500 1260 -500 {lab=vdd}
C {lab_pin.sym} 1260 -500 0 1 {name=l24 lab=vdd}
N 1170 -610 1170 -570 {lab=m2[0:7]*2 bus=true}
N 1170 -570 1170 -530 {lab=m2[0:7]*2 bus=true}
N 1170 -570 1300 -570 {lab=m2[0:7]*2 bus=true}
C {lab_pin.sym} 1300 -570 0 1 {name=l25 lab=m2[0:7]*2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -640 0 0 {name=MN2[0:7]
W=16
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MP2[0:7]
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {level 2, t2: m2[2j] or
m2[2j+1] to m3[j];
sizes as level 0} 1480 -400 0 0 0.25 0.25 {}
N 1620 -670 1620 -700 {lab=m2[0:7] bus=true}
N 1620 -700 1560 -700 {lab=m2[0:7] bus=true}
C {lab_pin.sym} 1560 -700 0 0 {name=l26 lab=m2[0:7]}
N 1620 -470 1620 -440 {lab=m2[0:7] bus=true}
N 1620 -440 1560 -440 {lab=m2[0:7] bus=true}
C {lab_pin.sym} 1560 -440 0 0 {name=l27 lab=m2[0:7]}
N 1580 -640 1540 -640 {lab=4*(t2b,t2) bus=true}
C {lab_pin.sym} 1540 -640 0 0 {name=l28 lab=4*(t2b,t2)}
N 1580 -500 1540 -500 {lab=4*(t2,t2b) bus=true}
C {lab_pin.sym} 1540 -500 0 0 {name=l29 lab=4*(t2,t2b)}
N 1620 -640 1710 -640 {lab=vss}
C {lab_pin.sym} 1710 -640 0 1 {name=l30 lab=vss}
N 1620 -500 1710 -500 {lab=vdd}
C {lab_pin.sym} 1710 -500 0 1 {name=l31 lab=vdd}
N 1620 -610 1620 -570 {lab=m3[0:3]*2 bus=true}
N 1620 -570 1620 -530 {lab=m3[0:3]*2 bus=true}
N 1620 -570 1750 -570 {lab=m3[0:3]*2 bus=true}
C {lab_pin.sym} 1750 -570 0 1 {name=l32 lab=m3[0:3]*2}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -640 0 0 {name=MN3[0:3]
W=16
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -500 0 0 {name=MP3[0:3]
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {level 3, t3: m3[2j] or
m3[2j+1] to m4[j];
sizes as level 0} 1930 -400 0 0 0.25 0.25 {}
N 2070 -670 2070 -700 {lab=m3[0:3] bus=true}
N 2070 -700 2010 -700 {lab=m3[0:3] bus=true}
C {lab_pin.sym} 2010 -700 0 0 {name=l33 lab=m3[0:3]}
N 2070 -470 2070 -440 {lab=m3[0:3] bus=true}
N 2070 -440 2010 -440 {lab=m3[0:3] bus=true}
C {lab_pin.sym} 2010 -440 0 0 {name=l34 lab=m3[0:3]}
N 2030 -640 1990 -640 {lab=2*(t3b,t3) bus=true}
C {lab_pin.sym} 1990 -640 0 0 {name=l35 lab=2*(t3b,t3)}
N 2030 -500 1990 -500 {lab=2*(t3,t3b) bus=true}
C {lab_pin.sym} 1990 -500 0 0 {name=l36 lab=2*(t3,t3b)}
N 2070 -640 2160 -640 {lab=vss}
C {lab_pin.sym} 2160 -640 0 1 {name=l37 lab=vss}
N 2070 -500 2160 -500 {lab=vdd}
C {lab_pin.sym} 2160 -500 0 1 {name=l38 lab=vdd}
N 2070 -610 2070 -570 {lab=m4[0:1]*2 bus=true}
N 2070 -570 2070 -530 {lab=m4[0:1]*2 bus=true}
N 2070 -570 2200 -570 {lab=m4[0:1]*2 bus=true}
C {lab_pin.sym} 2200 -570 0 1 {name=l39 lab=m4[0:1]*2}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -640 0 0 {name=MN4[0:1]
W=16
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -500 0 0 {name=MP4[0:1]
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {level 4, t4 (MSB):
m4[0] or m4[1] to tap;
sizes as level 0} 2380 -400 0 0 0.25 0.25 {}
N 2520 -670 2520 -700 {lab=m4[0:1] bus=true}
N 2520 -700 2460 -700 {lab=m4[0:1] bus=true}
C {lab_pin.sym} 2460 -700 0 0 {name=l40 lab=m4[0:1]}
N 2520 -470 2520 -440 {lab=m4[0:1] bus=true}
N 2520 -440 2460 -440 {lab=m4[0:1] bus=true}
C {lab_pin.sym} 2460 -440 0 0 {name=l41 lab=m4[0:1]}
N 2480 -640 2440 -640 {lab=t4b,t4 bus=true}
C {lab_pin.sym} 2440 -640 0 0 {name=l42 lab=t4b,t4}
N 2480 -500 2440 -500 {lab=t4,t4b bus=true}
C {lab_pin.sym} 2440 -500 0 0 {name=l43 lab=t4,t4b}
N 2520 -640 2610 -640 {lab=vss}
C {lab_pin.sym} 2610 -640 0 1 {name=l44 lab=vss}
N 2520 -500 2610 -500 {lab=vdd}
C {lab_pin.sym} 2610 -500 0 1 {name=l45 lab=vdd}
N 2520 -610 2520 -570 {lab=tap}
N 2520 -570 2520 -530 {lab=tap}
N 2520 -570 2650 -570 {lab=tap}
