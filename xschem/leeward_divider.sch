v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference divider} 160 -170 0 0 0.4 0.4 {}
T {upper leg, 4 x 30k} 520 130 0 0 0.25 0.25 {}
T {lower leg, same unit for ratio} 520 530 0 0 0.25 0.25 {}
C {iopin.sym} 160 -80 0 1 {name=p1 lab=vref}
C {iopin.sym} 160 780 0 1 {name=p2 lab=vss}
C {iopin.sym} 640 350 0 0 {name=p3 lab=vhalf}
N 160 -80 400 -80 {lab=vref}
N 400 -80 400 -30 {lab=vref}
C {sky130_fd_pr/res_high_po.sym} 400 0 2 1 {name=RT1 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
N 400 30 400 50 {lab=t1}
N 400 50 400 70 {lab=t1}
C {lab_pin.sym} 400 50 0 1 {name=l1 lab=t1}
C {sky130_fd_pr/res_high_po.sym} 400 100 2 1 {name=RT2 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
N 400 130 400 150 {lab=t2}
N 400 150 400 170 {lab=t2}
C {lab_pin.sym} 400 150 0 1 {name=l2 lab=t2}
C {sky130_fd_pr/res_high_po.sym} 400 200 2 1 {name=RT3 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
N 400 230 400 250 {lab=t3}
N 400 250 400 270 {lab=t3}
C {lab_pin.sym} 400 250 0 1 {name=l3 lab=t3}
C {sky130_fd_pr/res_high_po.sym} 400 300 2 1 {name=RT4 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
N 400 330 400 350 {lab=vhalf}
N 400 350 400 370 {lab=vhalf}
N 400 350 640 350 {lab=vhalf}
C {sky130_fd_pr/res_high_po.sym} 400 400 2 1 {name=RB1 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
N 400 430 400 450 {lab=b1}
N 400 450 400 470 {lab=b1}
C {lab_pin.sym} 400 450 0 1 {name=l4 lab=b1}
C {sky130_fd_pr/res_high_po.sym} 400 500 2 1 {name=RB2 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
N 400 530 400 550 {lab=b2}
N 400 550 400 570 {lab=b2}
C {lab_pin.sym} 400 550 0 1 {name=l5 lab=b2}
C {sky130_fd_pr/res_high_po.sym} 400 600 2 1 {name=RB3 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
N 400 630 400 650 {lab=b3}
N 400 650 400 670 {lab=b3}
C {lab_pin.sym} 400 650 0 1 {name=l6 lab=b3}
C {sky130_fd_pr/res_high_po.sym} 400 700 2 1 {name=RB4 model=res_high_po W=1.41 L=128 mult=1 spiceprefix=X}
N 400 730 400 780 {lab=vss}
N 160 780 340 780 {lab=vss}
N 340 780 400 780 {lab=vss}
N 380 0 340 0 {lab=vss}
N 380 100 340 100 {lab=vss}
N 380 200 340 200 {lab=vss}
N 380 300 340 300 {lab=vss}
N 380 400 340 400 {lab=vss}
N 380 500 340 500 {lab=vss}
N 380 600 340 600 {lab=vss}
N 380 700 340 700 {lab=vss}
N 340 0 340 100 {lab=vss}
N 340 100 340 200 {lab=vss}
N 340 200 340 300 {lab=vss}
N 340 300 340 400 {lab=vss}
N 340 400 340 500 {lab=vss}
N 340 500 340 600 {lab=vss}
N 340 600 340 700 {lab=vss}
N 340 700 340 780 {lab=vss}
