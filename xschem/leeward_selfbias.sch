v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down} 100 -380 0 0 0.4 0.4 {}
T {beta multiplier} 740 -380 0 0 0.4 0.4 {}
T {start-up} 1300 -380 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 200 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=pd}
C {iopin.sym} 2160 -140 0 0 {name=p4 lab=vbp}
C {iopin.sym} 2160 -100 0 0 {name=p5 lab=vbn}
N 0 -300 200 -300 {lab=vdd}
N 200 -300 300 -300 {lab=vdd}
N 300 -300 460 -300 {lab=vdd}
N 460 -300 560 -300 {lab=vdd}
N 560 -300 800 -300 {lab=vdd}
N 800 -300 900 -300 {lab=vdd}
N 900 -300 1100 -300 {lab=vdd}
N 1100 -300 1200 -300 {lab=vdd}
N 1200 -300 1400 -300 {lab=vdd}
N 1400 -300 1500 -300 {lab=vdd}
N 0 200 200 200 {lab=vss}
N 200 200 300 200 {lab=vss}
N 300 200 460 200 {lab=vss}
N 460 200 560 200 {lab=vss}
N 560 200 800 200 {lab=vss}
N 800 200 900 200 {lab=vss}
N 900 200 1100 200 {lab=vss}
N 1100 200 1200 200 {lab=vss}
N 1200 200 1400 200 {lab=vss}
N 1400 200 1500 200 {lab=vss}
N 1500 200 1640 200 {lab=vss}
N 1640 200 1740 200 {lab=vss}
N 1740 200 1960 200 {lab=vss}
N 1960 200 2060 200 {lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -200 0 0 {name=MPINV model=pfet_01v8_lvt W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -40 0 0 {name=MNINV model=nfet_01v8_lvt W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
T {pd inverter,
L = 1 for low leakage} 215 -165 0 0 0.25 0.25 {}
T {pd inverter} 215 -105 0 0 0.25 0.25 {}
N 200 -300 200 -230 {lab=vdd}
N 200 -200 300 -200 {lab=vdd}
N 300 -200 300 -300 {lab=vdd}
N 200 -170 200 -120 {lab=pd_b}
N 200 -120 200 -70 {lab=pd_b}
N 200 -10 200 200 {lab=vss}
N 200 -40 300 -40 {lab=vss}
N 300 -40 300 200 {lab=vss}
N 0 -120 120 -120 {lab=pd}
N 160 -200 120 -200 {lab=pd}
N 120 -200 120 -120 {lab=pd}
N 120 -120 120 -40 {lab=pd}
N 120 -40 160 -40 {lab=pd}
N 200 -120 340 -120 {lab=pd_b}
N 340 -120 360 -120 {lab=pd_b}
C {lab_wire.sym} 340 -120 0 0 {name=l1 lab=pd_b}
N 360 -120 360 -200 {lab=pd_b}
N 360 -200 420 -200 {lab=pd_b}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -200 0 0 {name=MPOFF model=pfet_01v8_lvt W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -40 0 0 {name=MNOFF model=nfet_01v8_lvt W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
T {pulls vbp to vdd with pd,
L = 1 for low leakage} 575 -260 0 0 0.25 0.25 {}
T {pulls vbn to vss with pd} 575 -30 0 0 0.25 0.25 {}
N 460 -300 460 -230 {lab=vdd}
N 460 -200 560 -200 {lab=vdd}
N 560 -200 560 -300 {lab=vdd}
N 460 -170 460 -140 {lab=vbp}
C {lab_pin.sym} 460 -140 0 1 {name=l2 lab=vbp}
N 460 -70 460 -100 {lab=vbn}
C {lab_pin.sym} 460 -100 0 1 {name=l3 lab=vbn}
N 420 -40 380 -40 {lab=pd}
C {lab_pin.sym} 380 -40 0 0 {name=l4 lab=pd}
N 460 -10 460 200 {lab=vss}
N 460 -40 560 -40 {lab=vss}
N 560 -40 560 200 {lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -200 0 1 {name=MP1 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=MP2 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -40 0 1 {name=MN2 model=nfet_01v8 W=8 L=4 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -40 0 0 {name=MN1 model=nfet_01v8 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 900 60 2 1 {name=R1 model=res_high_po W=0.69 L=77 mult=1 spiceprefix=X}
T {diode, one vbp unit, 2.5 uA} 885 -165 0 1 0.25 0.25 {}
T {mirror into MN1, one vbp unit} 1115 -165 0 0 0.25 0.25 {}
T {K = 4 source, four vbn-unit fingers} 885 -105 0 1 0.25 0.25 {}
T {diode, one vbn unit, 2.5 uA} 1115 -95 0 0 0.25 0.25 {}
T {37 kohm, sets 2.5 uA at tt} 915 110 0 0 0.25 0.25 {}
N 900 -300 900 -230 {lab=vdd}
N 900 -200 800 -200 {lab=vdd}
N 800 -200 800 -300 {lab=vdd}
N 1100 -300 1100 -230 {lab=vdd}
N 1100 -200 1200 -200 {lab=vdd}
N 1200 -200 1200 -300 {lab=vdd}
N 940 -200 980 -200 {lab=vbp}
N 980 -200 1060 -200 {lab=vbp}
C {lab_wire.sym} 1030 -200 0 0 {name=l5 lab=vbp}
N 980 -200 980 -140 {lab=vbp}
N 980 -140 900 -140 {lab=vbp}
N 900 -170 900 -140 {lab=vbp}
N 900 -140 900 -70 {lab=vbp}
N 1100 -170 1100 -100 {lab=vbn}
N 1100 -100 1100 -70 {lab=vbn}
N 1100 -100 980 -100 {lab=vbn}
N 980 -100 980 -40 {lab=vbn}
N 940 -40 980 -40 {lab=vbn}
N 980 -40 1060 -40 {lab=vbn}
C {lab_wire.sym} 1030 -40 0 0 {name=l6 lab=vbn}
N 900 -10 900 10 {lab=res_top}
N 900 10 900 30 {lab=res_top}
C {lab_pin.sym} 900 10 0 1 {name=l7 lab=res_top}
N 900 90 900 200 {lab=vss}
N 900 -40 800 -40 {lab=vss}
N 800 -40 800 60 {lab=vss}
N 800 60 800 200 {lab=vss}
N 880 60 800 60 {lab=vss}
N 1100 -10 1100 200 {lab=vss}
N 1100 -40 1200 -40 {lab=vss}
N 1200 -40 1200 200 {lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -200 0 0 {name=MPEN model=pfet_01v8_lvt W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -100 0 0 {name=MPSENSE model=pfet_01v8 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 40 0 0 {name=MNSENSE model=nfet_01v8 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 40 0 0 {name=MNCLAMP model=nfet_01v8_lvt W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 -20 0 0 {name=MNSTART model=nfet_01v8_lvt W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
T {sense inverter enable, off with pd} 1515 -195 0 0 0.25 0.25 {}
T {sense pull-up, regular Vt and
long L for low static current} 1515 -95 0 0 0.25 0.25 {}
T {sense pull-down,
vbn unit copy} 1385 80 0 1 0.25 0.25 {}
T {holds the start-up off with pd} 1655 -12 0 0 0.25 0.25 {}
T {start-up, off once vbn rises,
long L limits the kick} 1975 -110 0 0 0.25 0.25 {}
N 1400 -300 1400 -230 {lab=vdd}
N 1400 -200 1500 -200 {lab=vdd}
N 1500 -200 1500 -300 {lab=vdd}
N 1400 -100 1500 -100 {lab=vdd}
N 1500 -100 1500 -200 {lab=vdd}
N 1360 -200 1320 -200 {lab=pd}
C {lab_pin.sym} 1320 -200 0 0 {name=l8 lab=pd}
N 1400 -170 1400 -150 {lab=sense_top}
N 1400 -150 1400 -130 {lab=sense_top}
C {lab_pin.sym} 1400 -150 0 0 {name=l9 lab=sense_top}
N 1360 -100 1340 -100 {lab=vbn}
N 1340 -100 1340 -20 {lab=vbn}
N 1340 -20 1340 40 {lab=vbn}
N 1340 40 1360 40 {lab=vbn}
N 1300 -20 1340 -20 {lab=vbn}
C {lab_pin.sym} 1300 -20 0 0 {name=l10 lab=vbn}
N 1400 -70 1400 -20 {lab=kick}
N 1400 -20 1400 10 {lab=kick}
N 1400 -20 1520 -20 {lab=kick}
N 1520 -20 1640 -20 {lab=kick}
C {lab_wire.sym} 1520 -20 0 0 {name=l11 lab=kick}
N 1640 -20 1920 -20 {lab=kick}
N 1400 70 1400 200 {lab=vss}
N 1400 40 1500 40 {lab=vss}
N 1500 40 1500 200 {lab=vss}
N 1640 10 1640 -20 {lab=kick}
N 1600 40 1560 40 {lab=pd}
C {lab_pin.sym} 1560 40 0 0 {name=l12 lab=pd}
N 1640 70 1640 200 {lab=vss}
N 1640 40 1740 40 {lab=vss}
N 1740 40 1740 200 {lab=vss}
N 1960 -50 1960 -140 {lab=vbp}
N 1960 -140 2160 -140 {lab=vbp}
N 1960 10 1960 200 {lab=vss}
N 1960 -20 2060 -20 {lab=vss}
N 2060 -20 2060 200 {lab=vss}
