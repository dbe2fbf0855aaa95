v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_core: PMOS input pair, Cf = Cinj = 100 fF (2 x 50 fF MIM units each), continuous reset MF with its replica, power-up switch} 0 -200 0 0 0.5 0.5 {}
T {Drafted by tools/mksch.tcl from csa_core.cell; edit that file, then run make.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcal_sw}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vgf}
C {ipin.sym} -400 200 0 0 {name=p6 lab=prst}
C {iopin.sym} -400 240 0 0 {name=p7 lab=tail}
C {iopin.sym} -400 280 0 0 {name=p8 lab=fold_p}
C {iopin.sym} -400 320 0 0 {name=p9 lab=fold_n}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=120
L=0.5
nf=12}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l1 lab=fold_p}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=vdd}
T {20 uA: gm 310 to 410 uS over corners (>= 250 uS at 85 C), moderate inversion; 60 um2 gate: pair 1/f bound within 60 e-; Cgg 0.23 pF adds to Ctot} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2
W=120
L=0.5
nf=12}
C {lab_pin.sym} 720.0 30.0 0 1 {name=l5 lab=fold_n}
C {lab_pin.sym} 680.0 0.0 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 720.0 -30.0 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 720.0 0.0 0 1 {name=l8 lab=vdd}
T {M1's twin on vref: equal gm and equal 1/f area} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CF1
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1}
C {lab_pin.sym} 1400.0 -30.0 0 1 {name=l9 lab=in}
C {lab_pin.sym} 1400.0 30.0 0 1 {name=l10 lab=out}
T {50.0 fF unit at tt by a one-device .ac run of the kit model (benches/mim_unit.sp); Cf = two units = 100 fF: 10 mV/fC} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CF2
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1}
C {lab_pin.sym} 2100.0 -30.0 0 1 {name=l11 lab=in}
C {lab_pin.sym} 2100.0 30.0 0 1 {name=l12 lab=out}
T {second 50 fF unit of Cf} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CI1
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1}
C {lab_pin.sym} 0.0 370.0 0 1 {name=l13 lab=in}
C {lab_pin.sym} 0.0 430.0 0 1 {name=l14 lab=vcal_sw}
T {50 fF unit of Cinj, same shape as Cf's: 40 fC = 100 fF x 400 mV} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CI2
W=4.85
L=4.85
MF=1
model=cap_mim_m3_1}
C {lab_pin.sym} 700.0 370.0 0 1 {name=l15 lab=in}
C {lab_pin.sym} 700.0 430.0 0 1 {name=l16 lab=vcal_sw}
T {second 50 fF unit of Cinj} 640 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MF
W=0.42
L=1
nf=1}
C {lab_pin.sym} 1420.0 370.0 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1380.0 400.0 0 0 {name=l18 lab=vgf}
C {lab_pin.sym} 1420.0 430.0 0 1 {name=l19 lab=in}
C {lab_pin.sym} 1420.0 400.0 0 1 {name=l20 lab=vss}
T {W/L = 0.42, 1/100 of MFR: I0 200 pA at tt; the undershoot after a pulse grows with I0 less the leakage; L = 1 keeps MFR small} 1340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MFR
W=42
L=1
nf=4}
C {lab_pin.sym} 2120.0 370.0 0 1 {name=l21 lab=vgf}
C {lab_pin.sym} 2080.0 400.0 0 0 {name=l22 lab=vgf}
C {lab_pin.sym} 2120.0 430.0 0 1 {name=l23 lab=vref}
C {lab_pin.sym} 2120.0 400.0 0 1 {name=l24 lab=vss}
T {W/L = 42, 100 x MF: converts the bias current (14 to 33 nA over corners) into MF's gate voltage, so I0 is 135 to 330 pA, above the 100 pA leakage; same L and source node as MF, so I0 tracks; its 0.36 pF gate charges within about 25 us of power-up} 2040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MRST
W=0.42
L=0.15
nf=1}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l25 lab=out}
C {lab_pin.sym} -20.0 800.0 0 0 {name=l26 lab=prst}
C {lab_pin.sym} 20.0 830.0 0 1 {name=l27 lab=in}
C {lab_pin.sym} 20.0 800.0 0 1 {name=l28 lab=vss}
T {minimum device: discharges Cf at power-up; off it sees Vgs = -0.35 V, so it leaks nothing} -60 850 0 0 0.2 0.2 {}
