v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.py from xschem/leaves/leeward_ota.py. Do not edit by hand.} 0 -240 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=pd}
C {ipin.sym} 0 120 0 0 {name=p4 lab=inp}
C {ipin.sym} 0 160 0 0 {name=p5 lab=inn}
C {ipin.sym} 0 200 0 0 {name=p6 lab=vbp}
C {iopin.sym} 0 240 0 0 {name=p7 lab=out}
T {tail, 2 bias units, 5 uA} 435 30 0 0 0.25 0.25 {}
N 420 -30 420 -70 {lab=vdd}
N 380 0 340 0 {lab=vbp}
N 420 30 420 70 {lab=tail}
N 420 0 550 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MT0 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 420 70 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 550 0 0 1 {name=l4 lab=vdd}
N 860 -30 860 -70 {lab=vdd}
N 820 0 780 0 {lab=vbp}
N 860 30 860 70 {lab=tail}
N 860 0 990 0 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MT1 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 -70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 860 70 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 990 0 0 1 {name=l8 lab=vdd}
T {input, well on source, gm/I
near 18} 1315 30 0 0 0.25 0.25 {}
N 1300 -30 1300 -70 {lab=tail}
N 1260 0 1220 0 {lab=inn}
N 1300 30 1300 70 {lab=d1}
N 1300 0 1430 0 {lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M1 model=pfet_01v8_lvt W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 -70 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1300 70 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 1430 0 0 1 {name=l12 lab=tail}
T {input} 1755 30 0 0 0.25 0.25 {}
N 1740 -30 1740 -70 {lab=tail}
N 1700 0 1660 0 {lab=inp}
N 1740 30 1740 70 {lab=x}
N 1740 0 1870 0 {lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 0 0 0 {name=M2 model=pfet_01v8_lvt W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 -70 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1660 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1740 70 0 0 {name=l15 lab=x}
C {lab_pin.sym} 1870 0 0 1 {name=l16 lab=tail}
T {mirror diode} 2195 30 0 0 0.25 0.25 {}
N 2180 -30 2180 -70 {lab=d1}
N 2140 0 2100 0 {lab=d1}
N 2180 30 2180 70 {lab=vss}
N 2180 0 2310 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M3 model=nfet_01v8 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 -70 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 2100 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 2180 70 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2310 0 0 1 {name=l20 lab=vss}
T {mirror} 435 350 0 0 0.25 0.25 {}
N 420 290 420 250 {lab=x}
N 380 320 340 320 {lab=d1}
N 420 350 420 390 {lab=vss}
N 420 320 550 320 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=M4 model=nfet_01v8 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 250 0 0 {name=l21 lab=x}
C {lab_pin.sym} 340 320 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 420 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 550 320 0 1 {name=l24 lab=vss}
T {12 x M4 density, gm2 for the
gp pole} 875 350 0 0 0.25 0.25 {}
N 860 290 860 250 {lab=out}
N 820 320 780 320 {lab=x}
N 860 350 860 390 {lab=vss}
N 860 320 990 320 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=M5 model=nfet_01v8 W=24 L=1 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l25 lab=out}
C {lab_pin.sym} 780 320 0 0 {name=l26 lab=x}
C {lab_pin.sym} 860 390 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 990 320 0 1 {name=l28 lab=vss}
T {load, 12 bias units, 30 uA} 1315 350 0 0 0.25 0.25 {}
N 1300 290 1300 250 {lab=vdd}
N 1260 320 1220 320 {lab=vbp}
N 1300 350 1300 390 {lab=out}
N 1300 320 1430 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 320 0 0 {name=ML0 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 250 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1300 390 0 0 {name=l31 lab=out}
C {lab_pin.sym} 1430 320 0 1 {name=l32 lab=vdd}
N 1740 290 1740 250 {lab=vdd}
N 1700 320 1660 320 {lab=vbp}
N 1740 350 1740 390 {lab=out}
N 1740 320 1870 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 320 0 0 {name=ML1 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 250 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1660 320 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1740 390 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1870 320 0 1 {name=l36 lab=vdd}
N 2180 290 2180 250 {lab=vdd}
N 2140 320 2100 320 {lab=vbp}
N 2180 350 2180 390 {lab=out}
N 2180 320 2310 320 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 320 0 0 {name=ML2 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 250 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2100 320 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 2180 390 0 0 {name=l39 lab=out}
C {lab_pin.sym} 2310 320 0 1 {name=l40 lab=vdd}
N 420 610 420 570 {lab=vdd}
N 380 640 340 640 {lab=vbp}
N 420 670 420 710 {lab=out}
N 420 640 550 640 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=ML3 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 340 640 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 420 710 0 0 {name=l43 lab=out}
C {lab_pin.sym} 550 640 0 1 {name=l44 lab=vdd}
N 860 610 860 570 {lab=vdd}
N 820 640 780 640 {lab=vbp}
N 860 670 860 710 {lab=out}
N 860 640 990 640 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 640 0 0 {name=ML4 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 780 640 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 860 710 0 0 {name=l47 lab=out}
C {lab_pin.sym} 990 640 0 1 {name=l48 lab=vdd}
N 1300 610 1300 570 {lab=vdd}
N 1260 640 1220 640 {lab=vbp}
N 1300 670 1300 710 {lab=out}
N 1300 640 1430 640 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 640 0 0 {name=ML5 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 640 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1300 710 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1430 640 0 1 {name=l52 lab=vdd}
N 1740 610 1740 570 {lab=vdd}
N 1700 640 1660 640 {lab=vbp}
N 1740 670 1740 710 {lab=out}
N 1740 640 1870 640 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 640 0 0 {name=ML6 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1660 640 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 1740 710 0 0 {name=l55 lab=out}
C {lab_pin.sym} 1870 640 0 1 {name=l56 lab=vdd}
N 2180 610 2180 570 {lab=vdd}
N 2140 640 2100 640 {lab=vbp}
N 2180 670 2180 710 {lab=out}
N 2180 640 2310 640 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 640 0 0 {name=ML7 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2100 640 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 2180 710 0 0 {name=l59 lab=out}
C {lab_pin.sym} 2310 640 0 1 {name=l60 lab=vdd}
N 420 930 420 890 {lab=vdd}
N 380 960 340 960 {lab=vbp}
N 420 990 420 1030 {lab=out}
N 420 960 550 960 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 960 0 0 {name=ML8 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 340 960 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 420 1030 0 0 {name=l63 lab=out}
C {lab_pin.sym} 550 960 0 1 {name=l64 lab=vdd}
N 860 930 860 890 {lab=vdd}
N 820 960 780 960 {lab=vbp}
N 860 990 860 1030 {lab=out}
N 860 960 990 960 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 960 0 0 {name=ML9 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 890 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 860 1030 0 0 {name=l67 lab=out}
C {lab_pin.sym} 990 960 0 1 {name=l68 lab=vdd}
N 1300 930 1300 890 {lab=vdd}
N 1260 960 1220 960 {lab=vbp}
N 1300 990 1300 1030 {lab=out}
N 1300 960 1430 960 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 960 0 0 {name=ML10 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 890 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1220 960 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 1300 1030 0 0 {name=l71 lab=out}
C {lab_pin.sym} 1430 960 0 1 {name=l72 lab=vdd}
N 1740 930 1740 890 {lab=vdd}
N 1700 960 1660 960 {lab=vbp}
N 1740 990 1740 1030 {lab=out}
N 1740 960 1870 960 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 960 0 0 {name=ML11 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1740 890 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1660 960 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1740 1030 0 0 {name=l75 lab=out}
C {lab_pin.sym} 1870 960 0 1 {name=l76 lab=vdd}
T {sets GBW near 500 kHz} 2175 1000 0 0 0.25 0.25 {}
N 2160 930 2160 890 {lab=out}
N 2160 990 2160 1030 {lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 960 0 0 {name=CC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 890 0 0 {name=l77 lab=out}
C {lab_pin.sym} 2160 1030 0 0 {name=l78 lab=z}
T {nulling, about 3.5k} 415 1315 0 0 0.25 0.25 {}
N 400 1310 400 1350 {lab=z}
N 400 1250 400 1210 {lab=x}
N 380 1280 340 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1280 0 0 {name=RZ model=res_high_po W=1.41 L=14 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 1350 0 0 {name=l79 lab=z}
C {lab_pin.sym} 400 1210 0 0 {name=l80 lab=x}
C {lab_pin.sym} 340 1280 0 0 {name=l81 lab=vss}
T {holds the second stage off} 875 1310 0 0 0.25 0.25 {}
N 860 1250 860 1210 {lab=x}
N 820 1280 780 1280 {lab=pd}
N 860 1310 860 1350 {lab=vss}
N 860 1280 990 1280 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=MPD model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 1210 0 0 {name=l82 lab=x}
C {lab_pin.sym} 780 1280 0 0 {name=l83 lab=pd}
C {lab_pin.sym} 860 1350 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 990 1280 0 1 {name=l85 lab=vss}
