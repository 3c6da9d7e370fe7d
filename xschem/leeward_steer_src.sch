v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source output steering} 60 -620 0 0 0.6 0.6 {}
T {enable inverter} 140 -500 0 0 0.4 0.4 {}
T {pass gate driver} 440 -500 0 0 0.4 0.4 {}
T {dump gate driver} 780 -500 0 0 0.4 0.4 {}
T {ramp capacitors} 1120 -500 0 0 0.4 0.4 {}
T {pass and dump switches} 1580 -500 0 0 0.4 0.4 {}
T {pass switch well} 1960 -500 0 0 0.4 0.4 {}
T {The drivers are crossed NOR gates, so a switch opens only once the other one is closed.
Long pull-ups and pull-downs into the ramp capacitors set edges of about 130 to 280 ns.} 60 320 0 0 0.3 0.3 {}
C {iopin.sym} 60 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 200 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 -120 0 0 {name=p3 lab=en}
C {iopin.sym} 1740 -320 0 0 {name=p4 lab=drain}
C {iopin.sym} 1640 -80 0 0 {name=p5 lab=out}

N 60 -400 220 -400 {lab=vdd}
N 220 -400 260 -400 {lab=vdd}
N 260 -400 500 -400 {lab=vdd}
N 500 -400 560 -400 {lab=vdd}
N 560 -400 840 -400 {lab=vdd}
N 840 -400 900 -400 {lab=vdd}
N 900 -400 1440 -400 {lab=vdd}
N 1440 -400 1840 -400 {lab=vdd}
N 60 200 220 200 {lab=vss}
N 220 200 260 200 {lab=vss}
N 260 200 500 200 {lab=vss}
N 500 200 560 200 {lab=vss}
N 560 200 640 200 {lab=vss}
N 640 200 680 200 {lab=vss}
N 680 200 840 200 {lab=vss}
N 840 200 900 200 {lab=vss}
N 900 200 980 200 {lab=vss}
N 980 200 1020 200 {lab=vss}
N 1020 200 1180 200 {lab=vss}
N 1180 200 1240 200 {lab=vss}
N 1240 200 1380 200 {lab=vss}
N 1380 200 1440 200 {lab=vss}
N 1440 200 1840 200 {lab=vss}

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

C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MPP1 model=pfet_01v8 W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -180 0 0 {name=MPP2 model=pfet_01v8 W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=MNP1 model=nfet_01v8 W=0.42 L=15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 60 0 0 {name=MNP2 model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
T {long, slow rise} 300 -250 0 0 0.25 0.25 {}
T {long, slow fall} 300 100 0 0 0.25 0.25 {}
T {short, so gpass starts
to rise only once
gdump is near vss} 660 90 0 0 0.25 0.25 {}
N 500 -400 500 -330 {lab=vdd}
N 500 -270 500 -210 {lab=ppass}
N 500 -300 560 -300 {lab=vdd}
N 500 -180 560 -180 {lab=vdd}
N 560 -180 560 -300 {lab=vdd}
N 560 -300 560 -400 {lab=vdd}
N 500 -150 500 -60 {lab=gpass}
N 500 -60 500 30 {lab=gpass}
N 500 -60 640 -60 {lab=gpass}
N 640 -60 640 30 {lab=gpass}
C {lab_wire.sym} 580 -60 0 0 {name=l2 lab=gpass}
N 500 90 500 200 {lab=vss}
N 640 90 640 200 {lab=vss}
N 500 60 560 60 {lab=vss}
N 560 60 560 200 {lab=vss}
N 640 60 680 60 {lab=vss}
N 680 60 680 200 {lab=vss}
N 460 -300 420 -300 {lab=en}
C {lab_pin.sym} 420 -300 0 0 {name=l3 lab=en}
N 460 -180 420 -180 {lab=gdump}
C {lab_pin.sym} 420 -180 0 0 {name=l4 lab=gdump}
N 460 60 420 60 {lab=en}
C {lab_pin.sym} 420 60 0 0 {name=l5 lab=en}
N 600 60 590 60 {lab=gdump}
N 590 60 590 130 {lab=gdump}
C {lab_pin.sym} 590 130 0 0 {name=l6 lab=gdump}

C {sky130_fd_pr/pfet_01v8.sym} 820 -300 0 0 {name=MPD1 model=pfet_01v8 W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -180 0 0 {name=MPD2 model=pfet_01v8 W=0.42 L=1.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 60 0 0 {name=MND1 model=nfet_01v8 W=0.42 L=15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 60 0 0 {name=MND2 model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
T {as the pass gate driver} 860 -250 0 0 0.25 0.25 {}
N 840 -400 840 -330 {lab=vdd}
N 840 -270 840 -210 {lab=pdump}
N 840 -300 900 -300 {lab=vdd}
N 840 -180 900 -180 {lab=vdd}
N 900 -180 900 -300 {lab=vdd}
N 900 -300 900 -400 {lab=vdd}
N 840 -150 840 -60 {lab=gdump}
N 840 -60 840 30 {lab=gdump}
N 840 -60 980 -60 {lab=gdump}
N 980 -60 980 30 {lab=gdump}
C {lab_wire.sym} 920 -60 0 0 {name=l7 lab=gdump}
N 840 90 840 200 {lab=vss}
N 980 90 980 200 {lab=vss}
N 840 60 900 60 {lab=vss}
N 900 60 900 200 {lab=vss}
N 980 60 1020 60 {lab=vss}
N 1020 60 1020 200 {lab=vss}
N 800 -300 760 -300 {lab=enb}
C {lab_pin.sym} 760 -300 0 0 {name=l8 lab=enb}
N 800 -180 760 -180 {lab=gpass}
C {lab_pin.sym} 760 -180 0 0 {name=l9 lab=gpass}
N 800 60 760 60 {lab=enb}
C {lab_pin.sym} 760 60 0 0 {name=l10 lab=enb}
N 940 60 930 60 {lab=gpass}
N 930 60 930 130 {lab=gpass}
C {lab_pin.sym} 930 130 0 0 {name=l11 lab=gpass}

C {sky130_fd_pr/nfet_01v8.sym} 1160 40 0 0 {name=MCP model=nfet_01v8 W=6 L=8 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 40 0 0 {name=MCD model=nfet_01v8 W=6 L=8 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 spiceprefix=X}
T {to vss, so gpass stays quiet
while it holds the pass on,
the same as MCD, as
the pass gate is small} 1100 -110 0 0 0.25 0.25 {}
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

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -180 0 0 {name=MPPASS model=pfet_01v8_lvt W=8 L=1.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -180 0 0 {name=MPDUMP model=pfet_01v8_lvt W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
T {LVT for a low VSG from 0 V out,
L = 1.5 for under 10 nA off with out at vdd,
45 mV on at the top of compliance, small
and in a well filtered from vdd, so little
supply ripple reaches the output} 1440 60 0 0 0.25 0.25 {}
T {holds drain near
mid-rail when off} 1860 -130 0 0 0.25 0.25 {}
N 1640 -210 1640 -260 {lab=drain}
N 1640 -260 1740 -260 {lab=drain}
N 1740 -260 1840 -260 {lab=drain}
N 1840 -260 1840 -210 {lab=drain}
N 1740 -320 1740 -260 {lab=drain}
N 1640 -150 1640 -80 {lab=out}
N 1840 -150 1840 200 {lab=vss}
N 1600 -180 1560 -180 {lab=gpass}
C {lab_pin.sym} 1560 -180 0 0 {name=l14 lab=gpass}
N 1800 -180 1780 -180 {lab=gdump}
N 1780 -180 1780 -120 {lab=gdump}
C {lab_pin.sym} 1780 -120 0 0 {name=l15 lab=gdump}
N 1640 -180 1680 -180 {lab=well}
N 1680 -180 1680 -20 {lab=well}
N 1680 -20 1960 -20 {lab=well}
C {lab_wire.sym} 1800 -20 0 0 {name=l18 lab=well}
N 1840 -180 1880 -180 {lab=vdd}
C {lab_pin.sym} 1880 -180 0 1 {name=l17 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MPWR model=pfet_01v8 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=MCW model=nfet_01v8 W=6 L=8 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 spiceprefix=X}
T {about 1 MOhm
from vdd} 2040 -290 0 0 0.25 0.25 {}
T {0.4 pF to vss, so the
well stays quiet above
about 1 MHz} 2040 110 0 0 0.25 0.25 {}
N 1840 -400 2020 -400 {lab=vdd}
N 2020 -400 2060 -400 {lab=vdd}
N 2020 -400 2020 -330 {lab=vdd}
N 2020 -300 2060 -300 {lab=vdd}
N 2060 -300 2060 -400 {lab=vdd}
N 1980 -300 1940 -300 {lab=vss}
C {lab_pin.sym} 1940 -300 0 0 {name=l19 lab=vss}
N 2020 -270 2020 -20 {lab=well}
N 1960 -20 2020 -20 {lab=well}
N 1960 -20 1960 60 {lab=well}
N 1960 60 1980 60 {lab=well}
N 2020 30 2060 30 {lab=vss}
N 2020 60 2060 60 {lab=vss}
N 2060 30 2060 60 {lab=vss}
N 2060 60 2060 200 {lab=vss}
N 2020 90 2020 200 {lab=vss}
N 1840 200 2020 200 {lab=vss}
N 2020 200 2060 200 {lab=vss}
