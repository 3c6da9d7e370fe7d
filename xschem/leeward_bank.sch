v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output mirror bank} -3860 -700 0 0 0.6 0.6 {}

T {filter bypass} -3620 -580 0 0 0.4 0.4 {}
T {gp filter} -2460 -580 0 0 0.4 0.4 {}
T {vgn filter} -1260 -580 0 0 0.4 0.4 {}
T {cascode line decoupling} -380 -580 0 0 0.4 0.4 {}
T {vcp generator} 330 -580 0 0 0.4 0.4 {}
T {vcn generator} 730 -580 0 0 0.4 0.4 {}
T {start-up} 1130 -580 0 0 0.4 0.4 {}
T {power-down inverter} 2470 -580 0 0 0.4 0.4 {}
T {power-down clamps} 2830 -580 0 0 0.4 0.4 {}
T {PMOS reference and NMOS feed} 3850 -580 0 0 0.4 0.4 {}
T {PMOS outputs} 4490 -580 0 0 0.4 0.4 {}
T {NMOS reference} 4170 340 0 0 0.4 0.4 {}
T {NMOS outputs} 4490 340 0 0 0.4 0.4 {}

C {iopin.sym} -3860 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -3860 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -3860 -60 0 0 {name=p3 lab=pd}
C {ipin.sym} -3860 0 0 0 {name=p14 lab=vbn}
C {iopin.sym} -3860 -120 0 1 {name=p4 lab=gp}
C {iopin.sym} 6060 -200 0 0 {name=p5 lab=rtop}
C {iopin.sym} 6060 -160 0 0 {name=p6 lab=src0}
C {iopin.sym} 6060 -120 0 0 {name=p7 lab=src1}
C {iopin.sym} 6060 -80 0 0 {name=p8 lab=src2}
C {iopin.sym} 6060 -40 0 0 {name=p9 lab=src3}
C {iopin.sym} 6060 0 0 0 {name=p10 lab=snk0}
C {iopin.sym} 6060 40 0 0 {name=p11 lab=snk1}
C {iopin.sym} 6060 80 0 0 {name=p12 lab=snk2}
C {iopin.sym} 6060 120 0 0 {name=p13 lab=snk3}

N -3860 -480 5900 -480 {lab=vdd}
N -3860 300 5900 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=MPR model=pfet_01v8 W=32 L=6 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 spiceprefix=X}
N 420 -410 420 -480 {lab=vdd}
N 380 -380 340 -380 {lab=gp}
C {lab_pin.sym} 340 -380 0 0 {name=l1 lab=gp}
N 420 -380 460 -380 {lab=vdd}
C {lab_pin.sym} 460 -380 0 1 {name=l2 lab=vdd}
N 420 -350 420 -270 {lab=pr}
C {lab_wire.sym} 420 -310 0 0 {name=l3 lab=pr}
T {triode replica, 2x the
width 2.5 uA needs} 440 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 0 {name=MPCR model=pfet_01v8_lvt W=0.8 L=1 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 spiceprefix=X}
N 420 -240 460 -240 {lab=vdd}
C {lab_pin.sym} 460 -240 0 1 {name=l4 lab=vdd}
N 380 -240 340 -240 {lab=vcp}
N 340 -240 340 -180 {lab=vcp}
N 340 -180 420 -180 {lab=vcp}
N 420 -210 420 -180 {lab=vcp}
N 420 -180 420 30 {lab=vcp}
C {lab_wire.sym} 420 -60 0 0 {name=l5 lab=vcp}
T {dense diode sets
VSD(MP) near 0.3 V} 440 -208 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MNCB model=nfet_01v8 W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 spiceprefix=X}
N 380 60 340 60 {lab=vcn}
C {lab_pin.sym} 340 60 0 0 {name=l6 lab=vcn}
N 420 60 460 60 {lab=vss}
C {lab_pin.sym} 460 60 0 1 {name=l7 lab=vss}
N 420 90 420 170 {lab=nb}
C {lab_wire.sym} 420 130 0 0 {name=l8 lab=nb}
T {quarter cascode} 440 92 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNB model=nfet_01v8 W=7.5 L=9 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.0386667 nrs=0.0386667 sa=0 sb=0 sd=0 spiceprefix=X}
N 380 200 340 200 {lab=vgn}
C {lab_pin.sym} 340 200 0 0 {name=l9 lab=vgn}
N 420 200 460 200 {lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l10 lab=vss}
N 420 230 420 300 {lab=vss}
T {quarter unit, 2.5 uA} 440 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -380 0 0 {name=MPB model=pfet_01v8 W=16 L=6 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 spiceprefix=X}
N 820 -410 820 -480 {lab=vdd}
N 780 -380 740 -380 {lab=gp}
C {lab_pin.sym} 740 -380 0 0 {name=l11 lab=gp}
N 820 -380 860 -380 {lab=vdd}
C {lab_pin.sym} 860 -380 0 1 {name=l12 lab=vdd}
N 820 -350 820 -270 {lab=pb}
C {lab_wire.sym} 820 -310 0 0 {name=l13 lab=pb}
T {quarter unit, 2.5 uA} 840 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -240 0 0 {name=MPCB model=pfet_01v8_lvt W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 spiceprefix=X}
N 780 -240 740 -240 {lab=vcp}
C {lab_pin.sym} 740 -240 0 0 {name=l14 lab=vcp}
N 820 -240 860 -240 {lab=vdd}
C {lab_pin.sym} 860 -240 0 1 {name=l15 lab=vdd}
N 820 -210 820 -20 {lab=vcn}
N 820 -20 820 30 {lab=vcn}
C {lab_wire.sym} 820 -100 0 0 {name=l16 lab=vcn}
T {quarter cascode} 840 -208 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MNCR model=nfet_01v8 W=0.5 L=2 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 spiceprefix=X}
N 780 60 740 60 {lab=vcn}
N 740 60 740 -20 {lab=vcn}
N 740 -20 820 -20 {lab=vcn}
N 820 60 860 60 {lab=vss}
C {lab_pin.sym} 860 60 0 1 {name=l17 lab=vss}
N 820 90 820 170 {lab=nr}
C {lab_wire.sym} 820 130 0 0 {name=l18 lab=nr}
T {dense diode sets
VDS(MN) near 0.25 V} 840 92 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNR model=nfet_01v8 W=15 L=9 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.0193333 nrs=0.0193333 sa=0 sb=0 sd=0 spiceprefix=X}
N 780 200 740 200 {lab=vgn}
C {lab_pin.sym} 740 200 0 0 {name=l19 lab=vgn}
N 820 200 860 200 {lab=vss}
C {lab_pin.sym} 860 200 0 1 {name=l20 lab=vss}
N 820 230 820 300 {lab=vss}
T {triode replica, 2x the
width 2.5 uA needs} 840 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=MPS model=pfet_01v8 W=3.2 L=6 nf=1 mult=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=0 sb=0 sd=0 spiceprefix=X}
N 1220 -410 1220 -480 {lab=vdd}
N 1180 -380 1140 -380 {lab=gp}
C {lab_pin.sym} 1140 -380 0 0 {name=l21 lab=gp}
N 1220 -380 1260 -380 {lab=vdd}
C {lab_pin.sym} 1260 -380 0 1 {name=l22 lab=vdd}
N 1220 -350 1220 -270 {lab=ps}
C {lab_wire.sym} 1220 -310 0 0 {name=l23 lab=ps}
T {sense replica, 0.5 uA} 1240 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -240 0 0 {name=MPCS model=pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
N 1180 -240 1140 -240 {lab=vcp}
C {lab_pin.sym} 1140 -240 0 0 {name=l24 lab=vcp}
N 1220 -240 1260 -240 {lab=vdd}
C {lab_pin.sym} 1260 -240 0 1 {name=l25 lab=vdd}
N 1220 -210 1220 100 {lab=sense}
N 1220 100 1220 170 {lab=sense}
C {lab_wire.sym} 1220 -60 0 0 {name=l26 lab=sense}
T {sense cascode} 1240 -208 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNS model=nfet_01v8 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N 1180 200 1140 200 {lab=sense}
N 1140 200 1140 100 {lab=sense}
N 1140 100 1220 100 {lab=sense}
N 1220 200 1260 200 {lab=vss}
C {lab_pin.sym} 1260 200 0 1 {name=l27 lab=vss}
N 1220 230 1220 300 {lab=vss}
T {sense diode} 1240 232 0 0 0.25 0.25 {}
N 1220 100 1540 100 {lab=sense}
N 1540 100 1540 200 {lab=sense}
N 1540 200 1580 200 {lab=sense}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -380 0 0 {name=MPI model=pfet_01v8 W=0.42 L=7.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N 1620 -410 1620 -480 {lab=vdd}
N 1580 -380 1540 -380 {lab=gp}
C {lab_pin.sym} 1540 -380 0 0 {name=l28 lab=gp}
N 1620 -380 1660 -380 {lab=vdd}
C {lab_pin.sym} 1660 -380 0 1 {name=l29 lab=vdd}
N 1620 -350 1620 120 {lab=st}
N 1620 120 1620 170 {lab=st}
C {lab_wire.sym} 1620 -100 0 0 {name=l30 lab=st}
T {weak pull-up, gp copy near 0.1 uA,
longer than a unit at minimum W} 1640 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNI model=nfet_01v8 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N 1620 200 1660 200 {lab=vss}
C {lab_pin.sym} 1660 200 0 1 {name=l31 lab=vss}
N 1620 230 1620 300 {lab=vss}
T {strong pull-down} 1640 232 0 0 0.25 0.25 {}
N 1620 120 1920 120 {lab=st}
N 1920 120 1920 170 {lab=st}
N 1920 120 2140 120 {lab=st}
N 2140 120 2140 200 {lab=st}
N 2140 200 2180 200 {lab=st}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MNP model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N 1880 200 1840 200 {lab=pd}
C {lab_pin.sym} 1840 200 0 0 {name=l32 lab=pd}
N 1920 200 1960 200 {lab=vss}
C {lab_pin.sym} 1960 200 0 1 {name=l33 lab=vss}
N 1920 230 1920 300 {lab=vss}
T {start-up off in
power-down} 1940 232 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MSU model=nfet_01v8 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N 2220 200 2260 200 {lab=vss}
C {lab_pin.sym} 2260 200 0 1 {name=l34 lab=vss}
N 2220 230 2220 300 {lab=vss}
N 2220 170 2220 100 {lab=vcp}
C {lab_pin.sym} 2220 100 0 1 {name=l35 lab=vcp}
T {start-up, pulls vcp
while no current} 2240 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 2600 -380 0 0 {name=MIP model=pfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N 2620 -410 2620 -480 {lab=vdd}
N 2620 -380 2660 -380 {lab=vdd}
C {lab_pin.sym} 2660 -380 0 1 {name=l36 lab=vdd}
N 2580 -380 2540 -380 {lab=pd}
N 2540 -380 2540 -60 {lab=pd}
N 2540 -60 2540 200 {lab=pd}
N 2540 200 2580 200 {lab=pd}
N 2540 -60 2500 -60 {lab=pd}
C {lab_pin.sym} 2500 -60 0 0 {name=l37 lab=pd}
N 2620 -350 2620 -60 {lab=pdb}
N 2620 -60 2620 170 {lab=pdb}
N 2620 -60 2680 -60 {lab=pdb}
C {lab_pin.sym} 2680 -60 0 1 {name=l38 lab=pdb}
T {pd inverter} 2640 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MIN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N 2620 200 2660 200 {lab=vss}
C {lab_pin.sym} 2660 200 0 1 {name=l39 lab=vss}
N 2620 230 2620 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2900 -380 0 0 {name=MKG model=pfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N 2920 -410 2920 -480 {lab=vdd}
N 2880 -380 2840 -380 {lab=pdb}
C {lab_pin.sym} 2840 -380 0 0 {name=l40 lab=pdb}
N 2920 -380 2960 -380 {lab=vdd}
C {lab_pin.sym} 2960 -380 0 1 {name=l41 lab=vdd}
N 2920 -350 2920 -300 {lab=gp}
C {lab_pin.sym} 2920 -300 0 1 {name=l42 lab=gp}
T {gp to vdd} 2940 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -380 0 0 {name=MKC model=pfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N 3220 -410 3220 -480 {lab=vdd}
N 3180 -380 3140 -380 {lab=pdb}
C {lab_pin.sym} 3140 -380 0 0 {name=l43 lab=pdb}
N 3220 -380 3260 -380 {lab=vdd}
C {lab_pin.sym} 3260 -380 0 1 {name=l44 lab=vdd}
N 3220 -350 3220 -300 {lab=vcp}
C {lab_pin.sym} 3220 -300 0 1 {name=l45 lab=vcp}
T {vcp to vdd} 3240 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=MKN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N 2880 200 2840 200 {lab=pd}
C {lab_pin.sym} 2840 200 0 0 {name=l46 lab=pd}
N 2920 200 2960 200 {lab=vss}
C {lab_pin.sym} 2960 200 0 1 {name=l47 lab=vss}
N 2920 230 2920 300 {lab=vss}
N 2920 170 2920 120 {lab=vgn}
C {lab_pin.sym} 2920 120 0 1 {name=l48 lab=vgn}
T {vgn to vss} 2940 232 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MKM model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N 3180 200 3140 200 {lab=pd}
C {lab_pin.sym} 3140 200 0 0 {name=l49 lab=pd}
N 3220 200 3260 200 {lab=vss}
C {lab_pin.sym} 3260 200 0 1 {name=l50 lab=vss}
N 3220 230 3220 300 {lab=vss}
N 3220 170 3220 120 {lab=vcn}
C {lab_pin.sym} 3220 120 0 1 {name=l51 lab=vcn}
T {vcn to vss} 3240 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 3600 -380 0 0 {name=MPD0 model=pfet_01v8 W=64 L=6 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 spiceprefix=X}
N 3620 -410 3620 -480 {lab=vdd}
N 3620 -380 3660 -380 {lab=vdd}
C {lab_pin.sym} 3660 -380 0 1 {name=l52 lab=vdd}
N 3620 -350 3620 -330 {lab=vdd}
N 3620 -330 3540 -330 {lab=vdd}
N 3540 -330 3540 -480 {lab=vdd}
N 3580 -380 3540 -380 {lab=vdd}
T {dummy} 3640 -348 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 3920 -380 0 0 {name=MP0 model=pfet_01v8 W=64 L=6 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 spiceprefix=X}
N 3940 -410 3940 -480 {lab=vdd}
N 3900 -380 3860 -380 {lab=gp}
C {lab_pin.sym} 3860 -380 0 0 {name=l53 lab=gp}
N 3940 -380 3980 -380 {lab=vdd}
C {lab_pin.sym} 3980 -380 0 1 {name=l54 lab=vdd}
N 3940 -350 3940 -270 {lab=p0}
C {lab_wire.sym} 3940 -310 0 0 {name=l55 lab=p0}
T {unit, 384 um2, long so gm/I
is near 11 and sigma 0.32%} 3960 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 -240 0 0 {name=MPC0 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
N 3900 -240 3860 -240 {lab=vcp}
C {lab_pin.sym} 3860 -240 0 0 {name=l56 lab=vcp}
N 3940 -240 3980 -240 {lab=vdd}
C {lab_pin.sym} 3980 -240 0 1 {name=l57 lab=vdd}
N 3940 -210 3940 -150 {lab=rtop}
C {lab_pin.sym} 3940 -150 0 1 {name=l58 lab=rtop}
T {LVT cascode, low VSG
for headroom} 3960 -208 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 4240 -380 0 0 {name=MP5 model=pfet_01v8 W=64 L=6 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 spiceprefix=X}
N 4260 -410 4260 -480 {lab=vdd}
N 4220 -380 4180 -380 {lab=gp}
C {lab_pin.sym} 4180 -380 0 0 {name=l59 lab=gp}
N 4260 -380 4300 -380 {lab=vdd}
C {lab_pin.sym} 4300 -380 0 1 {name=l60 lab=vdd}
N 4260 -350 4260 -270 {lab=p5}
C {lab_wire.sym} 4260 -310 0 0 {name=l61 lab=p5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4240 -240 0 0 {name=MPC5 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
N 4220 -240 4180 -240 {lab=vcp}
C {lab_pin.sym} 4180 -240 0 0 {name=l62 lab=vcp}
N 4260 -240 4300 -240 {lab=vdd}
C {lab_pin.sym} 4300 -240 0 1 {name=l63 lab=vdd}
N 4260 -210 4260 -40 {lab=vgn}
N 4260 -40 4260 30 {lab=vgn}
N 4120 -40 4260 -40 {lab=vgn}
N 4120 -40 4120 200 {lab=vgn}
N 4120 200 4220 200 {lab=vgn}
C {lab_wire.sym} 4190 -40 0 0 {name=l64 lab=vgn}
C {sky130_fd_pr/nfet_01v8.sym} 4240 60 0 0 {name=MNC0 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 4220 60 4180 60 {lab=vcn}
C {lab_pin.sym} 4180 60 0 0 {name=l65 lab=vcn}
N 4260 60 4300 60 {lab=vss}
C {lab_pin.sym} 4300 60 0 1 {name=l66 lab=vss}
N 4260 90 4260 170 {lab=n0}
C {lab_wire.sym} 4260 130 0 0 {name=l67 lab=n0}
T {cascode} 4280 92 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4240 200 0 0 {name=MN0 model=nfet_01v8 W=30 L=9 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
N 4260 200 4300 200 {lab=vss}
C {lab_pin.sym} 4300 200 0 1 {name=l68 lab=vss}
N 4260 230 4260 300 {lab=vss}
T {unit, 270 um2 for 0.25% sigma,
4 fingers to interleave in pairs} 4280 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} 3920 200 0 0 {name=MND0 model=nfet_01v8 W=30 L=9 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
N 3940 230 3940 300 {lab=vss}
N 3940 200 3980 200 {lab=vss}
C {lab_pin.sym} 3980 200 0 1 {name=l69 lab=vss}
N 3940 170 3940 150 {lab=vss}
N 3940 150 3860 150 {lab=vss}
N 3860 150 3860 300 {lab=vss}
N 3900 200 3860 200 {lab=vss}
T {dummy} 3960 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 4560 -380 0 0 {name=MP1 model=pfet_01v8 W=64 L=6 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 spiceprefix=X}
N 4580 -410 4580 -480 {lab=vdd}
N 4540 -380 4500 -380 {lab=gpf}
C {lab_pin.sym} 4500 -380 0 0 {name=l70 lab=gpf}
N 4580 -380 4620 -380 {lab=vdd}
C {lab_pin.sym} 4620 -380 0 1 {name=l71 lab=vdd}
N 4580 -350 4580 -270 {lab=p1}
C {lab_wire.sym} 4580 -310 0 0 {name=l72 lab=p1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 -240 0 0 {name=MPC1 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
N 4540 -240 4500 -240 {lab=vcp}
C {lab_pin.sym} 4500 -240 0 0 {name=l73 lab=vcp}
N 4580 -240 4620 -240 {lab=vdd}
C {lab_pin.sym} 4620 -240 0 1 {name=l74 lab=vdd}
N 4580 -210 4580 -150 {lab=src0}
C {lab_pin.sym} 4580 -150 0 1 {name=l75 lab=src0}
C {sky130_fd_pr/nfet_01v8.sym} 4560 60 0 0 {name=MNC1 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 4540 60 4500 60 {lab=vcn}
C {lab_pin.sym} 4500 60 0 0 {name=l76 lab=vcn}
N 4580 60 4620 60 {lab=vss}
C {lab_pin.sym} 4620 60 0 1 {name=l77 lab=vss}
N 4580 30 4580 -20 {lab=snk0}
C {lab_pin.sym} 4580 -20 0 1 {name=l78 lab=snk0}
N 4580 90 4580 170 {lab=n1}
C {lab_wire.sym} 4580 130 0 0 {name=l79 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 4560 200 0 0 {name=MN1 model=nfet_01v8 W=30 L=9 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
N 4540 200 4500 200 {lab=vgnf}
C {lab_pin.sym} 4500 200 0 0 {name=l80 lab=vgnf}
N 4580 200 4620 200 {lab=vss}
C {lab_pin.sym} 4620 200 0 1 {name=l81 lab=vss}
N 4580 230 4580 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 4880 -380 0 0 {name=MP2 model=pfet_01v8 W=64 L=6 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 spiceprefix=X}
N 4900 -410 4900 -480 {lab=vdd}
N 4860 -380 4820 -380 {lab=gpf}
C {lab_pin.sym} 4820 -380 0 0 {name=l82 lab=gpf}
N 4900 -380 4940 -380 {lab=vdd}
C {lab_pin.sym} 4940 -380 0 1 {name=l83 lab=vdd}
N 4900 -350 4900 -270 {lab=p2}
C {lab_wire.sym} 4900 -310 0 0 {name=l84 lab=p2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4880 -240 0 0 {name=MPC2 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
N 4860 -240 4820 -240 {lab=vcp}
C {lab_pin.sym} 4820 -240 0 0 {name=l85 lab=vcp}
N 4900 -240 4940 -240 {lab=vdd}
C {lab_pin.sym} 4940 -240 0 1 {name=l86 lab=vdd}
N 4900 -210 4900 -150 {lab=src1}
C {lab_pin.sym} 4900 -150 0 1 {name=l87 lab=src1}
C {sky130_fd_pr/nfet_01v8.sym} 4880 60 0 0 {name=MNC2 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 4860 60 4820 60 {lab=vcn}
C {lab_pin.sym} 4820 60 0 0 {name=l88 lab=vcn}
N 4900 60 4940 60 {lab=vss}
C {lab_pin.sym} 4940 60 0 1 {name=l89 lab=vss}
N 4900 30 4900 -20 {lab=snk1}
C {lab_pin.sym} 4900 -20 0 1 {name=l90 lab=snk1}
N 4900 90 4900 170 {lab=n2}
C {lab_wire.sym} 4900 130 0 0 {name=l91 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 4880 200 0 0 {name=MN2 model=nfet_01v8 W=30 L=9 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
N 4860 200 4820 200 {lab=vgnf}
C {lab_pin.sym} 4820 200 0 0 {name=l92 lab=vgnf}
N 4900 200 4940 200 {lab=vss}
C {lab_pin.sym} 4940 200 0 1 {name=l93 lab=vss}
N 4900 230 4900 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 5200 -380 0 0 {name=MP3 model=pfet_01v8 W=64 L=6 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 spiceprefix=X}
N 5220 -410 5220 -480 {lab=vdd}
N 5180 -380 5140 -380 {lab=gpf}
C {lab_pin.sym} 5140 -380 0 0 {name=l94 lab=gpf}
N 5220 -380 5260 -380 {lab=vdd}
C {lab_pin.sym} 5260 -380 0 1 {name=l95 lab=vdd}
N 5220 -350 5220 -270 {lab=p3}
C {lab_wire.sym} 5220 -310 0 0 {name=l96 lab=p3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 -240 0 0 {name=MPC3 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
N 5180 -240 5140 -240 {lab=vcp}
C {lab_pin.sym} 5140 -240 0 0 {name=l97 lab=vcp}
N 5220 -240 5260 -240 {lab=vdd}
C {lab_pin.sym} 5260 -240 0 1 {name=l98 lab=vdd}
N 5220 -210 5220 -150 {lab=src2}
C {lab_pin.sym} 5220 -150 0 1 {name=l99 lab=src2}
C {sky130_fd_pr/nfet_01v8.sym} 5200 60 0 0 {name=MNC3 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 5180 60 5140 60 {lab=vcn}
C {lab_pin.sym} 5140 60 0 0 {name=l100 lab=vcn}
N 5220 60 5260 60 {lab=vss}
C {lab_pin.sym} 5260 60 0 1 {name=l101 lab=vss}
N 5220 30 5220 -20 {lab=snk2}
C {lab_pin.sym} 5220 -20 0 1 {name=l102 lab=snk2}
N 5220 90 5220 170 {lab=n3}
C {lab_wire.sym} 5220 130 0 0 {name=l103 lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 5200 200 0 0 {name=MN3 model=nfet_01v8 W=30 L=9 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
N 5180 200 5140 200 {lab=vgnf}
C {lab_pin.sym} 5140 200 0 0 {name=l104 lab=vgnf}
N 5220 200 5260 200 {lab=vss}
C {lab_pin.sym} 5260 200 0 1 {name=l105 lab=vss}
N 5220 230 5220 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 5520 -380 0 0 {name=MP4 model=pfet_01v8 W=64 L=6 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 spiceprefix=X}
N 5540 -410 5540 -480 {lab=vdd}
N 5500 -380 5460 -380 {lab=gpf}
C {lab_pin.sym} 5460 -380 0 0 {name=l106 lab=gpf}
N 5540 -380 5580 -380 {lab=vdd}
C {lab_pin.sym} 5580 -380 0 1 {name=l107 lab=vdd}
N 5540 -350 5540 -270 {lab=p4}
C {lab_wire.sym} 5540 -310 0 0 {name=l108 lab=p4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5520 -240 0 0 {name=MPC4 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
N 5500 -240 5460 -240 {lab=vcp}
C {lab_pin.sym} 5460 -240 0 0 {name=l109 lab=vcp}
N 5540 -240 5580 -240 {lab=vdd}
C {lab_pin.sym} 5580 -240 0 1 {name=l110 lab=vdd}
N 5540 -210 5540 -150 {lab=src3}
C {lab_pin.sym} 5540 -150 0 1 {name=l111 lab=src3}
C {sky130_fd_pr/nfet_01v8.sym} 5520 60 0 0 {name=MNC4 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 5500 60 5460 60 {lab=vcn}
C {lab_pin.sym} 5460 60 0 0 {name=l112 lab=vcn}
N 5540 60 5580 60 {lab=vss}
C {lab_pin.sym} 5580 60 0 1 {name=l113 lab=vss}
N 5540 30 5540 -20 {lab=snk3}
C {lab_pin.sym} 5540 -20 0 1 {name=l114 lab=snk3}
N 5540 90 5540 170 {lab=n4}
C {lab_wire.sym} 5540 130 0 0 {name=l115 lab=n4}
C {sky130_fd_pr/nfet_01v8.sym} 5520 200 0 0 {name=MN4 model=nfet_01v8 W=30 L=9 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
N 5500 200 5460 200 {lab=vgnf}
C {lab_pin.sym} 5460 200 0 0 {name=l116 lab=vgnf}
N 5540 200 5580 200 {lab=vss}
C {lab_pin.sym} 5580 200 0 1 {name=l117 lab=vss}
N 5540 230 5540 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 5840 -380 0 0 {name=MPD1 model=pfet_01v8 W=64 L=6 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 spiceprefix=X}
N 5860 -410 5860 -480 {lab=vdd}
N 5860 -380 5900 -380 {lab=vdd}
C {lab_pin.sym} 5900 -380 0 1 {name=l118 lab=vdd}
N 5860 -350 5860 -330 {lab=vdd}
N 5860 -330 5780 -330 {lab=vdd}
N 5780 -330 5780 -480 {lab=vdd}
N 5820 -380 5780 -380 {lab=vdd}
T {dummy} 5880 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5840 200 0 0 {name=MND1 model=nfet_01v8 W=30 L=9 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
N 5860 230 5860 300 {lab=vss}
N 5860 200 5900 200 {lab=vss}
C {lab_pin.sym} 5900 200 0 1 {name=l119 lab=vss}
N 5860 170 5860 150 {lab=vss}
N 5860 150 5780 150 {lab=vss}
N 5780 150 5780 300 {lab=vss}
N 5820 200 5780 200 {lab=vss}
T {dummy} 5880 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} -3620 -380 0 0 {name=MSTP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3600 -410 -3600 -480 {lab=vdd}
N -3600 -380 -3560 -380 {lab=vdd}
C {lab_pin.sym} -3560 -380 0 1 {name=l152 lab=vdd}
N -3600 -350 -3600 -300 {lab=stb}
N -3600 -300 -3600 170 {lab=stb}
C {lab_wire.sym} -3600 -100 0 0 {name=l153 lab=stb}
C {sky130_fd_pr/nfet_01v8.sym} -3620 200 0 0 {name=MSTN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3600 200 -3560 200 {lab=vss}
C {lab_pin.sym} -3560 200 0 1 {name=l154 lab=vss}
N -3600 230 -3600 300 {lab=vss}
N -3640 -380 -3680 -380 {lab=st}
N -3680 -380 -3680 -240 {lab=st}
N -3680 -240 -3680 200 {lab=st}
N -3680 200 -3640 200 {lab=st}
N -3680 -240 -3720 -240 {lab=st}
C {lab_pin.sym} -3720 -240 0 0 {name=l155 lab=st}
T {st inverter,
minimum size} -3580 232 0 0 0.25 0.25 {}
N -3600 -300 -3480 -300 {lab=stb}
N -3480 -300 -3480 -380 {lab=stb}
N -3480 -380 -3440 -380 {lab=stb}

C {sky130_fd_pr/pfet_01v8.sym} -3420 -380 0 0 {name=MBYS model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3400 -410 -3400 -480 {lab=vdd}
N -3400 -380 -3360 -380 {lab=vdd}
C {lab_pin.sym} -3360 -380 0 1 {name=l156 lab=vdd}
N -3400 -350 -3400 -280 {lab=hold}
N -3400 -280 -3180 -280 {lab=hold}
T {minimum, sets hold
while start-up runs} -3380 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -3200 -380 0 0 {name=MBYD model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3180 -410 -3180 -480 {lab=vdd}
N -3220 -380 -3260 -380 {lab=pdb}
C {lab_pin.sym} -3260 -380 0 0 {name=l157 lab=pdb}
N -3180 -380 -3140 -380 {lab=vdd}
C {lab_pin.sym} -3140 -380 0 1 {name=l158 lab=vdd}
N -3180 -350 -3180 -280 {lab=hold}
N -3180 -280 -3180 -110 {lab=hold}
T {minimum, sets hold
in power-down} -3160 -348 0 0 0.25 0.25 {}
N -3180 -280 -2980 -280 {lab=hold}
N -2980 -280 -2800 -280 {lab=hold}
C {lab_wire.sym} -3080 -280 0 0 {name=l159 lab=hold}

C {sky130_fd_pr/nfet_01v8.sym} -3200 -80 0 0 {name=MBYR0 model=nfet_01v8 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3180 -80 -3140 -80 {lab=vss}
C {lab_pin.sym} -3140 -80 0 1 {name=l160 lab=vss}
N -3220 -80 -3300 -80 {lab=vgn}
C {lab_pin.sym} -3300 -80 0 0 {name=l177 lab=vgn}
T {release starts once
loop current flows} -3160 -48 0 0 0.25 0.25 {}
N -3180 -50 -3180 30 {lab=by1}
C {lab_wire.sym} -3180 -10 0 0 {name=l161 lab=by1}
C {sky130_fd_pr/nfet_01v8.sym} -3200 60 0 0 {name=MBYR1 model=nfet_01v8 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3180 60 -3140 60 {lab=vss}
C {lab_pin.sym} -3140 60 0 1 {name=l162 lab=vss}
N -3180 90 -3180 170 {lab=by2}
C {lab_wire.sym} -3180 130 0 0 {name=l163 lab=by2}
T {L=8 on vbn, sets a
release near 0.1 uA} -3160 92 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -3200 200 0 0 {name=MBYR2 model=nfet_01v8 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3180 200 -3140 200 {lab=vss}
C {lab_pin.sym} -3140 200 0 1 {name=l164 lab=vss}
N -3180 230 -3180 300 {lab=vss}
N -3220 60 -3260 60 {lab=vbn}
N -3220 200 -3260 200 {lab=vbn}
N -3260 60 -3260 200 {lab=vbn}
N -3260 60 -3300 60 {lab=vbn}
C {lab_pin.sym} -3300 60 0 0 {name=l165 lab=vbn}

C {sky130_fd_pr/pfet_01v8.sym} -2960 -380 0 0 {name=MCBY model=pfet_01v8 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X}
N -2940 -410 -2940 -480 {lab=vdd}
N -2940 -350 -2940 -330 {lab=vdd}
N -2940 -330 -2850 -330 {lab=vdd}
N -2850 -330 -2850 -380 {lab=vdd}
N -2850 -380 -2850 -480 {lab=vdd}
N -2940 -380 -2850 -380 {lab=vdd}
N -2980 -380 -2980 -280 {lab=hold}
T {about 0.5 pF to vdd,
closes the bypass
on a supply ramp} -2970 -262 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} -2780 -380 0 0 {name=MBIP model=pfet_01v8 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -2760 -410 -2760 -480 {lab=vdd}
N -2760 -380 -2720 -380 {lab=vdd}
C {lab_pin.sym} -2720 -380 0 1 {name=l166 lab=vdd}
N -2760 -350 -2760 -60 {lab=bypb}
N -2760 -60 -2760 170 {lab=bypb}
N -2760 -60 -2620 -60 {lab=bypb}
C {lab_wire.sym} -2690 -60 0 0 {name=l167 lab=bypb}
C {sky130_fd_pr/nfet_01v8.sym} -2780 200 0 0 {name=MBIN model=nfet_01v8 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -2760 200 -2720 200 {lab=vss}
C {lab_pin.sym} -2720 200 0 1 {name=l168 lab=vss}
N -2760 230 -2760 300 {lab=vss}
N -2800 -380 -2800 -280 {lab=hold}
N -2800 -280 -2800 200 {lab=hold}
T {long L, limits
crowbar while
hold moves} -2740 232 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} -2600 -380 0 0 {name=MBOP model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -2580 -410 -2580 -480 {lab=vdd}
N -2580 -380 -2540 -380 {lab=vdd}
C {lab_pin.sym} -2540 -380 0 1 {name=l178 lab=vdd}
N -2580 -350 -2580 -60 {lab=byp}
N -2580 -60 -2580 170 {lab=byp}
N -2580 -60 -2520 -60 {lab=byp}
C {lab_pin.sym} -2520 -60 0 1 {name=l179 lab=byp}
C {sky130_fd_pr/nfet_01v8.sym} -2600 200 0 0 {name=MBON model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -2580 200 -2540 200 {lab=vss}
C {lab_pin.sym} -2540 200 0 1 {name=l180 lab=vss}
N -2580 230 -2580 300 {lab=vss}
N -2620 -380 -2620 -60 {lab=bypb}
N -2620 -60 -2620 200 {lab=bypb}
T {minimum, drives
the NMOS halves
rail to rail} -2570 -300 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} -2040 140 0 0 {name=RF0 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2040 80 0 0 {name=RF1 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2040 20 0 0 {name=RF2 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2040 -40 0 0 {name=RF3 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2200 -40 2 0 {name=RF4 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2200 20 2 0 {name=RF5 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2200 80 2 0 {name=RF6 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2200 140 2 0 {name=RF7 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2400 140 0 0 {name=RF8 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2400 80 0 0 {name=RF9 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2400 20 0 0 {name=RF10 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2400 -40 0 0 {name=RF11 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {lab_wire.sym} -2040 110 0 0 {name=l120 lab=rf1}
C {lab_wire.sym} -2040 50 0 0 {name=l121 lab=rf2}
C {lab_wire.sym} -2040 -10 0 0 {name=l122 lab=rf3}
N -2040 -70 -2200 -70 {lab=rf4}
C {lab_wire.sym} -2120 -70 0 0 {name=l123 lab=rf4}
C {lab_wire.sym} -2200 -10 0 1 {name=l124 lab=rf5}
C {lab_wire.sym} -2200 50 0 1 {name=l125 lab=rf6}
C {lab_wire.sym} -2200 110 0 1 {name=l126 lab=rf7}
N -2200 170 -2200 200 {lab=rf8}
N -2200 200 -2400 200 {lab=rf8}
N -2400 200 -2400 170 {lab=rf8}
C {lab_wire.sym} -2300 200 0 0 {name=l169 lab=rf8}
C {lab_wire.sym} -2400 110 0 0 {name=l170 lab=rf9}
C {lab_wire.sym} -2400 50 0 0 {name=l171 lab=rf10}
C {lab_wire.sym} -2400 -10 0 0 {name=l172 lab=rf11}
N -2060 140 -2120 140 {lab=vss}
N -2060 80 -2120 80 {lab=vss}
N -2060 20 -2120 20 {lab=vss}
N -2060 -40 -2120 -40 {lab=vss}
N -2180 140 -2120 140 {lab=vss}
N -2180 80 -2120 80 {lab=vss}
N -2180 20 -2120 20 {lab=vss}
N -2180 -40 -2120 -40 {lab=vss}
N -2120 -40 -2120 20 {lab=vss}
N -2120 20 -2120 80 {lab=vss}
N -2120 80 -2120 140 {lab=vss}
N -2120 140 -2120 300 {lab=vss}
N -2420 140 -2460 140 {lab=vss}
N -2420 80 -2460 80 {lab=vss}
N -2420 20 -2460 20 {lab=vss}
N -2420 -40 -2460 -40 {lab=vss}
N -2460 -40 -2460 20 {lab=vss}
N -2460 20 -2460 80 {lab=vss}
N -2460 80 -2460 140 {lab=vss}
N -2460 140 -2460 300 {lab=vss}
N -2040 170 -2040 210 {lab=gp}
N -2040 210 -1820 210 {lab=gp}
N -1820 210 -1580 210 {lab=gp}
N -1580 210 -1520 210 {lab=gp}
C {lab_pin.sym} -1520 210 0 1 {name=l127 lab=gp}
N -2400 -70 -2400 -330 {lab=gpf}
N -2400 -330 -1920 -330 {lab=gpf}
N -1920 -330 -1820 -330 {lab=gpf}
N -1820 -330 -1580 -330 {lab=gpf}
N -1580 -330 -1440 -330 {lab=gpf}
N -1440 -330 -1340 -330 {lab=gpf}
C {lab_pin.sym} -1340 -330 0 1 {name=l128 lab=gpf}
T {about 300 kohm, filter near
55 kHz with MCF} -2380 236 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -1840 -60 2 1 {name=MBP model=nfet_01v8_lvt W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
N -1820 -90 -1820 -330 {lab=gpf}
N -1820 -30 -1820 210 {lab=gp}
N -1860 -60 -1900 -60 {lab=byp}
C {lab_pin.sym} -1900 -60 0 0 {name=l129 lab=byp}
N -1820 -60 -1780 -60 {lab=vss}
C {lab_pin.sym} -1780 -60 0 1 {name=l130 lab=vss}
T {LVT NMOS half, W=2,
passes gp near 0.37 V} -1800 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -60 0 0 {name=MBPP model=pfet_01v8 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
N -1580 -90 -1580 -330 {lab=gpf}
N -1580 -30 -1580 210 {lab=gp}
N -1620 -60 -1660 -60 {lab=bypb}
C {lab_pin.sym} -1660 -60 0 0 {name=l131 lab=bypb}
N -1580 -60 -1540 -60 {lab=vdd}
C {lab_pin.sym} -1540 -60 0 1 {name=l132 lab=vdd}
T {PMOS half, W=2,
passes gp near 0.94 V} -1560 0 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} -1860 -410 0 0 {name=MCF model=pfet_01v8 W=60 L=10 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 spiceprefix=X}
N -1840 -440 -1840 -480 {lab=vdd}
N -1840 -380 -1840 -360 {lab=vdd}
N -1840 -360 -1720 -360 {lab=vdd}
N -1720 -360 -1720 -480 {lab=vdd}
N -1840 -410 -1720 -410 {lab=vdd}
N -1880 -410 -1920 -410 {lab=gpf}
N -1920 -410 -1920 -330 {lab=gpf}
T {about 5 pF to vdd} -1700 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -1460 -410 0 0 {name=MKF model=pfet_01v8_hvt W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -1440 -440 -1440 -480 {lab=vdd}
N -1440 -380 -1440 -330 {lab=gpf}
N -1480 -410 -1520 -410 {lab=pdb}
C {lab_pin.sym} -1520 -410 0 0 {name=l133 lab=pdb}
N -1440 -410 -1400 -410 {lab=vdd}
C {lab_pin.sym} -1400 -410 0 1 {name=l134 lab=vdd}
T {gpf to vdd, HVT and L=1
for low leakage at 85 C} -1420 -378 0 0 0.25 0.25 {}

C {sky130_fd_pr/res_high_po.sym} -1200 -280 2 1 {name=RFN0 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1200 -220 2 1 {name=RFN1 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1200 -160 2 1 {name=RFN2 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1200 -100 2 1 {name=RFN3 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1000 -100 0 1 {name=RFN4 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1000 -160 0 1 {name=RFN5 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1000 -220 0 1 {name=RFN6 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1000 -280 0 1 {name=RFN7 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -840 -280 2 1 {name=RFN8 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -840 -220 2 1 {name=RFN9 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -840 -160 2 1 {name=RFN10 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -840 -100 2 1 {name=RFN11 model=res_high_po W=0.35 L=25 mult=1 spiceprefix=X}
C {lab_wire.sym} -1200 -250 0 0 {name=l135 lab=rfn1}
C {lab_wire.sym} -1200 -190 0 0 {name=l136 lab=rfn2}
C {lab_wire.sym} -1200 -130 0 0 {name=l137 lab=rfn3}
N -1200 -70 -1200 -40 {lab=rfn4}
N -1200 -40 -1000 -40 {lab=rfn4}
N -1000 -40 -1000 -70 {lab=rfn4}
C {lab_wire.sym} -1100 -40 0 0 {name=l138 lab=rfn4}
C {lab_wire.sym} -1000 -130 0 1 {name=l139 lab=rfn5}
C {lab_wire.sym} -1000 -190 0 1 {name=l140 lab=rfn6}
C {lab_wire.sym} -1000 -250 0 1 {name=l141 lab=rfn7}
N -1000 -310 -840 -310 {lab=rfn8}
C {lab_wire.sym} -880 -310 0 0 {name=l173 lab=rfn8}
C {lab_wire.sym} -840 -250 0 0 {name=l174 lab=rfn9}
C {lab_wire.sym} -840 -190 0 0 {name=l175 lab=rfn10}
C {lab_wire.sym} -840 -130 0 0 {name=l176 lab=rfn11}
N -1220 -280 -1260 -280 {lab=vss}
N -1220 -220 -1260 -220 {lab=vss}
N -1220 -160 -1260 -160 {lab=vss}
N -1220 -100 -1260 -100 {lab=vss}
N -1260 -280 -1260 -220 {lab=vss}
N -1260 -220 -1260 -160 {lab=vss}
N -1260 -160 -1260 -100 {lab=vss}
N -1260 -100 -1260 300 {lab=vss}
N -980 -280 -920 -280 {lab=vss}
N -980 -220 -920 -220 {lab=vss}
N -980 -160 -920 -160 {lab=vss}
N -980 -100 -920 -100 {lab=vss}
N -860 -280 -920 -280 {lab=vss}
N -860 -220 -920 -220 {lab=vss}
N -860 -160 -920 -160 {lab=vss}
N -860 -100 -920 -100 {lab=vss}
N -920 -280 -920 -220 {lab=vss}
N -920 -220 -920 -160 {lab=vss}
N -920 -160 -920 -100 {lab=vss}
N -920 -100 -920 300 {lab=vss}
N -1200 -310 -1200 -400 {lab=vgn}
N -1200 -400 -680 -400 {lab=vgn}
N -680 -400 -460 -400 {lab=vgn}
N -460 -400 -420 -400 {lab=vgn}
C {lab_pin.sym} -420 -400 0 1 {name=l142 lab=vgn}
N -840 -70 -840 130 {lab=vgnf}
N -840 130 -680 130 {lab=vgnf}
N -680 130 -460 130 {lab=vgnf}
N -460 130 -420 130 {lab=vgnf}
N -420 130 -340 130 {lab=vgnf}
C {lab_pin.sym} -340 130 0 1 {name=l143 lab=vgnf}
T {about 300 kohm, filter near 55 kHz with MCFN} -1180 -460 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 0 0 0 {name=MBN model=nfet_01v8_lvt W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
N -680 -30 -680 -400 {lab=vgn}
N -680 30 -680 130 {lab=vgnf}
N -720 0 -760 0 {lab=byp}
C {lab_pin.sym} -760 0 0 0 {name=l144 lab=byp}
N -680 0 -640 0 {lab=vss}
C {lab_pin.sym} -640 0 0 1 {name=l145 lab=vss}
T {LVT NMOS half, W=2} -660 32 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 0 2 1 {name=MBNP model=pfet_01v8 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
N -460 -30 -460 -400 {lab=vgn}
N -460 30 -460 130 {lab=vgnf}
N -500 0 -540 0 {lab=bypb}
C {lab_pin.sym} -540 0 0 0 {name=l146 lab=bypb}
N -460 0 -420 0 {lab=vdd}
C {lab_pin.sym} -420 0 0 1 {name=l147 lab=vdd}
T {PMOS half, W=2} -440 32 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} -780 210 0 0 {name=MCFN model=nfet_01v8 W=60 L=10 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 spiceprefix=X}
N -840 130 -840 210 {lab=vgnf}
N -840 210 -800 210 {lab=vgnf}
N -760 240 -760 300 {lab=vss}
N -760 180 -760 160 {lab=vss}
N -760 160 -640 160 {lab=vss}
N -640 160 -640 210 {lab=vss}
N -640 210 -640 300 {lab=vss}
N -760 210 -640 210 {lab=vss}
T {about 5 pF to vss} -620 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -440 210 0 0 {name=MKNF model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -420 180 -420 130 {lab=vgnf}
N -420 240 -420 300 {lab=vss}
N -460 210 -500 210 {lab=pd}
C {lab_pin.sym} -500 210 0 0 {name=l148 lab=pd}
N -420 210 -380 210 {lab=vss}
C {lab_pin.sym} -380 210 0 1 {name=l149 lab=vss}
T {vgnf to vss} -400 242 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -410 0 0 {name=MCCP model=pfet_01v8_lvt W=480 L=2 nf=20 mult=1 ad=69.6 as=76.56 pd=485.8 ps=534.38 nrd=0.000604167 nrs=0.000604167 sa=0 sb=0 sd=0 spiceprefix=X}
N -180 -440 -180 -480 {lab=vdd}
N -180 -380 -180 -360 {lab=vdd}
N -180 -360 -60 -360 {lab=vdd}
N -60 -360 -60 -480 {lab=vdd}
N -180 -410 -60 -410 {lab=vdd}
N -220 -410 -260 -410 {lab=vcp}
C {lab_pin.sym} -260 -410 0 0 {name=l150 lab=vcp}
T {LVT, inverted at every corner
(VSG 0.66 to 0.98 V), 960 um2
for about 6.4 pF, so a 1 ns kick
moves vcp by under 1 mV. L=2
keeps the channel fast enough} -160 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 210 0 0 {name=MCCN model=nfet_01v8 W=60 L=10 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 spiceprefix=X}
N -180 240 -180 300 {lab=vss}
N -180 180 -180 160 {lab=vss}
N -180 160 -60 160 {lab=vss}
N -60 160 -60 300 {lab=vss}
N -180 210 -60 210 {lab=vss}
N -220 210 -260 210 {lab=vcn}
C {lab_pin.sym} -260 210 0 0 {name=l151 lab=vcn}
T {decouples vcn against
cascode Cgd} -160 110 0 0 0.25 0.25 {}

T {bypass detector} -3620 420 0 0 0.4 0.4 {}
N -3640 560 -1600 560 {lab=vdd}
C {lab_pin.sym} -3640 560 0 0 {name=l181 lab=vdd}
N -3640 1280 -1600 1280 {lab=vss}
C {lab_pin.sym} -3640 1280 0 0 {name=l182 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -3500 640 0 0 {name=MDPA model=pfet_01v8 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N -3480 610 -3480 560 {lab=vdd}
N -3480 640 -3440 640 {lab=vdd}
C {lab_pin.sym} -3440 640 0 1 {name=l183 lab=vdd}
N -3520 640 -3560 640 {lab=gpf}
C {lab_pin.sym} -3560 640 0 0 {name=l184 lab=gpf}
N -3480 670 -3480 930 {lab=gpf_trip_b}
N -3480 930 -3480 1150 {lab=gpf_trip_b}
C {lab_wire.sym} -3480 800 0 0 {name=l185 lab=gpf_trip_b}
T {loop copy on gpf,
W=1 tracks the unit} -3460 672 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -3500 1180 0 0 {name=MDNA model=nfet_01v8 W=0.42 L=7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3480 1210 -3480 1280 {lab=vss}
N -3480 1180 -3440 1180 {lab=vss}
C {lab_pin.sym} -3440 1180 0 1 {name=l186 lab=vss}
N -3520 1180 -3560 1180 {lab=vgn}
C {lab_pin.sym} -3560 1180 0 0 {name=l187 lab=vgn}
T {0.36x MDPA, falls
at gpf 70 to 110 mV high} -3460 1212 0 0 0.25 0.25 {}

N -3480 930 -3280 930 {lab=gpf_trip_b}
N -3280 930 -3080 930 {lab=gpf_trip_b}
C {sky130_fd_pr/nfet_01v8.sym} -3300 1040 0 0 {name=MDR0 model=nfet_01v8 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3280 1010 -3280 930 {lab=gpf_trip_b}
N -3280 1040 -3240 1040 {lab=vss}
C {lab_pin.sym} -3240 1040 0 1 {name=l188 lab=vss}
N -3320 1040 -3360 1040 {lab=rtop}
C {lab_pin.sym} -3360 1040 0 0 {name=l189 lab=rtop}
N -3280 1070 -3280 1150 {lab=rtop_mid}
C {lab_wire.sym} -3280 1110 0 0 {name=l190 lab=rtop_mid}
T {pulls once rtop passes
about 0.9 V, the loop
has lost regulation} -3260 962 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -3300 1180 0 0 {name=MDR1 model=nfet_01v8 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3280 1210 -3280 1280 {lab=vss}
N -3280 1180 -3240 1180 {lab=vss}
C {lab_pin.sym} -3240 1180 0 1 {name=l191 lab=vss}
N -3320 1180 -3360 1180 {lab=rtop}
C {lab_pin.sym} -3360 1180 0 0 {name=l192 lab=rtop}
T {two L=10 in series, L=20
fails the op at ss} -3260 1212 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8.sym} -3100 1180 0 0 {name=MDOB model=nfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -3080 1150 -3080 930 {lab=gpf_trip_b}
N -3080 1210 -3080 1280 {lab=vss}
N -3080 1180 -3040 1180 {lab=vss}
C {lab_pin.sym} -3040 1180 0 1 {name=l193 lab=vss}
N -3120 1180 -3160 1180 {lab=gpf_low}
C {lab_pin.sym} -3160 1180 0 0 {name=l194 lab=gpf_low}
T {minimum,
gpf low trips too} -3060 1212 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} -2860 640 0 0 {name=MDPB model=pfet_01v8 W=1 L=6 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N -2840 610 -2840 560 {lab=vdd}
N -2840 640 -2800 640 {lab=vdd}
C {lab_pin.sym} -2800 640 0 1 {name=l195 lab=vdd}
N -2880 640 -2920 640 {lab=gpf}
C {lab_pin.sym} -2920 640 0 0 {name=l196 lab=gpf}
N -2840 670 -2840 1150 {lab=gpf_low}
C {lab_wire.sym} -2840 900 0 0 {name=l197 lab=gpf_low}
T {L=6 keeps the node
near 0.2 uA} -2820 672 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -2860 1180 0 0 {name=MDNB model=nfet_01v8 W=1.5 L=7 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 spiceprefix=X}
N -2840 1210 -2840 1280 {lab=vss}
N -2840 1180 -2800 1180 {lab=vss}
C {lab_pin.sym} -2800 1180 0 1 {name=l198 lab=vss}
N -2880 1180 -2920 1180 {lab=vgn}
C {lab_pin.sym} -2920 1180 0 0 {name=l199 lab=vgn}
T {2.1x MDPB, rises
at gpf 70 to 110 mV low} -2820 1212 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} -2600 640 0 0 {name=MDPC model=pfet_01v8 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N -2580 610 -2580 560 {lab=vdd}
N -2580 640 -2540 640 {lab=vdd}
C {lab_pin.sym} -2540 640 0 1 {name=l200 lab=vdd}
N -2620 640 -2660 640 {lab=gp}
C {lab_pin.sym} -2660 640 0 0 {name=l201 lab=gp}
N -2580 670 -2580 930 {lab=vgnf_trip_b}
N -2580 930 -2580 1150 {lab=vgnf_trip_b}
C {lab_wire.sym} -2580 800 0 0 {name=l202 lab=vgnf_trip_b}
T {loop copy on gp} -2560 672 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -2600 1180 0 0 {name=MDNC model=nfet_01v8 W=0.42 L=7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -2580 1210 -2580 1280 {lab=vss}
N -2580 1180 -2540 1180 {lab=vss}
C {lab_pin.sym} -2540 1180 0 1 {name=l203 lab=vss}
N -2620 1180 -2660 1180 {lab=vgnf}
C {lab_pin.sym} -2660 1180 0 0 {name=l204 lab=vgnf}
T {0.36x MDPC, pulls
at vgnf 80 to 120 mV high} -2560 1212 0 0 0.25 0.25 {}

N -2580 930 -2380 930 {lab=vgnf_trip_b}
C {sky130_fd_pr/nfet_01v8.sym} -2400 1180 0 0 {name=MDOD model=nfet_01v8 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
N -2380 1150 -2380 930 {lab=vgnf_trip_b}
N -2380 1210 -2380 1280 {lab=vss}
N -2380 1180 -2340 1180 {lab=vss}
C {lab_pin.sym} -2340 1180 0 1 {name=l205 lab=vss}
N -2420 1180 -2460 1180 {lab=vgnf_low}
C {lab_pin.sym} -2460 1180 0 0 {name=l206 lab=vgnf_low}
T {minimum,
vgnf low trips too} -2360 1212 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} -2160 640 0 0 {name=MDPD model=pfet_01v8 W=1 L=6 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N -2140 610 -2140 560 {lab=vdd}
N -2140 640 -2100 640 {lab=vdd}
C {lab_pin.sym} -2100 640 0 1 {name=l207 lab=vdd}
N -2180 640 -2220 640 {lab=gp}
C {lab_pin.sym} -2220 640 0 0 {name=l208 lab=gp}
N -2140 670 -2140 1150 {lab=vgnf_low}
C {lab_wire.sym} -2140 900 0 0 {name=l209 lab=vgnf_low}
T {L=6 as MDPB} -2120 672 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -2160 1180 0 0 {name=MDND model=nfet_01v8 W=3.5 L=7 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0828571 nrs=0.0828571 sa=0 sb=0 sd=0 spiceprefix=X}
N -2140 1210 -2140 1280 {lab=vss}
N -2140 1180 -2100 1180 {lab=vss}
C {lab_pin.sym} -2100 1180 0 1 {name=l210 lab=vss}
N -2180 1180 -2220 1180 {lab=vgnf}
C {lab_pin.sym} -2220 1180 0 0 {name=l211 lab=vgnf}
T {5x MDPD, rises
at vgnf 75 to 105 mV low} -2120 1212 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} -1900 640 0 0 {name=MBYL model=pfet_01v8 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N -1880 610 -1880 560 {lab=vdd}
N -1880 640 -1840 640 {lab=vdd}
C {lab_pin.sym} -1840 640 0 1 {name=l212 lab=vdd}
N -1920 640 -1960 640 {lab=gpf}
C {lab_pin.sym} -1960 640 0 0 {name=l213 lab=gpf}
N -1880 670 -1880 720 {lab=hold_feed}
N -1880 720 -1680 720 {lab=hold_feed}
C {lab_wire.sym} -1780 720 0 0 {name=l214 lab=hold_feed}
T {about 0.6 uA, so hold needs
0.4 us to cross mid-supply
and a supply spike cannot
close the bypass} -1820 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1900 780 0 0 {name=MBYA model=pfet_01v8 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N -1880 720 -1880 750 {lab=hold_feed}
N -1880 780 -1840 780 {lab=vdd}
C {lab_pin.sym} -1840 780 0 1 {name=l215 lab=vdd}
N -1920 780 -1960 780 {lab=gpf_trip_b}
C {lab_pin.sym} -1960 780 0 0 {name=l216 lab=gpf_trip_b}
N -1880 810 -1880 860 {lab=hold}
N -1880 860 -1680 860 {lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} -1700 780 0 0 {name=MBYC model=pfet_01v8 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
N -1680 720 -1680 750 {lab=hold_feed}
N -1680 780 -1640 780 {lab=vdd}
C {lab_pin.sym} -1640 780 0 1 {name=l217 lab=vdd}
N -1720 780 -1760 780 {lab=vgnf_trip_b}
C {lab_pin.sym} -1760 780 0 0 {name=l218 lab=vgnf_trip_b}
N -1680 810 -1680 860 {lab=hold}
N -1680 860 -1600 860 {lab=hold}
C {lab_pin.sym} -1600 860 0 1 {name=l219 lab=hold}
T {switches into hold
beside MBYS} -1860 892 0 0 0.25 0.25 {}
