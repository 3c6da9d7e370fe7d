v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sink output steering} 60 -620 0 0 0.6 0.6 {}
T {enable inverter} 140 -500 0 0 0.4 0.4 {}
T {pass gate driver} 440 -500 0 0 0.4 0.4 {}
T {dump gate driver} 780 -500 0 0 0.4 0.4 {}
T {ramp capacitors} 1120 -500 0 0 0.4 0.4 {}
T {pass and dump switches} 1580 -500 0 0 0.4 0.4 {}
T {The drivers are crossed NAND gates, so a switch opens only once the other one is closed.
Long pull-ups and pull-downs into the ramp capacitors set edges of about 130 to 280 ns.} 60 320 0 0 0.3 0.3 {}
C {iopin.sym} 60 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 200 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 -120 0 0 {name=p3 lab=en}
C {iopin.sym} 1740 160 0 0 {name=p4 lab=drain}
C {iopin.sym} 1640 -100 0 0 {name=p5 lab=out}

N 60 -400 220 -400 {lab=vdd}
N 220 -400 260 -400 {lab=vdd}
N 260 -400 500 -400 {lab=vdd}
N 500 -400 560 -400 {lab=vdd}
N 560 -400 640 -400 {lab=vdd}
N 640 -400 680 -400 {lab=vdd}
N 680 -400 840 -400 {lab=vdd}
N 840 -400 900 -400 {lab=vdd}
N 900 -400 980 -400 {lab=vdd}
N 980 -400 1020 -400 {lab=vdd}
N 1020 -400 1840 -400 {lab=vdd}
N 60 200 220 200 {lab=vss}
N 220 200 260 200 {lab=vss}
N 260 200 500 200 {lab=vss}
N 500 200 560 200 {lab=vss}
N 560 200 840 200 {lab=vss}
N 840 200 900 200 {lab=vss}
N 900 200 1180 200 {lab=vss}
N 1180 200 1240 200 {lab=vss}
N 1240 200 1380 200 {lab=vss}
N 1380 200 1440 200 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPEN model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNEN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
T {minimum size} 240 -290 0 0 0.25 0.25 {}
N 220 -400 220 -330 {lab=vdd}
N 220 -300 260 -300 {lab=vdd}
N 260 -300 260 -400 {lab=vdd}
N 220 -270 220 -60 {lab=enb}
N 220 -60 220 30 {lab=enb}
N 220 -60 300 -60 {lab=enb}
C {lab_wire.sym} 300 -60 0 1 {name=l1 lab=enb}
N 220 90 220 200 {lab=vss}
N 220 60 260 60 {lab=vss}
N 260 60 260 200 {lab=vss}
N 60 -120 140 -120 {lab=en}
N 140 -300 140 -120 {lab=en}
N 140 -120 140 60 {lab=en}
N 140 -300 180 -300 {lab=en}
N 140 60 180 60 {lab=en}

C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MPP1 model=pfet_01v8 W=0.42 L=2.6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=MPP2 model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=MNP1 model=nfet_01v8 W=0.42 L=7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 40 0 0 {name=MNP2 model=nfet_01v8 W=0.42 L=7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
T {long, slow rise} 300 -250 0 0 0.25 0.25 {}
T {short, so gpass starts
to fall only once
gdump is near vdd} 660 -260 0 0 0.25 0.25 {}
T {long pair, slow fall} 300 90 0 0 0.25 0.25 {}
N 500 -400 500 -330 {lab=vdd}
N 640 -400 640 -330 {lab=vdd}
N 500 -300 560 -300 {lab=vdd}
N 560 -300 560 -400 {lab=vdd}
N 640 -300 680 -300 {lab=vdd}
N 680 -300 680 -400 {lab=vdd}
N 500 -270 500 -200 {lab=gpass}
N 640 -270 640 -200 {lab=gpass}
N 500 -200 570 -200 {lab=gpass}
N 570 -200 640 -200 {lab=gpass}
C {lab_wire.sym} 570 -200 0 0 {name=l2 lab=gpass}
N 500 -200 500 -130 {lab=gpass}
N 500 -70 500 10 {lab=npass}
N 500 70 500 200 {lab=vss}
N 500 -100 560 -100 {lab=vss}
N 500 40 560 40 {lab=vss}
N 560 -100 560 40 {lab=vss}
N 560 40 560 200 {lab=vss}
N 460 -300 420 -300 {lab=enb}
C {lab_pin.sym} 420 -300 0 0 {name=l3 lab=enb}
N 600 -300 590 -300 {lab=gdump}
N 590 -300 590 -240 {lab=gdump}
C {lab_pin.sym} 590 -240 0 0 {name=l4 lab=gdump}
N 460 -100 420 -100 {lab=enb}
C {lab_pin.sym} 420 -100 0 0 {name=l5 lab=enb}
N 460 40 420 40 {lab=gdump}
C {lab_pin.sym} 420 40 0 0 {name=l6 lab=gdump}

C {sky130_fd_pr/pfet_01v8.sym} 820 -300 0 0 {name=MPD1 model=pfet_01v8 W=0.42 L=2.6 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=MPD2 model=pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=MND1 model=nfet_01v8 W=0.42 L=7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 40 0 0 {name=MND2 model=nfet_01v8 W=0.42 L=7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
T {as the pass gate driver} 860 90 0 0 0.25 0.25 {}
N 840 -400 840 -330 {lab=vdd}
N 980 -400 980 -330 {lab=vdd}
N 840 -300 900 -300 {lab=vdd}
N 900 -300 900 -400 {lab=vdd}
N 980 -300 1020 -300 {lab=vdd}
N 1020 -300 1020 -400 {lab=vdd}
N 840 -270 840 -200 {lab=gdump}
N 980 -270 980 -200 {lab=gdump}
N 840 -200 910 -200 {lab=gdump}
N 910 -200 980 -200 {lab=gdump}
C {lab_wire.sym} 910 -200 0 0 {name=l7 lab=gdump}
N 840 -200 840 -130 {lab=gdump}
N 840 -70 840 10 {lab=ndump}
N 840 70 840 200 {lab=vss}
N 840 -100 900 -100 {lab=vss}
N 840 40 900 40 {lab=vss}
N 900 -100 900 40 {lab=vss}
N 900 40 900 200 {lab=vss}
N 800 -300 760 -300 {lab=en}
C {lab_pin.sym} 760 -300 0 0 {name=l8 lab=en}
N 940 -300 930 -300 {lab=gpass}
N 930 -300 930 -240 {lab=gpass}
C {lab_pin.sym} 930 -240 0 0 {name=l9 lab=gpass}
N 800 -100 760 -100 {lab=en}
C {lab_pin.sym} 760 -100 0 0 {name=l10 lab=en}
N 800 40 760 40 {lab=gpass}
C {lab_pin.sym} 760 40 0 0 {name=l11 lab=gpass}

C {sky130_fd_pr/nfet_01v8.sym} 1160 40 0 0 {name=MCP model=nfet_01v8 W=6 L=10 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 40 0 0 {name=MCD model=nfet_01v8 W=6 L=10 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 spiceprefix=X}
T {inverted while gpass is high} 1100 -60 0 0 0.25 0.25 {}
T {inverted while gdump is high} 1300 -120 0 0 0.25 0.25 {}
N 1180 10 1240 10 {lab=vss}
N 1180 40 1240 40 {lab=vss}
N 1240 10 1240 40 {lab=vss}
N 1240 40 1240 200 {lab=vss}
N 1180 70 1180 200 {lab=vss}
N 1140 40 1100 40 {lab=gpass}
C {lab_pin.sym} 1100 40 0 0 {name=l12 lab=gpass}
N 1380 10 1440 10 {lab=vss}
N 1380 40 1440 40 {lab=vss}
N 1440 10 1440 40 {lab=vss}
N 1440 40 1440 200 {lab=vss}
N 1380 70 1380 200 {lab=vss}
N 1340 40 1300 40 {lab=gdump}
C {lab_pin.sym} 1300 40 0 0 {name=l13 lab=gdump}

C {sky130_fd_pr/nfet_01v8.sym} 1620 0 0 0 {name=MNPASS model=nfet_01v8 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNDUMP model=nfet_01v8 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
T {standard VT, off with gate at vss
from 0 V out, 10 mV on at 0.45 V out} 1480 -200 0 0 0.25 0.25 {}
T {holds drain near
mid-rail when off} 1860 -90 0 0 0.25 0.25 {}
N 1640 -30 1640 -100 {lab=out}
N 1640 30 1640 100 {lab=drain}
N 1640 100 1740 100 {lab=drain}
N 1740 100 1840 100 {lab=drain}
N 1840 100 1840 30 {lab=drain}
N 1740 100 1740 160 {lab=drain}
N 1840 -30 1840 -400 {lab=vdd}
N 1600 0 1560 0 {lab=gpass}
C {lab_pin.sym} 1560 0 0 0 {name=l14 lab=gpass}
N 1800 0 1780 0 {lab=gdump}
N 1780 0 1780 60 {lab=gdump}
C {lab_pin.sym} 1780 60 0 0 {name=l15 lab=gdump}
N 1640 0 1680 0 {lab=vss}
C {lab_pin.sym} 1680 0 0 1 {name=l16 lab=vss}
N 1840 0 1880 0 {lab=vss}
C {lab_pin.sym} 1880 0 0 1 {name=l17 lab=vss}
