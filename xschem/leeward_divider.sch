v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.py from xschem/leaves/leeward_divider.py. Do not edit by hand.} 0 -240 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vref}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vhalf}
T {upper leg, 4 x 30k} 415 35 0 0 0.25 0.25 {}
N 400 30 400 70 {lab=vref}
N 400 -30 400 -70 {lab=t1}
N 380 0 340 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RT1 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 400 -70 0 0 {name=l2 lab=t1}
C {lab_pin.sym} 340 0 0 0 {name=l3 lab=vss}
T {upper leg} 855 35 0 0 0.25 0.25 {}
N 840 30 840 70 {lab=t1}
N 840 -30 840 -70 {lab=t2}
N 820 0 780 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RT2 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l4 lab=t1}
C {lab_pin.sym} 840 -70 0 0 {name=l5 lab=t2}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=vss}
T {upper leg} 1295 35 0 0 0.25 0.25 {}
N 1280 30 1280 70 {lab=t2}
N 1280 -30 1280 -70 {lab=t3}
N 1260 0 1220 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=RT3 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l7 lab=t2}
C {lab_pin.sym} 1280 -70 0 0 {name=l8 lab=t3}
C {lab_pin.sym} 1220 0 0 0 {name=l9 lab=vss}
T {upper leg} 1735 35 0 0 0.25 0.25 {}
N 1720 30 1720 70 {lab=t3}
N 1720 -30 1720 -70 {lab=vhalf}
N 1700 0 1660 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 0 0 0 {name=RT4 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l10 lab=t3}
C {lab_pin.sym} 1720 -70 0 0 {name=l11 lab=vhalf}
C {lab_pin.sym} 1660 0 0 0 {name=l12 lab=vss}
T {lower leg, same unit for ratio} 415 355 0 0 0.25 0.25 {}
N 400 350 400 390 {lab=vhalf}
N 400 290 400 250 {lab=b1}
N 380 320 340 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 320 0 0 {name=RB1 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 390 0 0 {name=l13 lab=vhalf}
C {lab_pin.sym} 400 250 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 340 320 0 0 {name=l15 lab=vss}
T {lower leg} 855 355 0 0 0.25 0.25 {}
N 840 350 840 390 {lab=b1}
N 840 290 840 250 {lab=b2}
N 820 320 780 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 320 0 0 {name=RB2 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 390 0 0 {name=l16 lab=b1}
C {lab_pin.sym} 840 250 0 0 {name=l17 lab=b2}
C {lab_pin.sym} 780 320 0 0 {name=l18 lab=vss}
T {lower leg} 1295 355 0 0 0.25 0.25 {}
N 1280 350 1280 390 {lab=b2}
N 1280 290 1280 250 {lab=b3}
N 1260 320 1220 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 320 0 0 {name=RB3 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l19 lab=b2}
C {lab_pin.sym} 1280 250 0 0 {name=l20 lab=b3}
C {lab_pin.sym} 1220 320 0 0 {name=l21 lab=vss}
T {lower leg} 1735 355 0 0 0.25 0.25 {}
N 1720 350 1720 390 {lab=b3}
N 1720 290 1720 250 {lab=vss}
N 1700 320 1660 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 320 0 0 {name=RB4 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 390 0 0 {name=l22 lab=b3}
C {lab_pin.sym} 1720 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1660 320 0 0 {name=l24 lab=vss}
