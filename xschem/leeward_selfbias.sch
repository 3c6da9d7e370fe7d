v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.py from xschem/leaves/leeward_selfbias.py. Do not edit by hand.} 0 -240 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=pd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vbn}
T {diode, one vbp unit, 2.5 uA} 435 30 0 0 0.25 0.25 {}
N 420 -30 420 -70 {lab=vdd}
N 380 0 340 0 {lab=vbp}
N 420 30 420 70 {lab=vbp}
N 420 0 550 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP1 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 420 70 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 550 0 0 1 {name=l4 lab=vdd}
T {mirror into MN1, one vbp unit} 875 30 0 0 0.25 0.25 {}
N 860 -30 860 -70 {lab=vdd}
N 820 0 780 0 {lab=vbp}
N 860 30 860 70 {lab=vbn}
N 860 0 990 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MP2 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 -70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 860 70 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 990 0 0 1 {name=l8 lab=vdd}
T {diode, one vbn unit, 2.5 uA} 1315 30 0 0 0.25 0.25 {}
N 1300 -30 1300 -70 {lab=vbn}
N 1260 0 1220 0 {lab=vbn}
N 1300 30 1300 70 {lab=vss}
N 1300 0 1430 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MN1 model=nfet_01v8 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 -70 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1300 70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1430 0 0 1 {name=l12 lab=vss}
T {K = 4 source, four vbn-unit
fingers} 1755 30 0 0 0.25 0.25 {}
N 1740 -30 1740 -70 {lab=vbp}
N 1700 0 1660 0 {lab=vbn}
N 1740 30 1740 70 {lab=res_top}
N 1740 0 1870 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=MN2 model=nfet_01v8 W=8 L=4 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 -70 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1740 70 0 0 {name=l15 lab=res_top}
C {lab_pin.sym} 1870 0 0 1 {name=l16 lab=vss}
T {37 kohm, sets 2.5 uA at tt} 415 355 0 0 0.25 0.25 {}
N 400 350 400 390 {lab=res_top}
N 400 290 400 250 {lab=vss}
N 380 320 340 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 320 0 0 {name=R1 model=res_high_po W=0.69 L=77 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 390 0 0 {name=l17 lab=res_top}
C {lab_pin.sym} 400 250 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 340 320 0 0 {name=l19 lab=vss}
T {start-up, off once vbn rises,
long L limits the kick} 875 350 0 0 0.25 0.25 {}
N 860 290 860 250 {lab=vbp}
N 820 320 780 320 {lab=kick}
N 860 350 860 390 {lab=vss}
N 860 320 990 320 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 320 0 0 {name=MNSTART model=nfet_01v8_lvt W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 780 320 0 0 {name=l21 lab=kick}
C {lab_pin.sym} 860 390 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 990 320 0 1 {name=l23 lab=vss}
T {sense inverter enable, off
with pd} 1315 350 0 0 0.25 0.25 {}
N 1300 290 1300 250 {lab=vdd}
N 1260 320 1220 320 {lab=pd}
N 1300 350 1300 390 {lab=sense_top}
N 1300 320 1430 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 320 0 0 {name=MPEN model=pfet_01v8_lvt W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 250 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l25 lab=pd}
C {lab_pin.sym} 1300 390 0 0 {name=l26 lab=sense_top}
C {lab_pin.sym} 1430 320 0 1 {name=l27 lab=vdd}
T {sense pull-up, regular Vt and
long L for low static current} 1755 350 0 0 0.25 0.25 {}
N 1740 290 1740 250 {lab=sense_top}
N 1700 320 1660 320 {lab=vbn}
N 1740 350 1740 390 {lab=kick}
N 1740 320 1870 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 320 0 0 {name=MPSENSE model=pfet_01v8 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 250 0 0 {name=l28 lab=sense_top}
C {lab_pin.sym} 1660 320 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 1740 390 0 0 {name=l30 lab=kick}
C {lab_pin.sym} 1870 320 0 1 {name=l31 lab=vdd}
T {sense pull-down, vbn unit copy} 435 670 0 0 0.25 0.25 {}
N 420 610 420 570 {lab=kick}
N 380 640 340 640 {lab=vbn}
N 420 670 420 710 {lab=vss}
N 420 640 550 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MNSENSE model=nfet_01v8 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l32 lab=kick}
C {lab_pin.sym} 340 640 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 420 710 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 550 640 0 1 {name=l35 lab=vss}
T {holds the start-up off with pd} 875 670 0 0 0.25 0.25 {}
N 860 610 860 570 {lab=kick}
N 820 640 780 640 {lab=pd}
N 860 670 860 710 {lab=vss}
N 860 640 990 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 640 0 0 {name=MNCLAMP model=nfet_01v8_lvt W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l36 lab=kick}
C {lab_pin.sym} 780 640 0 0 {name=l37 lab=pd}
C {lab_pin.sym} 860 710 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 990 640 0 1 {name=l39 lab=vss}
T {pd inverter, L = 1 for low
leakage} 1315 670 0 0 0.25 0.25 {}
N 1300 610 1300 570 {lab=vdd}
N 1260 640 1220 640 {lab=pd}
N 1300 670 1300 710 {lab=pd_b}
N 1300 640 1430 640 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 640 0 0 {name=MPINV model=pfet_01v8_lvt W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1220 640 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 1300 710 0 0 {name=l42 lab=pd_b}
C {lab_pin.sym} 1430 640 0 1 {name=l43 lab=vdd}
T {pd inverter} 1755 670 0 0 0.25 0.25 {}
N 1740 610 1740 570 {lab=pd_b}
N 1700 640 1660 640 {lab=pd}
N 1740 670 1740 710 {lab=vss}
N 1740 640 1870 640 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 640 0 0 {name=MNINV model=nfet_01v8_lvt W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 570 0 0 {name=l44 lab=pd_b}
C {lab_pin.sym} 1660 640 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 1740 710 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1870 640 0 1 {name=l47 lab=vss}
T {pulls vbp to vdd with pd, L =
1 for low leakage} 435 990 0 0 0.25 0.25 {}
N 420 930 420 890 {lab=vdd}
N 380 960 340 960 {lab=pd_b}
N 420 990 420 1030 {lab=vbp}
N 420 960 550 960 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 960 0 0 {name=MPOFF model=pfet_01v8_lvt W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 340 960 0 0 {name=l49 lab=pd_b}
C {lab_pin.sym} 420 1030 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 550 960 0 1 {name=l51 lab=vdd}
T {pulls vbn to vss with pd} 875 990 0 0 0.25 0.25 {}
N 860 930 860 890 {lab=vbn}
N 820 960 780 960 {lab=pd}
N 860 990 860 1030 {lab=vss}
N 860 960 990 960 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 960 0 0 {name=MNOFF model=nfet_01v8_lvt W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 890 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 780 960 0 0 {name=l53 lab=pd}
C {lab_pin.sym} 860 1030 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 990 960 0 1 {name=l55 lab=vss}
