v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -200 -1010 0 0 0.5 0.5 {}
T {Cc from in and Cc' from thr meet on s: a parasitic there scales both, so the trip stays at step x Cc'/Cc} -200 -950 0 0 0.25 0.25 {}
C {ipin.sym} 500 -340 0 0 {name=p1 lab=in}
C {ipin.sym} 500 -280 0 0 {name=p2 lab=thr}
C {ipin.sym} 160 -380 0 0 {name=p3 lab=az}
C {opin.sym} 2740 -380 0 0 {name=p4 lab=out}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 -700 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 -40 0 1 {name=p7 lab=vss}
N -200 -700 -20 -700 {lab=vdd}
N -20 -700 320 -700 {lab=vdd}
N 320 -700 1740 -700 {lab=vdd}
N 1740 -700 2040 -700 {lab=vdd}
N 2040 -700 2340 -700 {lab=vdd}
N 2340 -700 2640 -700 {lab=vdd}
N -200 -40 -20 -40 {lab=vss}
N -20 -40 320 -40 {lab=vss}
N 320 -40 1740 -40 {lab=vss}
N 1740 -40 2040 -40 {lab=vss}
N 2040 -40 2340 -40 {lab=vss}
N 2340 -40 2640 -40 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 1 {name=MB2
W=6
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {PMOS unit diode:
the loads' gate} -200 -810 0 0 0.25 0.25 {}
N -20 -630 -20 -700 {lab=vdd}
N -20 -600 -110 -600 {lab=vdd}
C {lab_pin.sym} -110 -600 0 0 {name=l1 lab=vdd}
N 20 -600 80 -600 {lab=pb}
N 80 -600 120 -600 {lab=pb}
C {lab_pin.sym} 120 -600 0 1 {name=l2 lab=pb}
N -20 -570 -20 -540 {lab=pb}
N -20 -540 80 -540 {lab=pb}
N 80 -540 80 -600 {lab=pb}
N -20 -540 -20 -190 {lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} -40 -160 0 0 {name=MB1
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {NMOS unit: 5 uA
into the PMOS diode} -200 -20 0 0 0.25 0.25 {}
N -200 -160 -60 -160 {lab=vbn}
N -20 -130 -20 -40 {lab=vss}
N -20 -160 70 -160 {lab=vss}
C {lab_pin.sym} 70 -160 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MZP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {az inverter} 200 -810 0 0 0.25 0.25 {}
N 320 -630 320 -700 {lab=vdd}
N 320 -600 410 -600 {lab=vdd}
C {lab_pin.sym} 410 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MZN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {its pull-down} 200 -20 0 0 0.25 0.25 {}
N 320 -130 320 -40 {lab=vss}
N 320 -160 410 -160 {lab=vss}
C {lab_pin.sym} 410 -160 0 1 {name=l5 lab=vss}
N 280 -600 240 -600 {lab=az}
N 240 -600 240 -380 {lab=az}
N 240 -380 240 -160 {lab=az}
N 240 -160 280 -160 {lab=az}
N 160 -380 240 -380 {lab=az}
N 320 -570 320 -440 {lab=azb}
N 320 -440 320 -190 {lab=azb}
N 320 -440 400 -440 {lab=azb}
C {lab_pin.sym} 400 -440 0 1 {name=l6 lab=azb}
T {top plates (c0) on s, the quiet side;
bottom plates on the driven lines} 580 -590 0 0 0.25 0.25 {}
N 600 -460 780 -460 {lab=s}
N 780 -460 960 -460 {lab=s}
N 960 -460 1140 -460 {lab=s}
N 1140 -460 1320 -460 {lab=s}
N 1320 -460 1420 -460 {lab=s}
C {lab_wire.sym} 1380 -460 0 0 {name=l7 lab=s}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CC1
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {Cc: 2 x 206 fF (kit
model): 4 mV at in
moves s by 2 mV} 560 -240 0 0 0.2 0.2 {}
N 600 -430 600 -460 {lab=s}
N 600 -370 600 -340 {lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -400 0 0 {name=CC2
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {Cc, second unit} 740 -240 0 0 0.2 0.2 {}
N 780 -430 780 -460 {lab=s}
N 780 -370 780 -340 {lab=in}
N 500 -340 600 -340 {lab=in}
N 600 -340 780 -340 {lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -400 0 0 {name=CT1
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {Cc': units as Cc's} 920 -240 0 0 0.2 0.2 {}
N 960 -430 960 -460 {lab=s}
N 960 -370 960 -280 {lab=thr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -400 0 0 {name=CT2
W=10
L=10
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {Cc', second unit} 1100 -240 0 0 0.2 0.2 {}
N 1140 -430 1140 -460 {lab=s}
N 1140 -370 1140 -280 {lab=thr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -400 0 0 {name=CT3
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
T {2.6 fF: Cc'/Cc = 1.0064,
trip half a trim step
above the step, so the
search centres} 1280 -240 0 0 0.2 0.2 {}
N 1320 -430 1320 -460 {lab=s}
N 1320 -370 1320 -280 {lab=thr}
N 500 -280 960 -280 {lab=thr}
N 960 -280 1140 -280 {lab=thr}
N 1140 -280 1320 -280 {lab=thr}
N 1420 -460 1420 -380 {lab=s}
N 1420 -380 1560 -380 {lab=s}
N 1420 -380 1420 -160 {lab=s}
N 1420 -160 1700 -160 {lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -440 0 0 {name=MAN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {auto-zero switch, minimum:
its charge moves s 0.25 mV} 1440 -580 0 0 0.2 0.2 {}
N 1500 -440 1520 -440 {lab=az}
C {lab_pin.sym} 1500 -440 0 0 {name=l8 lab=az}
N 1560 -440 1650 -440 {lab=vss}
C {lab_pin.sym} 1650 -440 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -320 0 0 {name=MAP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {PMOS half: cancels part
of the NMOS's charge} 1440 -230 0 0 0.2 0.2 {}
N 1500 -320 1520 -320 {lab=azb}
C {lab_pin.sym} 1500 -320 0 0 {name=l10 lab=azb}
N 1560 -320 1650 -320 {lab=vdd}
C {lab_pin.sym} 1650 -320 0 1 {name=l11 lab=vdd}
N 1560 -410 1560 -380 {lab=s}
N 1560 -380 1560 -350 {lab=s}
N 1560 -470 1560 -500 {lab=o1}
N 1560 -500 1740 -500 {lab=o1}
N 1560 -290 1560 -260 {lab=o1}
N 1560 -260 1740 -260 {lab=o1}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -600 0 0 {name=M2
W=6
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {PMOS unit load, 5 uA} 1720 -810 0 0 0.25 0.25 {}
N 1740 -630 1740 -700 {lab=vdd}
N 1740 -600 1830 -600 {lab=vdd}
C {lab_pin.sym} 1830 -600 0 1 {name=l12 lab=vdd}
N 1660 -600 1700 -600 {lab=pb}
C {lab_pin.sym} 1660 -600 0 0 {name=l13 lab=pb}
N 1740 -570 1740 -500 {lab=o1}
N 1740 -500 1740 -380 {lab=o1}
N 1740 -380 1740 -260 {lab=o1}
N 1740 -260 1740 -190 {lab=o1}
N 1740 -380 1960 -380 {lab=o1}
N 1960 -380 1960 -160 {lab=o1}
N 1960 -160 2000 -160 {lab=o1}
C {lab_wire.sym} 1860 -380 0 0 {name=l14 lab=o1}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -160 0 0 {name=M1
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {unit size: gm 60 uS
at 5 uA, gain 40 dB} 1640 -20 0 0 0.25 0.25 {}
N 1740 -130 1740 -40 {lab=vss}
N 1740 -160 1830 -160 {lab=vss}
C {lab_pin.sym} 1830 -160 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -600 0 0 {name=M4
W=6
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {PMOS unit load, 5 uA} 2020 -810 0 0 0.25 0.25 {}
N 2040 -630 2040 -700 {lab=vdd}
N 2040 -600 2130 -600 {lab=vdd}
C {lab_pin.sym} 2130 -600 0 1 {name=l16 lab=vdd}
N 1960 -600 2000 -600 {lab=pb}
C {lab_pin.sym} 1960 -600 0 0 {name=l17 lab=pb}
N 2040 -570 2040 -380 {lab=o2}
N 2040 -380 2040 -190 {lab=o2}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -160 0 0 {name=M3
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {M1's copy on o1: with az
closed o2 sits near its
own high-gain point} 1960 -20 0 0 0.25 0.25 {}
N 2040 -130 2040 -40 {lab=vss}
N 2040 -160 2130 -160 {lab=vss}
C {lab_pin.sym} 2130 -160 0 1 {name=l18 lab=vss}
N 2040 -380 2260 -380 {lab=o2}
C {lab_wire.sym} 2160 -380 0 0 {name=l19 lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -600 0 0 {name=M5
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {long: a few uA of crowbar
at most while o2 rests
mid-rail} 2320 -810 0 0 0.25 0.25 {}
N 2340 -630 2340 -700 {lab=vdd}
N 2340 -600 2430 -600 {lab=vdd}
C {lab_pin.sym} 2430 -600 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -160 0 0 {name=M6
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {its pull-down} 2320 -20 0 0 0.25 0.25 {}
N 2340 -130 2340 -40 {lab=vss}
N 2340 -160 2430 -160 {lab=vss}
C {lab_pin.sym} 2430 -160 0 1 {name=l21 lab=vss}
N 2300 -600 2260 -600 {lab=o2}
N 2260 -600 2260 -380 {lab=o2}
N 2260 -380 2260 -160 {lab=o2}
N 2260 -160 2300 -160 {lab=o2}
N 2340 -570 2340 -380 {lab=o3}
N 2340 -380 2340 -190 {lab=o3}
N 2340 -380 2560 -380 {lab=o3}
C {lab_wire.sym} 2470 -380 0 0 {name=l22 lab=o3}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -600 0 0 {name=M7
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {driver: a flop input
and the wire to
the logic} 2620 -810 0 0 0.25 0.25 {}
N 2640 -630 2640 -700 {lab=vdd}
N 2640 -600 2730 -600 {lab=vdd}
C {lab_pin.sym} 2730 -600 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -160 0 0 {name=M8
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {its pull-down} 2620 -20 0 0 0.25 0.25 {}
N 2640 -130 2640 -40 {lab=vss}
N 2640 -160 2730 -160 {lab=vss}
C {lab_pin.sym} 2730 -160 0 1 {name=l24 lab=vss}
N 2600 -600 2560 -600 {lab=o3}
N 2560 -600 2560 -380 {lab=o3}
N 2560 -380 2560 -160 {lab=o3}
N 2560 -160 2600 -160 {lab=o3}
N 2640 -570 2640 -380 {lab=out}
N 2640 -380 2640 -190 {lab=out}
N 2640 -380 2740 -380 {lab=out}
