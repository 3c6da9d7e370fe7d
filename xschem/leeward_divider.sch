v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/divider_string.py. Edit the script, not this file.} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vhalf}
T {upper leg, 156 short units (766 Ohm each at 27 C)} -20 -130 0 0 0.35 0.35 {}
T {half of each is contact head, which the combined models give no
temperature coefficient, so vhalf rises about 0.013 %/K against the ladder} -20 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 50 2 1 {name=RT0 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 80 0 100 {}
N -20 50 -20 130 {}
C {sky130_fd_pr/res_high_po.sym} 0 130 2 1 {name=RT1 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 160 0 180 {}
N -20 130 -20 210 {}
C {sky130_fd_pr/res_high_po.sym} 0 210 2 1 {name=RT2 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 240 0 260 {}
N -20 210 -20 290 {}
C {sky130_fd_pr/res_high_po.sym} 0 290 2 1 {name=RT3 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 320 0 340 {}
N -20 290 -20 370 {}
C {sky130_fd_pr/res_high_po.sym} 0 370 2 1 {name=RT4 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 400 0 420 {}
N -20 370 -20 450 {}
C {sky130_fd_pr/res_high_po.sym} 0 450 2 1 {name=RT5 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 480 0 500 {}
N -20 450 -20 530 {}
C {sky130_fd_pr/res_high_po.sym} 0 530 2 1 {name=RT6 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 560 0 580 {}
N -20 530 -20 610 {}
C {sky130_fd_pr/res_high_po.sym} 0 610 2 1 {name=RT7 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 640 0 660 {}
N -20 610 -20 690 {}
C {sky130_fd_pr/res_high_po.sym} 0 690 2 1 {name=RT8 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 720 0 740 {}
N -20 690 -20 770 {}
C {sky130_fd_pr/res_high_po.sym} 0 770 2 1 {name=RT9 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 800 0 820 {}
N -20 770 -20 850 {}
C {sky130_fd_pr/res_high_po.sym} 0 850 2 1 {name=RT10 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 880 0 900 {}
N -20 850 -20 930 {}
C {sky130_fd_pr/res_high_po.sym} 0 930 2 1 {name=RT11 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 960 0 980 {}
N -20 930 -20 1010 {}
C {sky130_fd_pr/res_high_po.sym} 0 1010 2 1 {name=RT12 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 0 1040 0 1060 {}
N -20 1010 -20 1090 {}
N 0 0 0 20 {}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=vref}
C {lab_pin.sym} -20 1090 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 0 1060 0 0 {name=l3 lab=t13}
C {sky130_fd_pr/res_high_po.sym} 240 50 2 1 {name=RT13 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 80 240 100 {}
N 220 50 220 130 {}
C {sky130_fd_pr/res_high_po.sym} 240 130 2 1 {name=RT14 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 160 240 180 {}
N 220 130 220 210 {}
C {sky130_fd_pr/res_high_po.sym} 240 210 2 1 {name=RT15 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 240 240 260 {}
N 220 210 220 290 {}
C {sky130_fd_pr/res_high_po.sym} 240 290 2 1 {name=RT16 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 320 240 340 {}
N 220 290 220 370 {}
C {sky130_fd_pr/res_high_po.sym} 240 370 2 1 {name=RT17 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 400 240 420 {}
N 220 370 220 450 {}
C {sky130_fd_pr/res_high_po.sym} 240 450 2 1 {name=RT18 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 480 240 500 {}
N 220 450 220 530 {}
C {sky130_fd_pr/res_high_po.sym} 240 530 2 1 {name=RT19 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 560 240 580 {}
N 220 530 220 610 {}
C {sky130_fd_pr/res_high_po.sym} 240 610 2 1 {name=RT20 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 640 240 660 {}
N 220 610 220 690 {}
C {sky130_fd_pr/res_high_po.sym} 240 690 2 1 {name=RT21 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 720 240 740 {}
N 220 690 220 770 {}
C {sky130_fd_pr/res_high_po.sym} 240 770 2 1 {name=RT22 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 800 240 820 {}
N 220 770 220 850 {}
C {sky130_fd_pr/res_high_po.sym} 240 850 2 1 {name=RT23 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 880 240 900 {}
N 220 850 220 930 {}
C {sky130_fd_pr/res_high_po.sym} 240 930 2 1 {name=RT24 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 960 240 980 {}
N 220 930 220 1010 {}
C {sky130_fd_pr/res_high_po.sym} 240 1010 2 1 {name=RT25 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 240 1040 240 1060 {}
N 220 1010 220 1090 {}
N 240 0 240 20 {}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=t13}
C {lab_pin.sym} 220 1090 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 240 1060 0 0 {name=l6 lab=t26}
C {sky130_fd_pr/res_high_po.sym} 480 50 2 1 {name=RT26 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 80 480 100 {}
N 460 50 460 130 {}
C {sky130_fd_pr/res_high_po.sym} 480 130 2 1 {name=RT27 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 160 480 180 {}
N 460 130 460 210 {}
C {sky130_fd_pr/res_high_po.sym} 480 210 2 1 {name=RT28 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 240 480 260 {}
N 460 210 460 290 {}
C {sky130_fd_pr/res_high_po.sym} 480 290 2 1 {name=RT29 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 320 480 340 {}
N 460 290 460 370 {}
C {sky130_fd_pr/res_high_po.sym} 480 370 2 1 {name=RT30 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 400 480 420 {}
N 460 370 460 450 {}
C {sky130_fd_pr/res_high_po.sym} 480 450 2 1 {name=RT31 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 480 480 500 {}
N 460 450 460 530 {}
C {sky130_fd_pr/res_high_po.sym} 480 530 2 1 {name=RT32 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 560 480 580 {}
N 460 530 460 610 {}
C {sky130_fd_pr/res_high_po.sym} 480 610 2 1 {name=RT33 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 640 480 660 {}
N 460 610 460 690 {}
C {sky130_fd_pr/res_high_po.sym} 480 690 2 1 {name=RT34 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 720 480 740 {}
N 460 690 460 770 {}
C {sky130_fd_pr/res_high_po.sym} 480 770 2 1 {name=RT35 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 800 480 820 {}
N 460 770 460 850 {}
C {sky130_fd_pr/res_high_po.sym} 480 850 2 1 {name=RT36 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 880 480 900 {}
N 460 850 460 930 {}
C {sky130_fd_pr/res_high_po.sym} 480 930 2 1 {name=RT37 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 960 480 980 {}
N 460 930 460 1010 {}
C {sky130_fd_pr/res_high_po.sym} 480 1010 2 1 {name=RT38 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 480 1040 480 1060 {}
N 460 1010 460 1090 {}
N 480 0 480 20 {}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=t26}
C {lab_pin.sym} 460 1090 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 480 1060 0 0 {name=l9 lab=t39}
C {sky130_fd_pr/res_high_po.sym} 720 50 2 1 {name=RT39 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 80 720 100 {}
N 700 50 700 130 {}
C {sky130_fd_pr/res_high_po.sym} 720 130 2 1 {name=RT40 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 160 720 180 {}
N 700 130 700 210 {}
C {sky130_fd_pr/res_high_po.sym} 720 210 2 1 {name=RT41 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 240 720 260 {}
N 700 210 700 290 {}
C {sky130_fd_pr/res_high_po.sym} 720 290 2 1 {name=RT42 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 320 720 340 {}
N 700 290 700 370 {}
C {sky130_fd_pr/res_high_po.sym} 720 370 2 1 {name=RT43 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 400 720 420 {}
N 700 370 700 450 {}
C {sky130_fd_pr/res_high_po.sym} 720 450 2 1 {name=RT44 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 480 720 500 {}
N 700 450 700 530 {}
C {sky130_fd_pr/res_high_po.sym} 720 530 2 1 {name=RT45 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 560 720 580 {}
N 700 530 700 610 {}
C {sky130_fd_pr/res_high_po.sym} 720 610 2 1 {name=RT46 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 640 720 660 {}
N 700 610 700 690 {}
C {sky130_fd_pr/res_high_po.sym} 720 690 2 1 {name=RT47 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 720 720 740 {}
N 700 690 700 770 {}
C {sky130_fd_pr/res_high_po.sym} 720 770 2 1 {name=RT48 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 800 720 820 {}
N 700 770 700 850 {}
C {sky130_fd_pr/res_high_po.sym} 720 850 2 1 {name=RT49 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 880 720 900 {}
N 700 850 700 930 {}
C {sky130_fd_pr/res_high_po.sym} 720 930 2 1 {name=RT50 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 960 720 980 {}
N 700 930 700 1010 {}
C {sky130_fd_pr/res_high_po.sym} 720 1010 2 1 {name=RT51 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 720 1040 720 1060 {}
N 700 1010 700 1090 {}
N 720 0 720 20 {}
C {lab_pin.sym} 720 0 0 0 {name=l10 lab=t39}
C {lab_pin.sym} 700 1090 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 720 1060 0 0 {name=l12 lab=t52}
C {sky130_fd_pr/res_high_po.sym} 960 50 2 1 {name=RT52 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 80 960 100 {}
N 940 50 940 130 {}
C {sky130_fd_pr/res_high_po.sym} 960 130 2 1 {name=RT53 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 160 960 180 {}
N 940 130 940 210 {}
C {sky130_fd_pr/res_high_po.sym} 960 210 2 1 {name=RT54 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 240 960 260 {}
N 940 210 940 290 {}
C {sky130_fd_pr/res_high_po.sym} 960 290 2 1 {name=RT55 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 320 960 340 {}
N 940 290 940 370 {}
C {sky130_fd_pr/res_high_po.sym} 960 370 2 1 {name=RT56 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 400 960 420 {}
N 940 370 940 450 {}
C {sky130_fd_pr/res_high_po.sym} 960 450 2 1 {name=RT57 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 480 960 500 {}
N 940 450 940 530 {}
C {sky130_fd_pr/res_high_po.sym} 960 530 2 1 {name=RT58 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 560 960 580 {}
N 940 530 940 610 {}
C {sky130_fd_pr/res_high_po.sym} 960 610 2 1 {name=RT59 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 640 960 660 {}
N 940 610 940 690 {}
C {sky130_fd_pr/res_high_po.sym} 960 690 2 1 {name=RT60 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 720 960 740 {}
N 940 690 940 770 {}
C {sky130_fd_pr/res_high_po.sym} 960 770 2 1 {name=RT61 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 800 960 820 {}
N 940 770 940 850 {}
C {sky130_fd_pr/res_high_po.sym} 960 850 2 1 {name=RT62 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 880 960 900 {}
N 940 850 940 930 {}
C {sky130_fd_pr/res_high_po.sym} 960 930 2 1 {name=RT63 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 960 960 980 {}
N 940 930 940 1010 {}
C {sky130_fd_pr/res_high_po.sym} 960 1010 2 1 {name=RT64 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 960 1040 960 1060 {}
N 940 1010 940 1090 {}
N 960 0 960 20 {}
C {lab_pin.sym} 960 0 0 0 {name=l13 lab=t52}
C {lab_pin.sym} 940 1090 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 960 1060 0 0 {name=l15 lab=t65}
C {sky130_fd_pr/res_high_po.sym} 1200 50 2 1 {name=RT65 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 80 1200 100 {}
N 1180 50 1180 130 {}
C {sky130_fd_pr/res_high_po.sym} 1200 130 2 1 {name=RT66 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 160 1200 180 {}
N 1180 130 1180 210 {}
C {sky130_fd_pr/res_high_po.sym} 1200 210 2 1 {name=RT67 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 240 1200 260 {}
N 1180 210 1180 290 {}
C {sky130_fd_pr/res_high_po.sym} 1200 290 2 1 {name=RT68 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 320 1200 340 {}
N 1180 290 1180 370 {}
C {sky130_fd_pr/res_high_po.sym} 1200 370 2 1 {name=RT69 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 400 1200 420 {}
N 1180 370 1180 450 {}
C {sky130_fd_pr/res_high_po.sym} 1200 450 2 1 {name=RT70 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 480 1200 500 {}
N 1180 450 1180 530 {}
C {sky130_fd_pr/res_high_po.sym} 1200 530 2 1 {name=RT71 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 560 1200 580 {}
N 1180 530 1180 610 {}
C {sky130_fd_pr/res_high_po.sym} 1200 610 2 1 {name=RT72 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 640 1200 660 {}
N 1180 610 1180 690 {}
C {sky130_fd_pr/res_high_po.sym} 1200 690 2 1 {name=RT73 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 720 1200 740 {}
N 1180 690 1180 770 {}
C {sky130_fd_pr/res_high_po.sym} 1200 770 2 1 {name=RT74 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 800 1200 820 {}
N 1180 770 1180 850 {}
C {sky130_fd_pr/res_high_po.sym} 1200 850 2 1 {name=RT75 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 880 1200 900 {}
N 1180 850 1180 930 {}
C {sky130_fd_pr/res_high_po.sym} 1200 930 2 1 {name=RT76 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 960 1200 980 {}
N 1180 930 1180 1010 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1010 2 1 {name=RT77 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1200 1040 1200 1060 {}
N 1180 1010 1180 1090 {}
N 1200 0 1200 20 {}
C {lab_pin.sym} 1200 0 0 0 {name=l16 lab=t65}
C {lab_pin.sym} 1180 1090 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1200 1060 0 0 {name=l18 lab=t78}
C {sky130_fd_pr/res_high_po.sym} 1440 50 2 1 {name=RT78 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 80 1440 100 {}
N 1420 50 1420 130 {}
C {sky130_fd_pr/res_high_po.sym} 1440 130 2 1 {name=RT79 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 160 1440 180 {}
N 1420 130 1420 210 {}
C {sky130_fd_pr/res_high_po.sym} 1440 210 2 1 {name=RT80 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 240 1440 260 {}
N 1420 210 1420 290 {}
C {sky130_fd_pr/res_high_po.sym} 1440 290 2 1 {name=RT81 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 320 1440 340 {}
N 1420 290 1420 370 {}
C {sky130_fd_pr/res_high_po.sym} 1440 370 2 1 {name=RT82 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 400 1440 420 {}
N 1420 370 1420 450 {}
C {sky130_fd_pr/res_high_po.sym} 1440 450 2 1 {name=RT83 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 480 1440 500 {}
N 1420 450 1420 530 {}
C {sky130_fd_pr/res_high_po.sym} 1440 530 2 1 {name=RT84 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 560 1440 580 {}
N 1420 530 1420 610 {}
C {sky130_fd_pr/res_high_po.sym} 1440 610 2 1 {name=RT85 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 640 1440 660 {}
N 1420 610 1420 690 {}
C {sky130_fd_pr/res_high_po.sym} 1440 690 2 1 {name=RT86 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 720 1440 740 {}
N 1420 690 1420 770 {}
C {sky130_fd_pr/res_high_po.sym} 1440 770 2 1 {name=RT87 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 800 1440 820 {}
N 1420 770 1420 850 {}
C {sky130_fd_pr/res_high_po.sym} 1440 850 2 1 {name=RT88 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 880 1440 900 {}
N 1420 850 1420 930 {}
C {sky130_fd_pr/res_high_po.sym} 1440 930 2 1 {name=RT89 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 960 1440 980 {}
N 1420 930 1420 1010 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1010 2 1 {name=RT90 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1440 1040 1440 1060 {}
N 1420 1010 1420 1090 {}
N 1440 0 1440 20 {}
C {lab_pin.sym} 1440 0 0 0 {name=l19 lab=t78}
C {lab_pin.sym} 1420 1090 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1440 1060 0 0 {name=l21 lab=t91}
C {sky130_fd_pr/res_high_po.sym} 1680 50 2 1 {name=RT91 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 80 1680 100 {}
N 1660 50 1660 130 {}
C {sky130_fd_pr/res_high_po.sym} 1680 130 2 1 {name=RT92 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 160 1680 180 {}
N 1660 130 1660 210 {}
C {sky130_fd_pr/res_high_po.sym} 1680 210 2 1 {name=RT93 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 240 1680 260 {}
N 1660 210 1660 290 {}
C {sky130_fd_pr/res_high_po.sym} 1680 290 2 1 {name=RT94 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 320 1680 340 {}
N 1660 290 1660 370 {}
C {sky130_fd_pr/res_high_po.sym} 1680 370 2 1 {name=RT95 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 400 1680 420 {}
N 1660 370 1660 450 {}
C {sky130_fd_pr/res_high_po.sym} 1680 450 2 1 {name=RT96 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 480 1680 500 {}
N 1660 450 1660 530 {}
C {sky130_fd_pr/res_high_po.sym} 1680 530 2 1 {name=RT97 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 560 1680 580 {}
N 1660 530 1660 610 {}
C {sky130_fd_pr/res_high_po.sym} 1680 610 2 1 {name=RT98 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 640 1680 660 {}
N 1660 610 1660 690 {}
C {sky130_fd_pr/res_high_po.sym} 1680 690 2 1 {name=RT99 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 720 1680 740 {}
N 1660 690 1660 770 {}
C {sky130_fd_pr/res_high_po.sym} 1680 770 2 1 {name=RT100 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 800 1680 820 {}
N 1660 770 1660 850 {}
C {sky130_fd_pr/res_high_po.sym} 1680 850 2 1 {name=RT101 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 880 1680 900 {}
N 1660 850 1660 930 {}
C {sky130_fd_pr/res_high_po.sym} 1680 930 2 1 {name=RT102 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 960 1680 980 {}
N 1660 930 1660 1010 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1010 2 1 {name=RT103 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1680 1040 1680 1060 {}
N 1660 1010 1660 1090 {}
N 1680 0 1680 20 {}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=t91}
C {lab_pin.sym} 1660 1090 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1680 1060 0 0 {name=l24 lab=t104}
C {sky130_fd_pr/res_high_po.sym} 1920 50 2 1 {name=RT104 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 80 1920 100 {}
N 1900 50 1900 130 {}
C {sky130_fd_pr/res_high_po.sym} 1920 130 2 1 {name=RT105 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 160 1920 180 {}
N 1900 130 1900 210 {}
C {sky130_fd_pr/res_high_po.sym} 1920 210 2 1 {name=RT106 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 240 1920 260 {}
N 1900 210 1900 290 {}
C {sky130_fd_pr/res_high_po.sym} 1920 290 2 1 {name=RT107 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 320 1920 340 {}
N 1900 290 1900 370 {}
C {sky130_fd_pr/res_high_po.sym} 1920 370 2 1 {name=RT108 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 400 1920 420 {}
N 1900 370 1900 450 {}
C {sky130_fd_pr/res_high_po.sym} 1920 450 2 1 {name=RT109 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 480 1920 500 {}
N 1900 450 1900 530 {}
C {sky130_fd_pr/res_high_po.sym} 1920 530 2 1 {name=RT110 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 560 1920 580 {}
N 1900 530 1900 610 {}
C {sky130_fd_pr/res_high_po.sym} 1920 610 2 1 {name=RT111 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 640 1920 660 {}
N 1900 610 1900 690 {}
C {sky130_fd_pr/res_high_po.sym} 1920 690 2 1 {name=RT112 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 720 1920 740 {}
N 1900 690 1900 770 {}
C {sky130_fd_pr/res_high_po.sym} 1920 770 2 1 {name=RT113 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 800 1920 820 {}
N 1900 770 1900 850 {}
C {sky130_fd_pr/res_high_po.sym} 1920 850 2 1 {name=RT114 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 880 1920 900 {}
N 1900 850 1900 930 {}
C {sky130_fd_pr/res_high_po.sym} 1920 930 2 1 {name=RT115 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 960 1920 980 {}
N 1900 930 1900 1010 {}
C {sky130_fd_pr/res_high_po.sym} 1920 1010 2 1 {name=RT116 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 1920 1040 1920 1060 {}
N 1900 1010 1900 1090 {}
N 1920 0 1920 20 {}
C {lab_pin.sym} 1920 0 0 0 {name=l25 lab=t104}
C {lab_pin.sym} 1900 1090 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1920 1060 0 0 {name=l27 lab=t117}
C {sky130_fd_pr/res_high_po.sym} 2160 50 2 1 {name=RT117 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 80 2160 100 {}
N 2140 50 2140 130 {}
C {sky130_fd_pr/res_high_po.sym} 2160 130 2 1 {name=RT118 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 160 2160 180 {}
N 2140 130 2140 210 {}
C {sky130_fd_pr/res_high_po.sym} 2160 210 2 1 {name=RT119 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 240 2160 260 {}
N 2140 210 2140 290 {}
C {sky130_fd_pr/res_high_po.sym} 2160 290 2 1 {name=RT120 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 320 2160 340 {}
N 2140 290 2140 370 {}
C {sky130_fd_pr/res_high_po.sym} 2160 370 2 1 {name=RT121 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 400 2160 420 {}
N 2140 370 2140 450 {}
C {sky130_fd_pr/res_high_po.sym} 2160 450 2 1 {name=RT122 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 480 2160 500 {}
N 2140 450 2140 530 {}
C {sky130_fd_pr/res_high_po.sym} 2160 530 2 1 {name=RT123 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 560 2160 580 {}
N 2140 530 2140 610 {}
C {sky130_fd_pr/res_high_po.sym} 2160 610 2 1 {name=RT124 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 640 2160 660 {}
N 2140 610 2140 690 {}
C {sky130_fd_pr/res_high_po.sym} 2160 690 2 1 {name=RT125 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 720 2160 740 {}
N 2140 690 2140 770 {}
C {sky130_fd_pr/res_high_po.sym} 2160 770 2 1 {name=RT126 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 800 2160 820 {}
N 2140 770 2140 850 {}
C {sky130_fd_pr/res_high_po.sym} 2160 850 2 1 {name=RT127 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 880 2160 900 {}
N 2140 850 2140 930 {}
C {sky130_fd_pr/res_high_po.sym} 2160 930 2 1 {name=RT128 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 960 2160 980 {}
N 2140 930 2140 1010 {}
C {sky130_fd_pr/res_high_po.sym} 2160 1010 2 1 {name=RT129 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2160 1040 2160 1060 {}
N 2140 1010 2140 1090 {}
N 2160 0 2160 20 {}
C {lab_pin.sym} 2160 0 0 0 {name=l28 lab=t117}
C {lab_pin.sym} 2140 1090 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2160 1060 0 0 {name=l30 lab=t130}
C {sky130_fd_pr/res_high_po.sym} 2400 50 2 1 {name=RT130 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 80 2400 100 {}
N 2380 50 2380 130 {}
C {sky130_fd_pr/res_high_po.sym} 2400 130 2 1 {name=RT131 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 160 2400 180 {}
N 2380 130 2380 210 {}
C {sky130_fd_pr/res_high_po.sym} 2400 210 2 1 {name=RT132 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 240 2400 260 {}
N 2380 210 2380 290 {}
C {sky130_fd_pr/res_high_po.sym} 2400 290 2 1 {name=RT133 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 320 2400 340 {}
N 2380 290 2380 370 {}
C {sky130_fd_pr/res_high_po.sym} 2400 370 2 1 {name=RT134 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 400 2400 420 {}
N 2380 370 2380 450 {}
C {sky130_fd_pr/res_high_po.sym} 2400 450 2 1 {name=RT135 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 480 2400 500 {}
N 2380 450 2380 530 {}
C {sky130_fd_pr/res_high_po.sym} 2400 530 2 1 {name=RT136 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 560 2400 580 {}
N 2380 530 2380 610 {}
C {sky130_fd_pr/res_high_po.sym} 2400 610 2 1 {name=RT137 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 640 2400 660 {}
N 2380 610 2380 690 {}
C {sky130_fd_pr/res_high_po.sym} 2400 690 2 1 {name=RT138 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 720 2400 740 {}
N 2380 690 2380 770 {}
C {sky130_fd_pr/res_high_po.sym} 2400 770 2 1 {name=RT139 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 800 2400 820 {}
N 2380 770 2380 850 {}
C {sky130_fd_pr/res_high_po.sym} 2400 850 2 1 {name=RT140 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 880 2400 900 {}
N 2380 850 2380 930 {}
C {sky130_fd_pr/res_high_po.sym} 2400 930 2 1 {name=RT141 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 960 2400 980 {}
N 2380 930 2380 1010 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1010 2 1 {name=RT142 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2400 1040 2400 1060 {}
N 2380 1010 2380 1090 {}
N 2400 0 2400 20 {}
C {lab_pin.sym} 2400 0 0 0 {name=l31 lab=t130}
C {lab_pin.sym} 2380 1090 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 2400 1060 0 0 {name=l33 lab=t143}
C {sky130_fd_pr/res_high_po.sym} 2640 50 2 1 {name=RT143 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 80 2640 100 {}
N 2620 50 2620 130 {}
C {sky130_fd_pr/res_high_po.sym} 2640 130 2 1 {name=RT144 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 160 2640 180 {}
N 2620 130 2620 210 {}
C {sky130_fd_pr/res_high_po.sym} 2640 210 2 1 {name=RT145 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 240 2640 260 {}
N 2620 210 2620 290 {}
C {sky130_fd_pr/res_high_po.sym} 2640 290 2 1 {name=RT146 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 320 2640 340 {}
N 2620 290 2620 370 {}
C {sky130_fd_pr/res_high_po.sym} 2640 370 2 1 {name=RT147 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 400 2640 420 {}
N 2620 370 2620 450 {}
C {sky130_fd_pr/res_high_po.sym} 2640 450 2 1 {name=RT148 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 480 2640 500 {}
N 2620 450 2620 530 {}
C {sky130_fd_pr/res_high_po.sym} 2640 530 2 1 {name=RT149 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 560 2640 580 {}
N 2620 530 2620 610 {}
C {sky130_fd_pr/res_high_po.sym} 2640 610 2 1 {name=RT150 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 640 2640 660 {}
N 2620 610 2620 690 {}
C {sky130_fd_pr/res_high_po.sym} 2640 690 2 1 {name=RT151 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 720 2640 740 {}
N 2620 690 2620 770 {}
C {sky130_fd_pr/res_high_po.sym} 2640 770 2 1 {name=RT152 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 800 2640 820 {}
N 2620 770 2620 850 {}
C {sky130_fd_pr/res_high_po.sym} 2640 850 2 1 {name=RT153 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 880 2640 900 {}
N 2620 850 2620 930 {}
C {sky130_fd_pr/res_high_po.sym} 2640 930 2 1 {name=RT154 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 960 2640 980 {}
N 2620 930 2620 1010 {}
C {sky130_fd_pr/res_high_po.sym} 2640 1010 2 1 {name=RT155 model=res_high_po W=0.69 L=0.51 mult=1 spiceprefix=X}
N 2640 1040 2640 1060 {}
N 2620 1010 2620 1090 {}
N 2640 0 2640 20 {}
C {lab_pin.sym} 2640 0 0 0 {name=l34 lab=t143}
C {lab_pin.sym} 2620 1090 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2640 1060 0 0 {name=l36 lab=vhalf}
T {lower leg, 8 long units} 3100 -130 0 0 0.35 0.35 {}
T {L set so that both legs are
119.5 kOhm at 27 C} 3100 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3120 50 2 1 {name=RB0 model=res_high_po W=1.41 L=63.64 mult=1 spiceprefix=X}
N 3120 80 3120 100 {}
N 3100 50 3100 130 {}
C {sky130_fd_pr/res_high_po.sym} 3120 130 2 1 {name=RB1 model=res_high_po W=1.41 L=63.64 mult=1 spiceprefix=X}
N 3120 160 3120 180 {}
N 3100 130 3100 210 {}
C {sky130_fd_pr/res_high_po.sym} 3120 210 2 1 {name=RB2 model=res_high_po W=1.41 L=63.64 mult=1 spiceprefix=X}
N 3120 240 3120 260 {}
N 3100 210 3100 290 {}
C {sky130_fd_pr/res_high_po.sym} 3120 290 2 1 {name=RB3 model=res_high_po W=1.41 L=63.64 mult=1 spiceprefix=X}
N 3120 320 3120 340 {}
N 3100 290 3100 370 {}
C {sky130_fd_pr/res_high_po.sym} 3120 370 2 1 {name=RB4 model=res_high_po W=1.41 L=63.64 mult=1 spiceprefix=X}
N 3120 400 3120 420 {}
N 3100 370 3100 450 {}
C {sky130_fd_pr/res_high_po.sym} 3120 450 2 1 {name=RB5 model=res_high_po W=1.41 L=63.64 mult=1 spiceprefix=X}
N 3120 480 3120 500 {}
N 3100 450 3100 530 {}
C {sky130_fd_pr/res_high_po.sym} 3120 530 2 1 {name=RB6 model=res_high_po W=1.41 L=63.64 mult=1 spiceprefix=X}
N 3120 560 3120 580 {}
N 3100 530 3100 610 {}
C {sky130_fd_pr/res_high_po.sym} 3120 610 2 1 {name=RB7 model=res_high_po W=1.41 L=63.64 mult=1 spiceprefix=X}
N 3120 640 3120 660 {}
N 3100 610 3100 690 {}
N 3120 0 3120 20 {}
C {lab_pin.sym} 3120 0 0 0 {name=l37 lab=vhalf}
C {lab_pin.sym} 3100 690 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 3120 660 0 0 {name=l39 lab=vss}
