v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage} 160 -520 0 0 0.4 0.4 {}
T {Miller compensation} 880 -250 0 0 0.3 0.3 {}
T {power-down clamp} 680 180 0 0 0.3 0.3 {}
T {second stage} 1400 -520 0 0 0.4 0.4 {}
C {iopin.sym} 0 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 300 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p6 lab=vbp}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=inn}
C {ipin.sym} 0 -60 0 0 {name=p4 lab=inp}
C {ipin.sym} 0 160 0 0 {name=p3 lab=pd}
C {iopin.sym} 3780 -240 0 0 {name=p7 lab=out}

N 0 -420 320 -420 {lab=vdd}
N 320 -420 420 -420 {lab=vdd}
N 420 -420 520 -420 {lab=vdd}
N 520 -420 1400 -420 {lab=vdd}
N 1400 -420 1500 -420 {lab=vdd}
N 1500 -420 1600 -420 {lab=vdd}
N 1600 -420 1700 -420 {lab=vdd}
N 1700 -420 1800 -420 {lab=vdd}
N 1800 -420 1900 -420 {lab=vdd}
N 1900 -420 2000 -420 {lab=vdd}
N 2000 -420 2100 -420 {lab=vdd}
N 2100 -420 2200 -420 {lab=vdd}
N 2200 -420 2300 -420 {lab=vdd}
N 2300 -420 2400 -420 {lab=vdd}
N 2400 -420 2500 -420 {lab=vdd}
N 2500 -420 2600 -420 {lab=vdd}
N 2600 -420 2700 -420 {lab=vdd}
N 2700 -420 2800 -420 {lab=vdd}
N 2800 -420 2900 -420 {lab=vdd}
N 2900 -420 3000 -420 {lab=vdd}
N 3000 -420 3100 -420 {lab=vdd}
N 3100 -420 3200 -420 {lab=vdd}
N 3200 -420 3300 -420 {lab=vdd}
N 3300 -420 3400 -420 {lab=vdd}
N 3400 -420 3500 -420 {lab=vdd}
N 3500 -420 3600 -420 {lab=vdd}
N 3600 -420 3700 -420 {lab=vdd}
N 0 300 220 300 {lab=vss}
N 220 300 320 300 {lab=vss}
N 320 300 520 300 {lab=vss}
N 520 300 620 300 {lab=vss}
N 620 300 760 300 {lab=vss}
N 760 300 860 300 {lab=vss}
N 860 300 1400 300 {lab=vss}
N 1400 300 1500 300 {lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -320 0 0 {name=MT0 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -320 0 1 {name=MT1 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
T {tail, 2 bias units, 5 uA} 575 -295 0 0 0.25 0.25 {}
N 0 -320 280 -320 {lab=vbp}
N 560 -320 600 -320 {lab=vbp}
C {lab_pin.sym} 600 -320 0 1 {name=l1 lab=vbp}
N 320 -420 320 -350 {lab=vdd}
N 520 -420 520 -350 {lab=vdd}
N 320 -320 420 -320 {lab=vdd}
N 520 -320 420 -320 {lab=vdd}
N 420 -320 420 -420 {lab=vdd}
N 320 -290 320 -180 {lab=tail}
N 320 -180 320 -150 {lab=tail}
N 520 -290 520 -180 {lab=tail}
N 520 -180 520 -150 {lab=tail}
N 320 -180 370 -180 {lab=tail}
N 370 -180 420 -180 {lab=tail}
N 420 -180 520 -180 {lab=tail}
C {lab_wire.sym} 370 -180 0 0 {name=l2 lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 0 {name=M1 model=pfet_01v8_lvt W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -120 0 1 {name=M2 model=pfet_01v8_lvt W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 spiceprefix=X}
T {input, well on source,
gm/I near 18} 305 -85 0 1 0.25 0.25 {}
T {input} 535 -85 0 0 0.25 0.25 {}
N 0 -120 280 -120 {lab=inn}
N 560 -120 600 -120 {lab=inp}
C {lab_pin.sym} 600 -120 0 1 {name=l3 lab=inp}
N 320 -120 420 -120 {lab=tail}
N 520 -120 420 -120 {lab=tail}
N 420 -120 420 -180 {lab=tail}

C {sky130_fd_pr/nfet_01v8.sym} 340 40 0 1 {name=M3 model=nfet_01v8 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=M4 model=nfet_01v8 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 spiceprefix=X}
T {mirror diode} 305 75 0 1 0.25 0.25 {}
T {mirror} 535 75 0 0 0.25 0.25 {}
N 320 -90 320 -20 {lab=d1}
N 320 -20 320 10 {lab=d1}
N 320 -20 380 -20 {lab=d1}
N 380 -20 420 -20 {lab=d1}
C {lab_wire.sym} 380 -20 0 0 {name=l4 lab=d1}
N 420 -20 420 40 {lab=d1}
N 360 40 420 40 {lab=d1}
N 420 40 480 40 {lab=d1}
N 520 -90 520 -20 {lab=x}
N 520 -20 520 10 {lab=x}
N 320 70 320 300 {lab=vss}
N 520 70 520 300 {lab=vss}
N 320 40 220 40 {lab=vss}
N 220 40 220 300 {lab=vss}
N 520 40 620 40 {lab=vss}
N 620 40 620 300 {lab=vss}

N 520 -20 700 -20 {lab=x}
N 700 -20 760 -20 {lab=x}
C {lab_wire.sym} 700 -20 0 0 {name=l5 lab=x}
N 760 -20 940 -20 {lab=x}
N 940 -20 1340 -20 {lab=x}
N 1340 -20 1340 40 {lab=x}
N 1340 40 1360 40 {lab=x}

C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=MPD model=nfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 spiceprefix=X}
T {holds the second
stage off} 775 10 0 0 0.25 0.25 {}
N 760 -20 760 70 {lab=x}
N 720 100 700 100 {lab=pd}
C {lab_pin.sym} 700 100 0 0 {name=l6 lab=pd}
N 760 130 760 300 {lab=vss}
N 760 100 860 100 {lab=vss}
N 860 100 860 300 {lab=vss}

C {sky130_fd_pr/res_high_po.sym} 970 -120 3 1 {name=RZ model=res_high_po W=1.41 L=20 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -120 1 0 {name=CC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
T {nulling, about 4.8k, zero near
the loop crossover} 1000 -200 0 0 0.25 0.25 {}
T {sets GBW near 500 kHz} 1245 -100 0 0 0.25 0.25 {}
N 940 -20 940 -120 {lab=x}
N 1000 -120 1080 -120 {lab=z}
N 1080 -120 1170 -120 {lab=z}
C {lab_wire.sym} 1080 -120 0 0 {name=l7 lab=z}
N 970 -140 970 -170 {lab=vss}
C {lab_pin.sym} 970 -170 0 0 {name=l8 lab=vss}
N 1230 -120 1400 -120 {lab=out}

C {sky130_fd_pr/nfet_01v8.sym} 1380 40 0 0 {name=M5 model=nfet_01v8 W=24 L=1 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 spiceprefix=X}
T {12 x M4 density,
gm2 for the gp pole} 1515 30 0 0 0.25 0.25 {}
N 1400 10 1400 -120 {lab=out}
N 1400 -120 1400 -240 {lab=out}
N 1400 70 1400 300 {lab=vss}
N 1400 40 1500 40 {lab=vss}
N 1500 40 1500 300 {lab=vss}

T {load, 12 bias units, 30 uA} 1420 -220 0 0 0.25 0.25 {}
N 1400 -240 1600 -240 {lab=out}
N 1600 -240 1800 -240 {lab=out}
N 1800 -240 2000 -240 {lab=out}
N 2000 -240 2200 -240 {lab=out}
N 2200 -240 2400 -240 {lab=out}
N 2400 -240 2600 -240 {lab=out}
N 2600 -240 2800 -240 {lab=out}
N 2800 -240 3000 -240 {lab=out}
N 3000 -240 3200 -240 {lab=out}
N 3200 -240 3400 -240 {lab=out}
N 3400 -240 3600 -240 {lab=out}
N 3600 -240 3780 -240 {lab=out}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -320 0 0 {name=ML0 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1360 -320 0 0 {name=l10 lab=vbp}
N 1400 -420 1400 -350 {lab=vdd}
N 1400 -290 1400 -240 {lab=out}
N 1400 -320 1500 -320 {lab=vdd}
N 1500 -320 1500 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -320 0 0 {name=ML1 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1560 -320 0 0 {name=l11 lab=vbp}
N 1600 -420 1600 -350 {lab=vdd}
N 1600 -290 1600 -240 {lab=out}
N 1600 -320 1700 -320 {lab=vdd}
N 1700 -320 1700 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -320 0 0 {name=ML2 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1760 -320 0 0 {name=l12 lab=vbp}
N 1800 -420 1800 -350 {lab=vdd}
N 1800 -290 1800 -240 {lab=out}
N 1800 -320 1900 -320 {lab=vdd}
N 1900 -320 1900 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -320 0 0 {name=ML3 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1960 -320 0 0 {name=l13 lab=vbp}
N 2000 -420 2000 -350 {lab=vdd}
N 2000 -290 2000 -240 {lab=out}
N 2000 -320 2100 -320 {lab=vdd}
N 2100 -320 2100 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -320 0 0 {name=ML4 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2160 -320 0 0 {name=l14 lab=vbp}
N 2200 -420 2200 -350 {lab=vdd}
N 2200 -290 2200 -240 {lab=out}
N 2200 -320 2300 -320 {lab=vdd}
N 2300 -320 2300 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -320 0 0 {name=ML5 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2360 -320 0 0 {name=l15 lab=vbp}
N 2400 -420 2400 -350 {lab=vdd}
N 2400 -290 2400 -240 {lab=out}
N 2400 -320 2500 -320 {lab=vdd}
N 2500 -320 2500 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -320 0 0 {name=ML6 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2560 -320 0 0 {name=l16 lab=vbp}
N 2600 -420 2600 -350 {lab=vdd}
N 2600 -290 2600 -240 {lab=out}
N 2600 -320 2700 -320 {lab=vdd}
N 2700 -320 2700 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 -320 0 0 {name=ML7 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2760 -320 0 0 {name=l17 lab=vbp}
N 2800 -420 2800 -350 {lab=vdd}
N 2800 -290 2800 -240 {lab=out}
N 2800 -320 2900 -320 {lab=vdd}
N 2900 -320 2900 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -320 0 0 {name=ML8 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2960 -320 0 0 {name=l18 lab=vbp}
N 3000 -420 3000 -350 {lab=vdd}
N 3000 -290 3000 -240 {lab=out}
N 3000 -320 3100 -320 {lab=vdd}
N 3100 -320 3100 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -320 0 0 {name=ML9 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3160 -320 0 0 {name=l19 lab=vbp}
N 3200 -420 3200 -350 {lab=vdd}
N 3200 -290 3200 -240 {lab=out}
N 3200 -320 3300 -320 {lab=vdd}
N 3300 -320 3300 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 -320 0 0 {name=ML10 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3360 -320 0 0 {name=l20 lab=vbp}
N 3400 -420 3400 -350 {lab=vdd}
N 3400 -290 3400 -240 {lab=out}
N 3400 -320 3500 -320 {lab=vdd}
N 3500 -320 3500 -420 {lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -320 0 0 {name=ML11 model=pfet_01v8_lvt W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3560 -320 0 0 {name=l21 lab=vbp}
N 3600 -420 3600 -350 {lab=vdd}
N 3600 -290 3600 -240 {lab=out}
N 3600 -320 3700 -320 {lab=vdd}
N 3700 -320 3700 -420 {lab=vdd}
