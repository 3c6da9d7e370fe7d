v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/rref_string.py. Edit the script, not this file.} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=rtop}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim4}
T {R_fixed, 52 units, heads counted} -20 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 50 2 1 {name=RF0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 80 0 100 {}
N -20 50 -20 130 {}
C {sky130_fd_pr/res_high_po.sym} 0 130 2 1 {name=RF1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 160 0 180 {}
N -20 130 -20 210 {}
C {sky130_fd_pr/res_high_po.sym} 0 210 2 1 {name=RF2 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 240 0 260 {}
N -20 210 -20 290 {}
C {sky130_fd_pr/res_high_po.sym} 0 290 2 1 {name=RF3 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 320 0 340 {}
N -20 290 -20 370 {}
C {sky130_fd_pr/res_high_po.sym} 0 370 2 1 {name=RF4 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 400 0 420 {}
N -20 370 -20 450 {}
C {sky130_fd_pr/res_high_po.sym} 0 450 2 1 {name=RF5 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 480 0 500 {}
N -20 450 -20 530 {}
C {sky130_fd_pr/res_high_po.sym} 0 530 2 1 {name=RF6 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 560 0 580 {}
N -20 530 -20 610 {}
C {sky130_fd_pr/res_high_po.sym} 0 610 2 1 {name=RF7 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 640 0 660 {}
N -20 610 -20 690 {}
C {sky130_fd_pr/res_high_po.sym} 0 690 2 1 {name=RF8 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 720 0 740 {}
N -20 690 -20 770 {}
C {sky130_fd_pr/res_high_po.sym} 0 770 2 1 {name=RF9 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 800 0 820 {}
N -20 770 -20 850 {}
C {sky130_fd_pr/res_high_po.sym} 0 850 2 1 {name=RF10 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 880 0 900 {}
N -20 850 -20 930 {}
C {sky130_fd_pr/res_high_po.sym} 0 930 2 1 {name=RF11 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 960 0 980 {}
N -20 930 -20 1010 {}
C {sky130_fd_pr/res_high_po.sym} 0 1010 2 1 {name=RF12 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 0 1040 0 1060 {}
N -20 1010 -20 1090 {}
N 0 0 0 20 {}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=rtop}
C {lab_pin.sym} -20 1090 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 0 1060 0 0 {name=l3 lab=f13}
C {sky130_fd_pr/res_high_po.sym} 240 50 2 1 {name=RF13 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 80 240 100 {}
N 220 50 220 130 {}
C {sky130_fd_pr/res_high_po.sym} 240 130 2 1 {name=RF14 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 160 240 180 {}
N 220 130 220 210 {}
C {sky130_fd_pr/res_high_po.sym} 240 210 2 1 {name=RF15 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 240 240 260 {}
N 220 210 220 290 {}
C {sky130_fd_pr/res_high_po.sym} 240 290 2 1 {name=RF16 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 320 240 340 {}
N 220 290 220 370 {}
C {sky130_fd_pr/res_high_po.sym} 240 370 2 1 {name=RF17 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 400 240 420 {}
N 220 370 220 450 {}
C {sky130_fd_pr/res_high_po.sym} 240 450 2 1 {name=RF18 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 480 240 500 {}
N 220 450 220 530 {}
C {sky130_fd_pr/res_high_po.sym} 240 530 2 1 {name=RF19 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 560 240 580 {}
N 220 530 220 610 {}
C {sky130_fd_pr/res_high_po.sym} 240 610 2 1 {name=RF20 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 640 240 660 {}
N 220 610 220 690 {}
C {sky130_fd_pr/res_high_po.sym} 240 690 2 1 {name=RF21 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 720 240 740 {}
N 220 690 220 770 {}
C {sky130_fd_pr/res_high_po.sym} 240 770 2 1 {name=RF22 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 800 240 820 {}
N 220 770 220 850 {}
C {sky130_fd_pr/res_high_po.sym} 240 850 2 1 {name=RF23 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 880 240 900 {}
N 220 850 220 930 {}
C {sky130_fd_pr/res_high_po.sym} 240 930 2 1 {name=RF24 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 960 240 980 {}
N 220 930 220 1010 {}
C {sky130_fd_pr/res_high_po.sym} 240 1010 2 1 {name=RF25 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 240 1040 240 1060 {}
N 220 1010 220 1090 {}
N 240 0 240 20 {}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=f13}
C {lab_pin.sym} 220 1090 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 240 1060 0 0 {name=l6 lab=f26}
C {sky130_fd_pr/res_high_po.sym} 480 50 2 1 {name=RF26 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 80 480 100 {}
N 460 50 460 130 {}
C {sky130_fd_pr/res_high_po.sym} 480 130 2 1 {name=RF27 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 160 480 180 {}
N 460 130 460 210 {}
C {sky130_fd_pr/res_high_po.sym} 480 210 2 1 {name=RF28 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 240 480 260 {}
N 460 210 460 290 {}
C {sky130_fd_pr/res_high_po.sym} 480 290 2 1 {name=RF29 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 320 480 340 {}
N 460 290 460 370 {}
C {sky130_fd_pr/res_high_po.sym} 480 370 2 1 {name=RF30 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 400 480 420 {}
N 460 370 460 450 {}
C {sky130_fd_pr/res_high_po.sym} 480 450 2 1 {name=RF31 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 480 480 500 {}
N 460 450 460 530 {}
C {sky130_fd_pr/res_high_po.sym} 480 530 2 1 {name=RF32 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 560 480 580 {}
N 460 530 460 610 {}
C {sky130_fd_pr/res_high_po.sym} 480 610 2 1 {name=RF33 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 640 480 660 {}
N 460 610 460 690 {}
C {sky130_fd_pr/res_high_po.sym} 480 690 2 1 {name=RF34 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 720 480 740 {}
N 460 690 460 770 {}
C {sky130_fd_pr/res_high_po.sym} 480 770 2 1 {name=RF35 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 800 480 820 {}
N 460 770 460 850 {}
C {sky130_fd_pr/res_high_po.sym} 480 850 2 1 {name=RF36 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 880 480 900 {}
N 460 850 460 930 {}
C {sky130_fd_pr/res_high_po.sym} 480 930 2 1 {name=RF37 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 960 480 980 {}
N 460 930 460 1010 {}
C {sky130_fd_pr/res_high_po.sym} 480 1010 2 1 {name=RF38 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 480 1040 480 1060 {}
N 460 1010 460 1090 {}
N 480 0 480 20 {}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=f26}
C {lab_pin.sym} 460 1090 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 480 1060 0 0 {name=l9 lab=f39}
C {sky130_fd_pr/res_high_po.sym} 720 50 2 1 {name=RF39 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 80 720 100 {}
N 700 50 700 130 {}
C {sky130_fd_pr/res_high_po.sym} 720 130 2 1 {name=RF40 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 160 720 180 {}
N 700 130 700 210 {}
C {sky130_fd_pr/res_high_po.sym} 720 210 2 1 {name=RF41 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 240 720 260 {}
N 700 210 700 290 {}
C {sky130_fd_pr/res_high_po.sym} 720 290 2 1 {name=RF42 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 320 720 340 {}
N 700 290 700 370 {}
C {sky130_fd_pr/res_high_po.sym} 720 370 2 1 {name=RF43 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 400 720 420 {}
N 700 370 700 450 {}
C {sky130_fd_pr/res_high_po.sym} 720 450 2 1 {name=RF44 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 480 720 500 {}
N 700 450 700 530 {}
C {sky130_fd_pr/res_high_po.sym} 720 530 2 1 {name=RF45 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 560 720 580 {}
N 700 530 700 610 {}
C {sky130_fd_pr/res_high_po.sym} 720 610 2 1 {name=RF46 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 640 720 660 {}
N 700 610 700 690 {}
C {sky130_fd_pr/res_high_po.sym} 720 690 2 1 {name=RF47 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 720 720 740 {}
N 700 690 700 770 {}
C {sky130_fd_pr/res_high_po.sym} 720 770 2 1 {name=RF48 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 800 720 820 {}
N 700 770 700 850 {}
C {sky130_fd_pr/res_high_po.sym} 720 850 2 1 {name=RF49 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 880 720 900 {}
N 700 850 700 930 {}
C {sky130_fd_pr/res_high_po.sym} 720 930 2 1 {name=RF50 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 960 720 980 {}
N 700 930 700 1010 {}
C {sky130_fd_pr/res_high_po.sym} 720 1010 2 1 {name=RF51 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 720 1040 720 1060 {}
N 700 1010 700 1090 {}
N 720 0 720 20 {}
C {lab_pin.sym} 720 0 0 0 {name=l10 lab=f39}
C {lab_pin.sym} 700 1090 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 720 1060 0 0 {name=l12 lab=s5}
T {trim ladder, one unit geometry for every bit} 940 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 960 50 2 1 {name=RS4_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 80 960 100 {}
N 940 50 940 130 {}
C {sky130_fd_pr/res_high_po.sym} 960 130 2 1 {name=RS4_1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 160 960 180 {}
N 940 130 940 210 {}
C {sky130_fd_pr/res_high_po.sym} 960 210 2 1 {name=RS4_2 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 240 960 260 {}
N 940 210 940 290 {}
C {sky130_fd_pr/res_high_po.sym} 960 290 2 1 {name=RS4_3 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 320 960 340 {}
N 940 290 940 370 {}
C {sky130_fd_pr/res_high_po.sym} 960 370 2 1 {name=RS4_4 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 400 960 420 {}
N 940 370 940 450 {}
C {sky130_fd_pr/res_high_po.sym} 960 450 2 1 {name=RS4_5 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 480 960 500 {}
N 940 450 940 530 {}
C {sky130_fd_pr/res_high_po.sym} 960 530 2 1 {name=RS4_6 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 560 960 580 {}
N 940 530 940 610 {}
C {sky130_fd_pr/res_high_po.sym} 960 610 2 1 {name=RS4_7 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 640 960 660 {}
N 940 610 940 690 {}
C {sky130_fd_pr/res_high_po.sym} 960 690 2 1 {name=RS4_8 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 720 960 740 {}
N 940 690 940 770 {}
C {sky130_fd_pr/res_high_po.sym} 960 770 2 1 {name=RS4_9 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 800 960 820 {}
N 940 770 940 850 {}
C {sky130_fd_pr/res_high_po.sym} 960 850 2 1 {name=RS4_10 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 880 960 900 {}
N 940 850 940 930 {}
C {sky130_fd_pr/res_high_po.sym} 960 930 2 1 {name=RS4_11 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 960 960 980 {}
N 940 930 940 1010 {}
C {sky130_fd_pr/res_high_po.sym} 960 1010 2 1 {name=RS4_12 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 1040 960 1060 {}
N 940 1010 940 1090 {}
C {sky130_fd_pr/res_high_po.sym} 960 1090 2 1 {name=RS4_13 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 1120 960 1140 {}
N 940 1090 940 1170 {}
C {sky130_fd_pr/res_high_po.sym} 960 1170 2 1 {name=RS4_14 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 1200 960 1220 {}
N 940 1170 940 1250 {}
C {sky130_fd_pr/res_high_po.sym} 960 1250 2 1 {name=RS4_15 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 960 1280 960 1300 {}
N 940 1250 940 1330 {}
N 960 0 960 20 {}
C {lab_pin.sym} 960 0 0 0 {name=l13 lab=s5}
C {lab_pin.sym} 940 1330 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 960 1300 0 0 {name=l15 lab=s4}
T {bit 4, 16 units} 990 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MS4 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 960 20 1200 20 {}
N 1200 20 1200 70 {}
N 1200 130 1200 1300 {}
N 1200 1300 960 1300 {}
N 1160 100 1120 100 {}
C {lab_pin.sym} 1120 100 0 0 {name=l16 lab=trim4}
N 1200 100 1240 100 {}
C {lab_pin.sym} 1240 100 0 1 {name=l17 lab=vss}
T {bypass, Ron under 10%
of a unit at ss_cold} 1210 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1440 50 2 1 {name=RS3_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1440 80 1440 100 {}
N 1420 50 1420 130 {}
C {sky130_fd_pr/res_high_po.sym} 1440 130 2 1 {name=RS3_1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1440 160 1440 180 {}
N 1420 130 1420 210 {}
C {sky130_fd_pr/res_high_po.sym} 1440 210 2 1 {name=RS3_2 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1440 240 1440 260 {}
N 1420 210 1420 290 {}
C {sky130_fd_pr/res_high_po.sym} 1440 290 2 1 {name=RS3_3 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1440 320 1440 340 {}
N 1420 290 1420 370 {}
C {sky130_fd_pr/res_high_po.sym} 1440 370 2 1 {name=RS3_4 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1440 400 1440 420 {}
N 1420 370 1420 450 {}
C {sky130_fd_pr/res_high_po.sym} 1440 450 2 1 {name=RS3_5 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1440 480 1440 500 {}
N 1420 450 1420 530 {}
C {sky130_fd_pr/res_high_po.sym} 1440 530 2 1 {name=RS3_6 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1440 560 1440 580 {}
N 1420 530 1420 610 {}
C {sky130_fd_pr/res_high_po.sym} 1440 610 2 1 {name=RS3_7 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1440 640 1440 660 {}
N 1420 610 1420 690 {}
N 1440 0 1440 20 {}
C {lab_pin.sym} 1440 0 0 0 {name=l18 lab=s4}
C {lab_pin.sym} 1420 690 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1440 660 0 0 {name=l20 lab=s3}
T {bit 3, 8 units} 1470 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 100 0 0 {name=MS3 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 1440 20 1680 20 {}
N 1680 20 1680 70 {}
N 1680 130 1680 660 {}
N 1680 660 1440 660 {}
N 1640 100 1600 100 {}
C {lab_pin.sym} 1600 100 0 0 {name=l21 lab=trim3}
N 1680 100 1720 100 {}
C {lab_pin.sym} 1720 100 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 50 2 1 {name=RS2_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1920 80 1920 100 {}
N 1900 50 1900 130 {}
C {sky130_fd_pr/res_high_po.sym} 1920 130 2 1 {name=RS2_1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1920 160 1920 180 {}
N 1900 130 1900 210 {}
C {sky130_fd_pr/res_high_po.sym} 1920 210 2 1 {name=RS2_2 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1920 240 1920 260 {}
N 1900 210 1900 290 {}
C {sky130_fd_pr/res_high_po.sym} 1920 290 2 1 {name=RS2_3 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 1920 320 1920 340 {}
N 1900 290 1900 370 {}
N 1920 0 1920 20 {}
C {lab_pin.sym} 1920 0 0 0 {name=l23 lab=s3}
C {lab_pin.sym} 1900 370 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1920 340 0 0 {name=l25 lab=s2}
T {bit 2, 4 units} 1950 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 100 0 0 {name=MS2 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 1920 20 2160 20 {}
N 2160 20 2160 70 {}
N 2160 130 2160 340 {}
N 2160 340 1920 340 {}
N 2120 100 2080 100 {}
C {lab_pin.sym} 2080 100 0 0 {name=l26 lab=trim2}
N 2160 100 2200 100 {}
C {lab_pin.sym} 2200 100 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 50 2 1 {name=RS1_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 2400 80 2400 100 {}
N 2380 50 2380 130 {}
C {sky130_fd_pr/res_high_po.sym} 2400 130 2 1 {name=RS1_1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 2400 160 2400 180 {}
N 2380 130 2380 210 {}
N 2400 0 2400 20 {}
C {lab_pin.sym} 2400 0 0 0 {name=l28 lab=s2}
C {lab_pin.sym} 2380 210 0 0 {name=l29 lab=vss}
N 2400 180 2400 200 {}
C {lab_pin.sym} 2400 200 0 0 {name=l30 lab=s1}
T {bit 1, 2 units} 2430 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 100 0 0 {name=MS1 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 2400 20 2640 20 {}
N 2640 20 2640 70 {}
N 2640 130 2640 200 {}
N 2640 200 2400 200 {}
N 2600 100 2560 100 {}
C {lab_pin.sym} 2560 100 0 0 {name=l31 lab=trim1}
N 2640 100 2680 100 {}
C {lab_pin.sym} 2680 100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2880 50 2 1 {name=RS0_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
N 2880 80 2880 100 {}
N 2860 50 2860 130 {}
N 2880 0 2880 20 {}
C {lab_pin.sym} 2880 0 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 2860 130 0 0 {name=l34 lab=vss}
N 2880 100 2880 200 {}
C {lab_pin.sym} 2880 200 0 0 {name=l35 lab=vss}
T {bit 0, 1 units} 2910 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=MS0 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
N 2880 20 3120 20 {}
N 3120 20 3120 70 {}
N 3120 130 3120 200 {}
N 3120 200 2880 200 {}
N 3080 100 3040 100 {}
C {lab_pin.sym} 3040 100 0 0 {name=l36 lab=trim0}
N 3120 100 3160 100 {}
C {lab_pin.sym} 3160 100 0 1 {name=l37 lab=vss}
