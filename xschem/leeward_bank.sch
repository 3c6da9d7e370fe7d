v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.py from xschem/leaves/leeward_bank.py. Do not edit by hand.} 0 -240 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=pd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=gp}
C {iopin.sym} 0 160 0 0 {name=p5 lab=rtop}
C {iopin.sym} 0 200 0 0 {name=p6 lab=src0}
C {iopin.sym} 0 240 0 0 {name=p7 lab=src1}
C {iopin.sym} 0 280 0 0 {name=p8 lab=src2}
C {iopin.sym} 0 320 0 0 {name=p9 lab=src3}
C {iopin.sym} 0 360 0 0 {name=p10 lab=snk0}
C {iopin.sym} 0 400 0 0 {name=p11 lab=snk1}
C {iopin.sym} 0 440 0 0 {name=p12 lab=snk2}
C {iopin.sym} 0 480 0 0 {name=p13 lab=snk3}
T {unit, 320 um2 for 0.3% sigma} 435 30 0 0 0.25 0.25 {}
N 420 -30 420 -70 {lab=vdd}
N 380 0 340 0 {lab=gp}
N 420 30 420 70 {lab=p0}
N 420 0 550 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP0 model=pfet_01v8 W=80 L=4 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 420 70 0 0 {name=l3 lab=p0}
C {lab_pin.sym} 550 0 0 1 {name=l4 lab=vdd}
T {LVT cascode, low VSG for
headroom} 875 30 0 0 0.25 0.25 {}
N 860 -30 860 -70 {lab=p0}
N 820 0 780 0 {lab=vcp}
N 860 30 860 70 {lab=rtop}
N 860 0 990 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MPC0 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 -70 0 0 {name=l5 lab=p0}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 860 70 0 0 {name=l7 lab=rtop}
C {lab_pin.sym} 990 0 0 1 {name=l8 lab=vdd}
N 1300 -30 1300 -70 {lab=vdd}
N 1260 0 1220 0 {lab=gp}
N 1300 30 1300 70 {lab=p1}
N 1300 0 1430 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP1 model=pfet_01v8 W=80 L=4 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 -70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 1300 70 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 1430 0 0 1 {name=l12 lab=vdd}
N 1740 -30 1740 -70 {lab=p1}
N 1700 0 1660 0 {lab=vcp}
N 1740 30 1740 70 {lab=src0}
N 1740 0 1870 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 0 0 0 {name=MPC1 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 -70 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 1740 70 0 0 {name=l15 lab=src0}
C {lab_pin.sym} 1870 0 0 1 {name=l16 lab=vdd}
N 2180 -30 2180 -70 {lab=vdd}
N 2140 0 2100 0 {lab=gp}
N 2180 30 2180 70 {lab=p2}
N 2180 0 2310 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MP2 model=pfet_01v8 W=80 L=4 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 -70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 2180 70 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 2310 0 0 1 {name=l20 lab=vdd}
N 2620 -30 2620 -70 {lab=p2}
N 2580 0 2540 0 {lab=vcp}
N 2620 30 2620 70 {lab=src1}
N 2620 0 2750 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MPC2 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 -70 0 0 {name=l21 lab=p2}
C {lab_pin.sym} 2540 0 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 2620 70 0 0 {name=l23 lab=src1}
C {lab_pin.sym} 2750 0 0 1 {name=l24 lab=vdd}
N 3060 -30 3060 -70 {lab=vdd}
N 3020 0 2980 0 {lab=gp}
N 3060 30 3060 70 {lab=p3}
N 3060 0 3190 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3040 0 0 0 {name=MP3 model=pfet_01v8 W=80 L=4 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3060 -70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 3060 70 0 0 {name=l27 lab=p3}
C {lab_pin.sym} 3190 0 0 1 {name=l28 lab=vdd}
N 420 290 420 250 {lab=p3}
N 380 320 340 320 {lab=vcp}
N 420 350 420 390 {lab=src2}
N 420 320 550 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 320 0 0 {name=MPC3 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l29 lab=p3}
C {lab_pin.sym} 340 320 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 420 390 0 0 {name=l31 lab=src2}
C {lab_pin.sym} 550 320 0 1 {name=l32 lab=vdd}
N 860 290 860 250 {lab=vdd}
N 820 320 780 320 {lab=gp}
N 860 350 860 390 {lab=p4}
N 860 320 990 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=MP4 model=pfet_01v8 W=80 L=4 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 860 390 0 0 {name=l35 lab=p4}
C {lab_pin.sym} 990 320 0 1 {name=l36 lab=vdd}
N 1300 290 1300 250 {lab=p4}
N 1260 320 1220 320 {lab=vcp}
N 1300 350 1300 390 {lab=src3}
N 1300 320 1430 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 320 0 0 {name=MPC4 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 250 0 0 {name=l37 lab=p4}
C {lab_pin.sym} 1220 320 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 1300 390 0 0 {name=l39 lab=src3}
C {lab_pin.sym} 1430 320 0 1 {name=l40 lab=vdd}
N 1740 290 1740 250 {lab=vdd}
N 1700 320 1660 320 {lab=gp}
N 1740 350 1740 390 {lab=p5}
N 1740 320 1870 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 320 0 0 {name=MP5 model=pfet_01v8 W=80 L=4 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 250 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1660 320 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 1740 390 0 0 {name=l43 lab=p5}
C {lab_pin.sym} 1870 320 0 1 {name=l44 lab=vdd}
N 2180 290 2180 250 {lab=p5}
N 2140 320 2100 320 {lab=vcp}
N 2180 350 2180 390 {lab=vgn}
N 2180 320 2310 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 320 0 0 {name=MPC5 model=pfet_01v8_lvt W=80 L=1 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 250 0 0 {name=l45 lab=p5}
C {lab_pin.sym} 2100 320 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 2180 390 0 0 {name=l47 lab=vgn}
C {lab_pin.sym} 2310 320 0 1 {name=l48 lab=vdd}
T {unit, 210 um2 for 0.3% sigma} 2635 350 0 0 0.25 0.25 {}
N 2620 290 2620 250 {lab=n0}
N 2580 320 2540 320 {lab=vgn}
N 2620 350 2620 390 {lab=vss}
N 2620 320 2750 320 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 320 0 0 {name=MN0 model=nfet_01v8 W=30 L=7 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 250 0 0 {name=l49 lab=n0}
C {lab_pin.sym} 2540 320 0 0 {name=l50 lab=vgn}
C {lab_pin.sym} 2620 390 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2750 320 0 1 {name=l52 lab=vss}
T {cascode} 3075 350 0 0 0.25 0.25 {}
N 3060 290 3060 250 {lab=vgn}
N 3020 320 2980 320 {lab=vcn}
N 3060 350 3060 390 {lab=n0}
N 3060 320 3190 320 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3040 320 0 0 {name=MNC0 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3060 250 0 0 {name=l53 lab=vgn}
C {lab_pin.sym} 2980 320 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 3060 390 0 0 {name=l55 lab=n0}
C {lab_pin.sym} 3190 320 0 1 {name=l56 lab=vss}
N 420 610 420 570 {lab=n1}
N 380 640 340 640 {lab=vgn}
N 420 670 420 710 {lab=vss}
N 420 640 550 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MN1 model=nfet_01v8 W=30 L=7 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l57 lab=n1}
C {lab_pin.sym} 340 640 0 0 {name=l58 lab=vgn}
C {lab_pin.sym} 420 710 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 550 640 0 1 {name=l60 lab=vss}
N 860 610 860 570 {lab=snk0}
N 820 640 780 640 {lab=vcn}
N 860 670 860 710 {lab=n1}
N 860 640 990 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=MNC1 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l61 lab=snk0}
C {lab_pin.sym} 780 640 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 860 710 0 0 {name=l63 lab=n1}
C {lab_pin.sym} 990 640 0 1 {name=l64 lab=vss}
N 1300 610 1300 570 {lab=n2}
N 1260 640 1220 640 {lab=vgn}
N 1300 670 1300 710 {lab=vss}
N 1300 640 1430 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 640 0 0 {name=MN2 model=nfet_01v8 W=30 L=7 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l65 lab=n2}
C {lab_pin.sym} 1220 640 0 0 {name=l66 lab=vgn}
C {lab_pin.sym} 1300 710 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1430 640 0 1 {name=l68 lab=vss}
N 1740 610 1740 570 {lab=snk1}
N 1700 640 1660 640 {lab=vcn}
N 1740 670 1740 710 {lab=n2}
N 1740 640 1870 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 640 0 0 {name=MNC2 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 570 0 0 {name=l69 lab=snk1}
C {lab_pin.sym} 1660 640 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 1740 710 0 0 {name=l71 lab=n2}
C {lab_pin.sym} 1870 640 0 1 {name=l72 lab=vss}
N 2180 610 2180 570 {lab=n3}
N 2140 640 2100 640 {lab=vgn}
N 2180 670 2180 710 {lab=vss}
N 2180 640 2310 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 640 0 0 {name=MN3 model=nfet_01v8 W=30 L=7 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 570 0 0 {name=l73 lab=n3}
C {lab_pin.sym} 2100 640 0 0 {name=l74 lab=vgn}
C {lab_pin.sym} 2180 710 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2310 640 0 1 {name=l76 lab=vss}
N 2620 610 2620 570 {lab=snk2}
N 2580 640 2540 640 {lab=vcn}
N 2620 670 2620 710 {lab=n3}
N 2620 640 2750 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 640 0 0 {name=MNC3 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l77 lab=snk2}
C {lab_pin.sym} 2540 640 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 2620 710 0 0 {name=l79 lab=n3}
C {lab_pin.sym} 2750 640 0 1 {name=l80 lab=vss}
N 3060 610 3060 570 {lab=n4}
N 3020 640 2980 640 {lab=vgn}
N 3060 670 3060 710 {lab=vss}
N 3060 640 3190 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3040 640 0 0 {name=MN4 model=nfet_01v8 W=30 L=7 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3060 570 0 0 {name=l81 lab=n4}
C {lab_pin.sym} 2980 640 0 0 {name=l82 lab=vgn}
C {lab_pin.sym} 3060 710 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 3190 640 0 1 {name=l84 lab=vss}
N 420 930 420 890 {lab=snk3}
N 380 960 340 960 {lab=vcn}
N 420 990 420 1030 {lab=n4}
N 420 960 550 960 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MNC4 model=nfet_01v8 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l85 lab=snk3}
C {lab_pin.sym} 340 960 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 420 1030 0 0 {name=l87 lab=n4}
C {lab_pin.sym} 550 960 0 1 {name=l88 lab=vss}
T {triode replica, 2x the width
2.5 uA needs} 875 990 0 0 0.25 0.25 {}
N 860 930 860 890 {lab=vdd}
N 820 960 780 960 {lab=gp}
N 860 990 860 1030 {lab=pr}
N 860 960 990 960 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=MPR model=pfet_01v8 W=40 L=4 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 890 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=l90 lab=gp}
C {lab_pin.sym} 860 1030 0 0 {name=l91 lab=pr}
C {lab_pin.sym} 990 960 0 1 {name=l92 lab=vdd}
T {dense diode sets VSD(MP) near
0.3 V} 1315 990 0 0 0.25 0.25 {}
N 1300 930 1300 890 {lab=pr}
N 1260 960 1220 960 {lab=vcp}
N 1300 990 1300 1030 {lab=vcp}
N 1300 960 1430 960 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 960 0 0 {name=MPCR model=pfet_01v8_lvt W=0.8 L=1 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 890 0 0 {name=l93 lab=pr}
C {lab_pin.sym} 1220 960 0 0 {name=l94 lab=vcp}
C {lab_pin.sym} 1300 1030 0 0 {name=l95 lab=vcp}
C {lab_pin.sym} 1430 960 0 1 {name=l96 lab=vdd}
T {quarter cascode} 1755 990 0 0 0.25 0.25 {}
N 1740 930 1740 890 {lab=vcp}
N 1700 960 1660 960 {lab=vcn}
N 1740 990 1740 1030 {lab=nb}
N 1740 960 1870 960 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 960 0 0 {name=MNCB model=nfet_01v8 W=5 L=0.5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 890 0 0 {name=l97 lab=vcp}
C {lab_pin.sym} 1660 960 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 1740 1030 0 0 {name=l99 lab=nb}
C {lab_pin.sym} 1870 960 0 1 {name=l100 lab=vss}
T {quarter unit, 2.5 uA} 2195 990 0 0 0.25 0.25 {}
N 2180 930 2180 890 {lab=nb}
N 2140 960 2100 960 {lab=vgn}
N 2180 990 2180 1030 {lab=vss}
N 2180 960 2310 960 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 960 0 0 {name=MNB model=nfet_01v8 W=7.5 L=7 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.0386667 nrs=0.0386667 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 890 0 0 {name=l101 lab=nb}
C {lab_pin.sym} 2100 960 0 0 {name=l102 lab=vgn}
C {lab_pin.sym} 2180 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2310 960 0 1 {name=l104 lab=vss}
T {quarter unit, 2.5 uA} 2635 990 0 0 0.25 0.25 {}
N 2620 930 2620 890 {lab=vdd}
N 2580 960 2540 960 {lab=gp}
N 2620 990 2620 1030 {lab=pb}
N 2620 960 2750 960 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 960 0 0 {name=MPB model=pfet_01v8 W=20 L=4 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 890 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2540 960 0 0 {name=l106 lab=gp}
C {lab_pin.sym} 2620 1030 0 0 {name=l107 lab=pb}
C {lab_pin.sym} 2750 960 0 1 {name=l108 lab=vdd}
T {quarter cascode} 3075 990 0 0 0.25 0.25 {}
N 3060 930 3060 890 {lab=pb}
N 3020 960 2980 960 {lab=vcp}
N 3060 990 3060 1030 {lab=vcn}
N 3060 960 3190 960 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 960 0 0 {name=MPCB model=pfet_01v8_lvt W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3060 890 0 0 {name=l109 lab=pb}
C {lab_pin.sym} 2980 960 0 0 {name=l110 lab=vcp}
C {lab_pin.sym} 3060 1030 0 0 {name=l111 lab=vcn}
C {lab_pin.sym} 3190 960 0 1 {name=l112 lab=vdd}
T {dense diode sets VDS(MN) near
0.25 V} 435 1310 0 0 0.25 0.25 {}
N 420 1250 420 1210 {lab=vcn}
N 380 1280 340 1280 {lab=vcn}
N 420 1310 420 1350 {lab=nr}
N 420 1280 550 1280 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MNCR model=nfet_01v8 W=0.5 L=2 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 1210 0 0 {name=l113 lab=vcn}
C {lab_pin.sym} 340 1280 0 0 {name=l114 lab=vcn}
C {lab_pin.sym} 420 1350 0 0 {name=l115 lab=nr}
C {lab_pin.sym} 550 1280 0 1 {name=l116 lab=vss}
T {triode replica, 2x the width
2.5 uA needs} 875 1310 0 0 0.25 0.25 {}
N 860 1250 860 1210 {lab=nr}
N 820 1280 780 1280 {lab=vgn}
N 860 1310 860 1350 {lab=vss}
N 860 1280 990 1280 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=MNR model=nfet_01v8 W=15 L=7 nf=2 mult=1 ad=2.175 as=4.35 pd=15.58 ps=31.16 nrd=0.0193333 nrs=0.0193333 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 1210 0 0 {name=l117 lab=nr}
C {lab_pin.sym} 780 1280 0 0 {name=l118 lab=vgn}
C {lab_pin.sym} 860 1350 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 990 1280 0 1 {name=l120 lab=vss}
T {sense replica, 0.5 uA} 1315 1310 0 0 0.25 0.25 {}
N 1300 1250 1300 1210 {lab=vdd}
N 1260 1280 1220 1280 {lab=gp}
N 1300 1310 1300 1350 {lab=ps}
N 1300 1280 1430 1280 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1280 0 0 {name=MPS model=pfet_01v8 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 1210 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1220 1280 0 0 {name=l122 lab=gp}
C {lab_pin.sym} 1300 1350 0 0 {name=l123 lab=ps}
C {lab_pin.sym} 1430 1280 0 1 {name=l124 lab=vdd}
T {sense cascode} 1755 1310 0 0 0.25 0.25 {}
N 1740 1250 1740 1210 {lab=ps}
N 1700 1280 1660 1280 {lab=vcp}
N 1740 1310 1740 1350 {lab=sense}
N 1740 1280 1870 1280 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 1280 0 0 {name=MPCS model=pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 1210 0 0 {name=l125 lab=ps}
C {lab_pin.sym} 1660 1280 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 1740 1350 0 0 {name=l127 lab=sense}
C {lab_pin.sym} 1870 1280 0 1 {name=l128 lab=vdd}
T {sense diode} 2195 1310 0 0 0.25 0.25 {}
N 2180 1250 2180 1210 {lab=sense}
N 2140 1280 2100 1280 {lab=sense}
N 2180 1310 2180 1350 {lab=vss}
N 2180 1280 2310 1280 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1280 0 0 {name=MNS model=nfet_01v8 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 1210 0 0 {name=l129 lab=sense}
C {lab_pin.sym} 2100 1280 0 0 {name=l130 lab=sense}
C {lab_pin.sym} 2180 1350 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2310 1280 0 1 {name=l132 lab=vss}
T {weak pull-up, gp copy near 0.1
uA} 2635 1310 0 0 0.25 0.25 {}
N 2620 1250 2620 1210 {lab=vdd}
N 2580 1280 2540 1280 {lab=gp}
N 2620 1310 2620 1350 {lab=st}
N 2620 1280 2750 1280 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1280 0 0 {name=MPI model=pfet_01v8 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 1210 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2540 1280 0 0 {name=l134 lab=gp}
C {lab_pin.sym} 2620 1350 0 0 {name=l135 lab=st}
C {lab_pin.sym} 2750 1280 0 1 {name=l136 lab=vdd}
T {strong pull-down} 3075 1310 0 0 0.25 0.25 {}
N 3060 1250 3060 1210 {lab=st}
N 3020 1280 2980 1280 {lab=sense}
N 3060 1310 3060 1350 {lab=vss}
N 3060 1280 3190 1280 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1280 0 0 {name=MNI model=nfet_01v8 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3060 1210 0 0 {name=l137 lab=st}
C {lab_pin.sym} 2980 1280 0 0 {name=l138 lab=sense}
C {lab_pin.sym} 3060 1350 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 3190 1280 0 1 {name=l140 lab=vss}
T {start-up off in power-down} 435 1630 0 0 0.25 0.25 {}
N 420 1570 420 1530 {lab=st}
N 380 1600 340 1600 {lab=pd}
N 420 1630 420 1670 {lab=vss}
N 420 1600 550 1600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MNP model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l141 lab=st}
C {lab_pin.sym} 340 1600 0 0 {name=l142 lab=pd}
C {lab_pin.sym} 420 1670 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 550 1600 0 1 {name=l144 lab=vss}
T {start-up, pulls vcp while no
current} 875 1630 0 0 0.25 0.25 {}
N 860 1570 860 1530 {lab=vcp}
N 820 1600 780 1600 {lab=st}
N 860 1630 860 1670 {lab=vss}
N 860 1600 990 1600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=MSU model=nfet_01v8 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l145 lab=vcp}
C {lab_pin.sym} 780 1600 0 0 {name=l146 lab=st}
C {lab_pin.sym} 860 1670 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 990 1600 0 1 {name=l148 lab=vss}
T {pd inverter} 1315 1630 0 0 0.25 0.25 {}
N 1300 1570 1300 1530 {lab=vdd}
N 1260 1600 1220 1600 {lab=pd}
N 1300 1630 1300 1670 {lab=pdb}
N 1300 1600 1430 1600 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1600 0 0 {name=MIP model=pfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1220 1600 0 0 {name=l150 lab=pd}
C {lab_pin.sym} 1300 1670 0 0 {name=l151 lab=pdb}
C {lab_pin.sym} 1430 1600 0 1 {name=l152 lab=vdd}
T {pd inverter} 1755 1630 0 0 0.25 0.25 {}
N 1740 1570 1740 1530 {lab=pdb}
N 1700 1600 1660 1600 {lab=pd}
N 1740 1630 1740 1670 {lab=vss}
N 1740 1600 1870 1600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1600 0 0 {name=MIN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 1530 0 0 {name=l153 lab=pdb}
C {lab_pin.sym} 1660 1600 0 0 {name=l154 lab=pd}
C {lab_pin.sym} 1740 1670 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1870 1600 0 1 {name=l156 lab=vss}
T {gp to vdd} 2195 1630 0 0 0.25 0.25 {}
N 2180 1570 2180 1530 {lab=vdd}
N 2140 1600 2100 1600 {lab=pdb}
N 2180 1630 2180 1670 {lab=gp}
N 2180 1600 2310 1600 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1600 0 0 {name=MKG model=pfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 1530 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2100 1600 0 0 {name=l158 lab=pdb}
C {lab_pin.sym} 2180 1670 0 0 {name=l159 lab=gp}
C {lab_pin.sym} 2310 1600 0 1 {name=l160 lab=vdd}
T {vcp to vdd} 2635 1630 0 0 0.25 0.25 {}
N 2620 1570 2620 1530 {lab=vdd}
N 2580 1600 2540 1600 {lab=pdb}
N 2620 1630 2620 1670 {lab=vcp}
N 2620 1600 2750 1600 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1600 0 0 {name=MKC model=pfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 1530 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 2540 1600 0 0 {name=l162 lab=pdb}
C {lab_pin.sym} 2620 1670 0 0 {name=l163 lab=vcp}
C {lab_pin.sym} 2750 1600 0 1 {name=l164 lab=vdd}
T {vgn to vss} 3075 1630 0 0 0.25 0.25 {}
N 3060 1570 3060 1530 {lab=vgn}
N 3020 1600 2980 1600 {lab=pd}
N 3060 1630 3060 1670 {lab=vss}
N 3060 1600 3190 1600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1600 0 0 {name=MKN model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3060 1530 0 0 {name=l165 lab=vgn}
C {lab_pin.sym} 2980 1600 0 0 {name=l166 lab=pd}
C {lab_pin.sym} 3060 1670 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 3190 1600 0 1 {name=l168 lab=vss}
T {vcn to vss} 435 1950 0 0 0.25 0.25 {}
N 420 1890 420 1850 {lab=vcn}
N 380 1920 340 1920 {lab=pd}
N 420 1950 420 1990 {lab=vss}
N 420 1920 550 1920 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=MKM model=nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 1850 0 0 {name=l169 lab=vcn}
C {lab_pin.sym} 340 1920 0 0 {name=l170 lab=pd}
C {lab_pin.sym} 420 1990 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 550 1920 0 1 {name=l172 lab=vss}
T {dummy} 875 1950 0 0 0.25 0.25 {}
N 860 1890 860 1850 {lab=vdd}
N 820 1920 780 1920 {lab=vdd}
N 860 1950 860 1990 {lab=vdd}
N 860 1920 990 1920 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=MPD0 model=pfet_01v8 W=80 L=4 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 1850 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 780 1920 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 860 1990 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 990 1920 0 1 {name=l176 lab=vdd}
T {dummy} 1315 1950 0 0 0.25 0.25 {}
N 1300 1890 1300 1850 {lab=vdd}
N 1260 1920 1220 1920 {lab=vdd}
N 1300 1950 1300 1990 {lab=vdd}
N 1300 1920 1430 1920 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1920 0 0 {name=MPD1 model=pfet_01v8 W=80 L=4 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 1850 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1220 1920 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1300 1990 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1430 1920 0 1 {name=l180 lab=vdd}
T {dummy} 1755 1950 0 0 0.25 0.25 {}
N 1740 1890 1740 1850 {lab=vss}
N 1700 1920 1660 1920 {lab=vss}
N 1740 1950 1740 1990 {lab=vss}
N 1740 1920 1870 1920 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1920 0 0 {name=MND0 model=nfet_01v8 W=30 L=7 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 1850 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1660 1920 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1740 1990 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1870 1920 0 1 {name=l184 lab=vss}
T {dummy} 2195 1950 0 0 0.25 0.25 {}
N 2180 1890 2180 1850 {lab=vss}
N 2140 1920 2100 1920 {lab=vss}
N 2180 1950 2180 1990 {lab=vss}
N 2180 1920 2310 1920 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1920 0 0 {name=MND1 model=nfet_01v8 W=30 L=7 nf=3 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 1850 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 2100 1920 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 2180 1990 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2310 1920 0 1 {name=l188 lab=vss}
