v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/draw.py from xschem/leaves/leeward_rref.py. Do not edit by hand.} 0 -240 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=rtop}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=trim0}
C {ipin.sym} 0 120 0 0 {name=p4 lab=trim1}
C {ipin.sym} 0 160 0 0 {name=p5 lab=trim2}
C {ipin.sym} 0 200 0 0 {name=p6 lab=trim3}
C {ipin.sym} 0 240 0 0 {name=p7 lab=trim4}
T {R_fixed, 52 units, heads
counted} 415 35 0 0 0.25 0.25 {}
N 400 30 400 70 {lab=rtop}
N 400 -30 400 -70 {lab=f1}
N 380 0 340 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RF0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l1 lab=rtop}
C {lab_pin.sym} 400 -70 0 0 {name=l2 lab=f1}
C {lab_pin.sym} 340 0 0 0 {name=l3 lab=vss}
T {R_fixed unit} 855 35 0 0 0.25 0.25 {}
N 840 30 840 70 {lab=f1}
N 840 -30 840 -70 {lab=f2}
N 820 0 780 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RF1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l4 lab=f1}
C {lab_pin.sym} 840 -70 0 0 {name=l5 lab=f2}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=vss}
T {R_fixed unit} 1295 35 0 0 0.25 0.25 {}
N 1280 30 1280 70 {lab=f2}
N 1280 -30 1280 -70 {lab=f3}
N 1260 0 1220 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=RF2 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 70 0 0 {name=l7 lab=f2}
C {lab_pin.sym} 1280 -70 0 0 {name=l8 lab=f3}
C {lab_pin.sym} 1220 0 0 0 {name=l9 lab=vss}
T {R_fixed unit} 1735 35 0 0 0.25 0.25 {}
N 1720 30 1720 70 {lab=f3}
N 1720 -30 1720 -70 {lab=f4}
N 1700 0 1660 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 0 0 0 {name=RF3 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l10 lab=f3}
C {lab_pin.sym} 1720 -70 0 0 {name=l11 lab=f4}
C {lab_pin.sym} 1660 0 0 0 {name=l12 lab=vss}
T {R_fixed unit} 2175 35 0 0 0.25 0.25 {}
N 2160 30 2160 70 {lab=f4}
N 2160 -30 2160 -70 {lab=f5}
N 2140 0 2100 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 0 0 0 {name=RF4 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2160 70 0 0 {name=l13 lab=f4}
C {lab_pin.sym} 2160 -70 0 0 {name=l14 lab=f5}
C {lab_pin.sym} 2100 0 0 0 {name=l15 lab=vss}
T {R_fixed unit} 2615 35 0 0 0.25 0.25 {}
N 2600 30 2600 70 {lab=f5}
N 2600 -30 2600 -70 {lab=f6}
N 2580 0 2540 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RF5 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 0 {name=l16 lab=f5}
C {lab_pin.sym} 2600 -70 0 0 {name=l17 lab=f6}
C {lab_pin.sym} 2540 0 0 0 {name=l18 lab=vss}
T {R_fixed unit} 3055 35 0 0 0.25 0.25 {}
N 3040 30 3040 70 {lab=f6}
N 3040 -30 3040 -70 {lab=f7}
N 3020 0 2980 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 0 0 0 {name=RF6 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3040 70 0 0 {name=l19 lab=f6}
C {lab_pin.sym} 3040 -70 0 0 {name=l20 lab=f7}
C {lab_pin.sym} 2980 0 0 0 {name=l21 lab=vss}
T {R_fixed unit} 3495 35 0 0 0.25 0.25 {}
N 3480 30 3480 70 {lab=f7}
N 3480 -30 3480 -70 {lab=f8}
N 3460 0 3420 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3480 0 0 0 {name=RF7 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3480 70 0 0 {name=l22 lab=f7}
C {lab_pin.sym} 3480 -70 0 0 {name=l23 lab=f8}
C {lab_pin.sym} 3420 0 0 0 {name=l24 lab=vss}
T {R_fixed unit} 3935 35 0 0 0.25 0.25 {}
N 3920 30 3920 70 {lab=f8}
N 3920 -30 3920 -70 {lab=f9}
N 3900 0 3860 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 0 0 0 {name=RF8 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3920 70 0 0 {name=l25 lab=f8}
C {lab_pin.sym} 3920 -70 0 0 {name=l26 lab=f9}
C {lab_pin.sym} 3860 0 0 0 {name=l27 lab=vss}
T {R_fixed unit} 4375 35 0 0 0.25 0.25 {}
N 4360 30 4360 70 {lab=f9}
N 4360 -30 4360 -70 {lab=f10}
N 4340 0 4300 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4360 0 0 0 {name=RF9 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 4360 70 0 0 {name=l28 lab=f9}
C {lab_pin.sym} 4360 -70 0 0 {name=l29 lab=f10}
C {lab_pin.sym} 4300 0 0 0 {name=l30 lab=vss}
T {R_fixed unit} 415 355 0 0 0.25 0.25 {}
N 400 350 400 390 {lab=f10}
N 400 290 400 250 {lab=f11}
N 380 320 340 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 320 0 0 {name=RF10 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 390 0 0 {name=l31 lab=f10}
C {lab_pin.sym} 400 250 0 0 {name=l32 lab=f11}
C {lab_pin.sym} 340 320 0 0 {name=l33 lab=vss}
T {R_fixed unit} 855 355 0 0 0.25 0.25 {}
N 840 350 840 390 {lab=f11}
N 840 290 840 250 {lab=f12}
N 820 320 780 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 320 0 0 {name=RF11 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 390 0 0 {name=l34 lab=f11}
C {lab_pin.sym} 840 250 0 0 {name=l35 lab=f12}
C {lab_pin.sym} 780 320 0 0 {name=l36 lab=vss}
T {R_fixed unit} 1295 355 0 0 0.25 0.25 {}
N 1280 350 1280 390 {lab=f12}
N 1280 290 1280 250 {lab=f13}
N 1260 320 1220 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 320 0 0 {name=RF12 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l37 lab=f12}
C {lab_pin.sym} 1280 250 0 0 {name=l38 lab=f13}
C {lab_pin.sym} 1220 320 0 0 {name=l39 lab=vss}
T {R_fixed unit} 1735 355 0 0 0.25 0.25 {}
N 1720 350 1720 390 {lab=f13}
N 1720 290 1720 250 {lab=f14}
N 1700 320 1660 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 320 0 0 {name=RF13 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 390 0 0 {name=l40 lab=f13}
C {lab_pin.sym} 1720 250 0 0 {name=l41 lab=f14}
C {lab_pin.sym} 1660 320 0 0 {name=l42 lab=vss}
T {R_fixed unit} 2175 355 0 0 0.25 0.25 {}
N 2160 350 2160 390 {lab=f14}
N 2160 290 2160 250 {lab=f15}
N 2140 320 2100 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 320 0 0 {name=RF14 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2160 390 0 0 {name=l43 lab=f14}
C {lab_pin.sym} 2160 250 0 0 {name=l44 lab=f15}
C {lab_pin.sym} 2100 320 0 0 {name=l45 lab=vss}
T {R_fixed unit} 2615 355 0 0 0.25 0.25 {}
N 2600 350 2600 390 {lab=f15}
N 2600 290 2600 250 {lab=f16}
N 2580 320 2540 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 320 0 0 {name=RF15 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2600 390 0 0 {name=l46 lab=f15}
C {lab_pin.sym} 2600 250 0 0 {name=l47 lab=f16}
C {lab_pin.sym} 2540 320 0 0 {name=l48 lab=vss}
T {R_fixed unit} 3055 355 0 0 0.25 0.25 {}
N 3040 350 3040 390 {lab=f16}
N 3040 290 3040 250 {lab=f17}
N 3020 320 2980 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 320 0 0 {name=RF16 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3040 390 0 0 {name=l49 lab=f16}
C {lab_pin.sym} 3040 250 0 0 {name=l50 lab=f17}
C {lab_pin.sym} 2980 320 0 0 {name=l51 lab=vss}
T {R_fixed unit} 3495 355 0 0 0.25 0.25 {}
N 3480 350 3480 390 {lab=f17}
N 3480 290 3480 250 {lab=f18}
N 3460 320 3420 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3480 320 0 0 {name=RF17 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3480 390 0 0 {name=l52 lab=f17}
C {lab_pin.sym} 3480 250 0 0 {name=l53 lab=f18}
C {lab_pin.sym} 3420 320 0 0 {name=l54 lab=vss}
T {R_fixed unit} 3935 355 0 0 0.25 0.25 {}
N 3920 350 3920 390 {lab=f18}
N 3920 290 3920 250 {lab=f19}
N 3900 320 3860 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 320 0 0 {name=RF18 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3920 390 0 0 {name=l55 lab=f18}
C {lab_pin.sym} 3920 250 0 0 {name=l56 lab=f19}
C {lab_pin.sym} 3860 320 0 0 {name=l57 lab=vss}
T {R_fixed unit} 4375 355 0 0 0.25 0.25 {}
N 4360 350 4360 390 {lab=f19}
N 4360 290 4360 250 {lab=f20}
N 4340 320 4300 320 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4360 320 0 0 {name=RF19 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 4360 390 0 0 {name=l58 lab=f19}
C {lab_pin.sym} 4360 250 0 0 {name=l59 lab=f20}
C {lab_pin.sym} 4300 320 0 0 {name=l60 lab=vss}
T {R_fixed unit} 415 675 0 0 0.25 0.25 {}
N 400 670 400 710 {lab=f20}
N 400 610 400 570 {lab=f21}
N 380 640 340 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 640 0 0 {name=RF20 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 710 0 0 {name=l61 lab=f20}
C {lab_pin.sym} 400 570 0 0 {name=l62 lab=f21}
C {lab_pin.sym} 340 640 0 0 {name=l63 lab=vss}
T {R_fixed unit} 855 675 0 0 0.25 0.25 {}
N 840 670 840 710 {lab=f21}
N 840 610 840 570 {lab=f22}
N 820 640 780 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 640 0 0 {name=RF21 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 710 0 0 {name=l64 lab=f21}
C {lab_pin.sym} 840 570 0 0 {name=l65 lab=f22}
C {lab_pin.sym} 780 640 0 0 {name=l66 lab=vss}
T {R_fixed unit} 1295 675 0 0 0.25 0.25 {}
N 1280 670 1280 710 {lab=f22}
N 1280 610 1280 570 {lab=f23}
N 1260 640 1220 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 640 0 0 {name=RF22 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 710 0 0 {name=l67 lab=f22}
C {lab_pin.sym} 1280 570 0 0 {name=l68 lab=f23}
C {lab_pin.sym} 1220 640 0 0 {name=l69 lab=vss}
T {R_fixed unit} 1735 675 0 0 0.25 0.25 {}
N 1720 670 1720 710 {lab=f23}
N 1720 610 1720 570 {lab=f24}
N 1700 640 1660 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 640 0 0 {name=RF23 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 710 0 0 {name=l70 lab=f23}
C {lab_pin.sym} 1720 570 0 0 {name=l71 lab=f24}
C {lab_pin.sym} 1660 640 0 0 {name=l72 lab=vss}
T {R_fixed unit} 2175 675 0 0 0.25 0.25 {}
N 2160 670 2160 710 {lab=f24}
N 2160 610 2160 570 {lab=f25}
N 2140 640 2100 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 640 0 0 {name=RF24 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2160 710 0 0 {name=l73 lab=f24}
C {lab_pin.sym} 2160 570 0 0 {name=l74 lab=f25}
C {lab_pin.sym} 2100 640 0 0 {name=l75 lab=vss}
T {R_fixed unit} 2615 675 0 0 0.25 0.25 {}
N 2600 670 2600 710 {lab=f25}
N 2600 610 2600 570 {lab=f26}
N 2580 640 2540 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 640 0 0 {name=RF25 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2600 710 0 0 {name=l76 lab=f25}
C {lab_pin.sym} 2600 570 0 0 {name=l77 lab=f26}
C {lab_pin.sym} 2540 640 0 0 {name=l78 lab=vss}
T {R_fixed unit} 3055 675 0 0 0.25 0.25 {}
N 3040 670 3040 710 {lab=f26}
N 3040 610 3040 570 {lab=f27}
N 3020 640 2980 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 640 0 0 {name=RF26 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3040 710 0 0 {name=l79 lab=f26}
C {lab_pin.sym} 3040 570 0 0 {name=l80 lab=f27}
C {lab_pin.sym} 2980 640 0 0 {name=l81 lab=vss}
T {R_fixed unit} 3495 675 0 0 0.25 0.25 {}
N 3480 670 3480 710 {lab=f27}
N 3480 610 3480 570 {lab=f28}
N 3460 640 3420 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3480 640 0 0 {name=RF27 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3480 710 0 0 {name=l82 lab=f27}
C {lab_pin.sym} 3480 570 0 0 {name=l83 lab=f28}
C {lab_pin.sym} 3420 640 0 0 {name=l84 lab=vss}
T {R_fixed unit} 3935 675 0 0 0.25 0.25 {}
N 3920 670 3920 710 {lab=f28}
N 3920 610 3920 570 {lab=f29}
N 3900 640 3860 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 640 0 0 {name=RF28 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3920 710 0 0 {name=l85 lab=f28}
C {lab_pin.sym} 3920 570 0 0 {name=l86 lab=f29}
C {lab_pin.sym} 3860 640 0 0 {name=l87 lab=vss}
T {R_fixed unit} 4375 675 0 0 0.25 0.25 {}
N 4360 670 4360 710 {lab=f29}
N 4360 610 4360 570 {lab=f30}
N 4340 640 4300 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4360 640 0 0 {name=RF29 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 4360 710 0 0 {name=l88 lab=f29}
C {lab_pin.sym} 4360 570 0 0 {name=l89 lab=f30}
C {lab_pin.sym} 4300 640 0 0 {name=l90 lab=vss}
T {R_fixed unit} 415 995 0 0 0.25 0.25 {}
N 400 990 400 1030 {lab=f30}
N 400 930 400 890 {lab=f31}
N 380 960 340 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 960 0 0 {name=RF30 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 1030 0 0 {name=l91 lab=f30}
C {lab_pin.sym} 400 890 0 0 {name=l92 lab=f31}
C {lab_pin.sym} 340 960 0 0 {name=l93 lab=vss}
T {R_fixed unit} 855 995 0 0 0.25 0.25 {}
N 840 990 840 1030 {lab=f31}
N 840 930 840 890 {lab=f32}
N 820 960 780 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 960 0 0 {name=RF31 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 1030 0 0 {name=l94 lab=f31}
C {lab_pin.sym} 840 890 0 0 {name=l95 lab=f32}
C {lab_pin.sym} 780 960 0 0 {name=l96 lab=vss}
T {R_fixed unit} 1295 995 0 0 0.25 0.25 {}
N 1280 990 1280 1030 {lab=f32}
N 1280 930 1280 890 {lab=f33}
N 1260 960 1220 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 960 0 0 {name=RF32 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 0 {name=l97 lab=f32}
C {lab_pin.sym} 1280 890 0 0 {name=l98 lab=f33}
C {lab_pin.sym} 1220 960 0 0 {name=l99 lab=vss}
T {R_fixed unit} 1735 995 0 0 0.25 0.25 {}
N 1720 990 1720 1030 {lab=f33}
N 1720 930 1720 890 {lab=f34}
N 1700 960 1660 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 960 0 0 {name=RF33 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 0 {name=l100 lab=f33}
C {lab_pin.sym} 1720 890 0 0 {name=l101 lab=f34}
C {lab_pin.sym} 1660 960 0 0 {name=l102 lab=vss}
T {R_fixed unit} 2175 995 0 0 0.25 0.25 {}
N 2160 990 2160 1030 {lab=f34}
N 2160 930 2160 890 {lab=f35}
N 2140 960 2100 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 960 0 0 {name=RF34 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2160 1030 0 0 {name=l103 lab=f34}
C {lab_pin.sym} 2160 890 0 0 {name=l104 lab=f35}
C {lab_pin.sym} 2100 960 0 0 {name=l105 lab=vss}
T {R_fixed unit} 2615 995 0 0 0.25 0.25 {}
N 2600 990 2600 1030 {lab=f35}
N 2600 930 2600 890 {lab=f36}
N 2580 960 2540 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 960 0 0 {name=RF35 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2600 1030 0 0 {name=l106 lab=f35}
C {lab_pin.sym} 2600 890 0 0 {name=l107 lab=f36}
C {lab_pin.sym} 2540 960 0 0 {name=l108 lab=vss}
T {R_fixed unit} 3055 995 0 0 0.25 0.25 {}
N 3040 990 3040 1030 {lab=f36}
N 3040 930 3040 890 {lab=f37}
N 3020 960 2980 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 960 0 0 {name=RF36 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3040 1030 0 0 {name=l109 lab=f36}
C {lab_pin.sym} 3040 890 0 0 {name=l110 lab=f37}
C {lab_pin.sym} 2980 960 0 0 {name=l111 lab=vss}
T {R_fixed unit} 3495 995 0 0 0.25 0.25 {}
N 3480 990 3480 1030 {lab=f37}
N 3480 930 3480 890 {lab=f38}
N 3460 960 3420 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3480 960 0 0 {name=RF37 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3480 1030 0 0 {name=l112 lab=f37}
C {lab_pin.sym} 3480 890 0 0 {name=l113 lab=f38}
C {lab_pin.sym} 3420 960 0 0 {name=l114 lab=vss}
T {R_fixed unit} 3935 995 0 0 0.25 0.25 {}
N 3920 990 3920 1030 {lab=f38}
N 3920 930 3920 890 {lab=f39}
N 3900 960 3860 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 960 0 0 {name=RF38 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3920 1030 0 0 {name=l115 lab=f38}
C {lab_pin.sym} 3920 890 0 0 {name=l116 lab=f39}
C {lab_pin.sym} 3860 960 0 0 {name=l117 lab=vss}
T {R_fixed unit} 4375 995 0 0 0.25 0.25 {}
N 4360 990 4360 1030 {lab=f39}
N 4360 930 4360 890 {lab=f40}
N 4340 960 4300 960 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4360 960 0 0 {name=RF39 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 4360 1030 0 0 {name=l118 lab=f39}
C {lab_pin.sym} 4360 890 0 0 {name=l119 lab=f40}
C {lab_pin.sym} 4300 960 0 0 {name=l120 lab=vss}
T {R_fixed unit} 415 1315 0 0 0.25 0.25 {}
N 400 1310 400 1350 {lab=f40}
N 400 1250 400 1210 {lab=f41}
N 380 1280 340 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1280 0 0 {name=RF40 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 1350 0 0 {name=l121 lab=f40}
C {lab_pin.sym} 400 1210 0 0 {name=l122 lab=f41}
C {lab_pin.sym} 340 1280 0 0 {name=l123 lab=vss}
T {R_fixed unit} 855 1315 0 0 0.25 0.25 {}
N 840 1310 840 1350 {lab=f41}
N 840 1250 840 1210 {lab=f42}
N 820 1280 780 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1280 0 0 {name=RF41 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 1350 0 0 {name=l124 lab=f41}
C {lab_pin.sym} 840 1210 0 0 {name=l125 lab=f42}
C {lab_pin.sym} 780 1280 0 0 {name=l126 lab=vss}
T {R_fixed unit} 1295 1315 0 0 0.25 0.25 {}
N 1280 1310 1280 1350 {lab=f42}
N 1280 1250 1280 1210 {lab=f43}
N 1260 1280 1220 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1280 0 0 {name=RF42 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1350 0 0 {name=l127 lab=f42}
C {lab_pin.sym} 1280 1210 0 0 {name=l128 lab=f43}
C {lab_pin.sym} 1220 1280 0 0 {name=l129 lab=vss}
T {R_fixed unit} 1735 1315 0 0 0.25 0.25 {}
N 1720 1310 1720 1350 {lab=f43}
N 1720 1250 1720 1210 {lab=f44}
N 1700 1280 1660 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 1280 0 0 {name=RF43 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 1350 0 0 {name=l130 lab=f43}
C {lab_pin.sym} 1720 1210 0 0 {name=l131 lab=f44}
C {lab_pin.sym} 1660 1280 0 0 {name=l132 lab=vss}
T {R_fixed unit} 2175 1315 0 0 0.25 0.25 {}
N 2160 1310 2160 1350 {lab=f44}
N 2160 1250 2160 1210 {lab=f45}
N 2140 1280 2100 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 1280 0 0 {name=RF44 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2160 1350 0 0 {name=l133 lab=f44}
C {lab_pin.sym} 2160 1210 0 0 {name=l134 lab=f45}
C {lab_pin.sym} 2100 1280 0 0 {name=l135 lab=vss}
T {R_fixed unit} 2615 1315 0 0 0.25 0.25 {}
N 2600 1310 2600 1350 {lab=f45}
N 2600 1250 2600 1210 {lab=f46}
N 2580 1280 2540 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 1280 0 0 {name=RF45 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2600 1350 0 0 {name=l136 lab=f45}
C {lab_pin.sym} 2600 1210 0 0 {name=l137 lab=f46}
C {lab_pin.sym} 2540 1280 0 0 {name=l138 lab=vss}
T {R_fixed unit} 3055 1315 0 0 0.25 0.25 {}
N 3040 1310 3040 1350 {lab=f46}
N 3040 1250 3040 1210 {lab=f47}
N 3020 1280 2980 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 1280 0 0 {name=RF46 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3040 1350 0 0 {name=l139 lab=f46}
C {lab_pin.sym} 3040 1210 0 0 {name=l140 lab=f47}
C {lab_pin.sym} 2980 1280 0 0 {name=l141 lab=vss}
T {R_fixed unit} 3495 1315 0 0 0.25 0.25 {}
N 3480 1310 3480 1350 {lab=f47}
N 3480 1250 3480 1210 {lab=f48}
N 3460 1280 3420 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3480 1280 0 0 {name=RF47 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3480 1350 0 0 {name=l142 lab=f47}
C {lab_pin.sym} 3480 1210 0 0 {name=l143 lab=f48}
C {lab_pin.sym} 3420 1280 0 0 {name=l144 lab=vss}
T {R_fixed unit} 3935 1315 0 0 0.25 0.25 {}
N 3920 1310 3920 1350 {lab=f48}
N 3920 1250 3920 1210 {lab=f49}
N 3900 1280 3860 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 1280 0 0 {name=RF48 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3920 1350 0 0 {name=l145 lab=f48}
C {lab_pin.sym} 3920 1210 0 0 {name=l146 lab=f49}
C {lab_pin.sym} 3860 1280 0 0 {name=l147 lab=vss}
T {R_fixed unit} 4375 1315 0 0 0.25 0.25 {}
N 4360 1310 4360 1350 {lab=f49}
N 4360 1250 4360 1210 {lab=f50}
N 4340 1280 4300 1280 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4360 1280 0 0 {name=RF49 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 4360 1350 0 0 {name=l148 lab=f49}
C {lab_pin.sym} 4360 1210 0 0 {name=l149 lab=f50}
C {lab_pin.sym} 4300 1280 0 0 {name=l150 lab=vss}
T {R_fixed unit} 415 1635 0 0 0.25 0.25 {}
N 400 1630 400 1670 {lab=f50}
N 400 1570 400 1530 {lab=f51}
N 380 1600 340 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=RF50 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 1670 0 0 {name=l151 lab=f50}
C {lab_pin.sym} 400 1530 0 0 {name=l152 lab=f51}
C {lab_pin.sym} 340 1600 0 0 {name=l153 lab=vss}
T {R_fixed unit} 855 1635 0 0 0.25 0.25 {}
N 840 1630 840 1670 {lab=f51}
N 840 1570 840 1530 {lab=s5}
N 820 1600 780 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1600 0 0 {name=RF51 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 1670 0 0 {name=l154 lab=f51}
C {lab_pin.sym} 840 1530 0 0 {name=l155 lab=s5}
C {lab_pin.sym} 780 1600 0 0 {name=l156 lab=vss}
T {segment 4, 16 units} 1295 1635 0 0 0.25 0.25 {}
N 1280 1630 1280 1670 {lab=s5}
N 1280 1570 1280 1530 {lab=s4_1}
N 1260 1600 1220 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1600 0 0 {name=RS4_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 0 {name=l157 lab=s5}
C {lab_pin.sym} 1280 1530 0 0 {name=l158 lab=s4_1}
C {lab_pin.sym} 1220 1600 0 0 {name=l159 lab=vss}
N 1720 1630 1720 1670 {lab=s4_1}
N 1720 1570 1720 1530 {lab=s4_2}
N 1700 1600 1660 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 1600 0 0 {name=RS4_1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 0 {name=l160 lab=s4_1}
C {lab_pin.sym} 1720 1530 0 0 {name=l161 lab=s4_2}
C {lab_pin.sym} 1660 1600 0 0 {name=l162 lab=vss}
N 2160 1630 2160 1670 {lab=s4_2}
N 2160 1570 2160 1530 {lab=s4_3}
N 2140 1600 2100 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 1600 0 0 {name=RS4_2 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2160 1670 0 0 {name=l163 lab=s4_2}
C {lab_pin.sym} 2160 1530 0 0 {name=l164 lab=s4_3}
C {lab_pin.sym} 2100 1600 0 0 {name=l165 lab=vss}
N 2600 1630 2600 1670 {lab=s4_3}
N 2600 1570 2600 1530 {lab=s4_4}
N 2580 1600 2540 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 1600 0 0 {name=RS4_3 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2600 1670 0 0 {name=l166 lab=s4_3}
C {lab_pin.sym} 2600 1530 0 0 {name=l167 lab=s4_4}
C {lab_pin.sym} 2540 1600 0 0 {name=l168 lab=vss}
N 3040 1630 3040 1670 {lab=s4_4}
N 3040 1570 3040 1530 {lab=s4_5}
N 3020 1600 2980 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 1600 0 0 {name=RS4_4 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3040 1670 0 0 {name=l169 lab=s4_4}
C {lab_pin.sym} 3040 1530 0 0 {name=l170 lab=s4_5}
C {lab_pin.sym} 2980 1600 0 0 {name=l171 lab=vss}
N 3480 1630 3480 1670 {lab=s4_5}
N 3480 1570 3480 1530 {lab=s4_6}
N 3460 1600 3420 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3480 1600 0 0 {name=RS4_5 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3480 1670 0 0 {name=l172 lab=s4_5}
C {lab_pin.sym} 3480 1530 0 0 {name=l173 lab=s4_6}
C {lab_pin.sym} 3420 1600 0 0 {name=l174 lab=vss}
N 3920 1630 3920 1670 {lab=s4_6}
N 3920 1570 3920 1530 {lab=s4_7}
N 3900 1600 3860 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 1600 0 0 {name=RS4_6 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3920 1670 0 0 {name=l175 lab=s4_6}
C {lab_pin.sym} 3920 1530 0 0 {name=l176 lab=s4_7}
C {lab_pin.sym} 3860 1600 0 0 {name=l177 lab=vss}
N 4360 1630 4360 1670 {lab=s4_7}
N 4360 1570 4360 1530 {lab=s4_8}
N 4340 1600 4300 1600 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4360 1600 0 0 {name=RS4_7 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 4360 1670 0 0 {name=l178 lab=s4_7}
C {lab_pin.sym} 4360 1530 0 0 {name=l179 lab=s4_8}
C {lab_pin.sym} 4300 1600 0 0 {name=l180 lab=vss}
N 400 1950 400 1990 {lab=s4_8}
N 400 1890 400 1850 {lab=s4_9}
N 380 1920 340 1920 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1920 0 0 {name=RS4_8 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 1990 0 0 {name=l181 lab=s4_8}
C {lab_pin.sym} 400 1850 0 0 {name=l182 lab=s4_9}
C {lab_pin.sym} 340 1920 0 0 {name=l183 lab=vss}
N 840 1950 840 1990 {lab=s4_9}
N 840 1890 840 1850 {lab=s4_10}
N 820 1920 780 1920 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1920 0 0 {name=RS4_9 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 1990 0 0 {name=l184 lab=s4_9}
C {lab_pin.sym} 840 1850 0 0 {name=l185 lab=s4_10}
C {lab_pin.sym} 780 1920 0 0 {name=l186 lab=vss}
N 1280 1950 1280 1990 {lab=s4_10}
N 1280 1890 1280 1850 {lab=s4_11}
N 1260 1920 1220 1920 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1920 0 0 {name=RS4_10 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 1990 0 0 {name=l187 lab=s4_10}
C {lab_pin.sym} 1280 1850 0 0 {name=l188 lab=s4_11}
C {lab_pin.sym} 1220 1920 0 0 {name=l189 lab=vss}
N 1720 1950 1720 1990 {lab=s4_11}
N 1720 1890 1720 1850 {lab=s4_12}
N 1700 1920 1660 1920 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 1920 0 0 {name=RS4_11 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 1990 0 0 {name=l190 lab=s4_11}
C {lab_pin.sym} 1720 1850 0 0 {name=l191 lab=s4_12}
C {lab_pin.sym} 1660 1920 0 0 {name=l192 lab=vss}
N 2160 1950 2160 1990 {lab=s4_12}
N 2160 1890 2160 1850 {lab=s4_13}
N 2140 1920 2100 1920 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 1920 0 0 {name=RS4_12 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2160 1990 0 0 {name=l193 lab=s4_12}
C {lab_pin.sym} 2160 1850 0 0 {name=l194 lab=s4_13}
C {lab_pin.sym} 2100 1920 0 0 {name=l195 lab=vss}
N 2600 1950 2600 1990 {lab=s4_13}
N 2600 1890 2600 1850 {lab=s4_14}
N 2580 1920 2540 1920 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 1920 0 0 {name=RS4_13 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2600 1990 0 0 {name=l196 lab=s4_13}
C {lab_pin.sym} 2600 1850 0 0 {name=l197 lab=s4_14}
C {lab_pin.sym} 2540 1920 0 0 {name=l198 lab=vss}
N 3040 1950 3040 1990 {lab=s4_14}
N 3040 1890 3040 1850 {lab=s4_15}
N 3020 1920 2980 1920 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 1920 0 0 {name=RS4_14 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3040 1990 0 0 {name=l199 lab=s4_14}
C {lab_pin.sym} 3040 1850 0 0 {name=l200 lab=s4_15}
C {lab_pin.sym} 2980 1920 0 0 {name=l201 lab=vss}
N 3480 1950 3480 1990 {lab=s4_15}
N 3480 1890 3480 1850 {lab=s4}
N 3460 1920 3420 1920 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3480 1920 0 0 {name=RS4_15 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3480 1990 0 0 {name=l202 lab=s4_15}
C {lab_pin.sym} 3480 1850 0 0 {name=l203 lab=s4}
C {lab_pin.sym} 3420 1920 0 0 {name=l204 lab=vss}
T {bypass, Ron < 10% of a unit at
ss_cold} 3955 1950 0 0 0.25 0.25 {}
N 3940 1890 3940 1850 {lab=s5}
N 3900 1920 3860 1920 {lab=trim4}
N 3940 1950 3940 1990 {lab=s4}
N 3940 1920 4070 1920 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 1920 0 0 {name=MS4 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3940 1850 0 0 {name=l205 lab=s5}
C {lab_pin.sym} 3860 1920 0 0 {name=l206 lab=trim4}
C {lab_pin.sym} 3940 1990 0 0 {name=l207 lab=s4}
C {lab_pin.sym} 4070 1920 0 1 {name=l208 lab=vss}
T {segment 3, 8 units} 4375 1955 0 0 0.25 0.25 {}
N 4360 1950 4360 1990 {lab=s4}
N 4360 1890 4360 1850 {lab=s3_1}
N 4340 1920 4300 1920 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4360 1920 0 0 {name=RS3_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 4360 1990 0 0 {name=l209 lab=s4}
C {lab_pin.sym} 4360 1850 0 0 {name=l210 lab=s3_1}
C {lab_pin.sym} 4300 1920 0 0 {name=l211 lab=vss}
N 400 2270 400 2310 {lab=s3_1}
N 400 2210 400 2170 {lab=s3_2}
N 380 2240 340 2240 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2240 0 0 {name=RS3_1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 2310 0 0 {name=l212 lab=s3_1}
C {lab_pin.sym} 400 2170 0 0 {name=l213 lab=s3_2}
C {lab_pin.sym} 340 2240 0 0 {name=l214 lab=vss}
N 840 2270 840 2310 {lab=s3_2}
N 840 2210 840 2170 {lab=s3_3}
N 820 2240 780 2240 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 2240 0 0 {name=RS3_2 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 2310 0 0 {name=l215 lab=s3_2}
C {lab_pin.sym} 840 2170 0 0 {name=l216 lab=s3_3}
C {lab_pin.sym} 780 2240 0 0 {name=l217 lab=vss}
N 1280 2270 1280 2310 {lab=s3_3}
N 1280 2210 1280 2170 {lab=s3_4}
N 1260 2240 1220 2240 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 2240 0 0 {name=RS3_3 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 0 {name=l218 lab=s3_3}
C {lab_pin.sym} 1280 2170 0 0 {name=l219 lab=s3_4}
C {lab_pin.sym} 1220 2240 0 0 {name=l220 lab=vss}
N 1720 2270 1720 2310 {lab=s3_4}
N 1720 2210 1720 2170 {lab=s3_5}
N 1700 2240 1660 2240 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 2240 0 0 {name=RS3_4 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 2310 0 0 {name=l221 lab=s3_4}
C {lab_pin.sym} 1720 2170 0 0 {name=l222 lab=s3_5}
C {lab_pin.sym} 1660 2240 0 0 {name=l223 lab=vss}
N 2160 2270 2160 2310 {lab=s3_5}
N 2160 2210 2160 2170 {lab=s3_6}
N 2140 2240 2100 2240 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 2240 0 0 {name=RS3_5 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2160 2310 0 0 {name=l224 lab=s3_5}
C {lab_pin.sym} 2160 2170 0 0 {name=l225 lab=s3_6}
C {lab_pin.sym} 2100 2240 0 0 {name=l226 lab=vss}
N 2600 2270 2600 2310 {lab=s3_6}
N 2600 2210 2600 2170 {lab=s3_7}
N 2580 2240 2540 2240 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 2240 0 0 {name=RS3_6 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2600 2310 0 0 {name=l227 lab=s3_6}
C {lab_pin.sym} 2600 2170 0 0 {name=l228 lab=s3_7}
C {lab_pin.sym} 2540 2240 0 0 {name=l229 lab=vss}
N 3040 2270 3040 2310 {lab=s3_7}
N 3040 2210 3040 2170 {lab=s3}
N 3020 2240 2980 2240 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 2240 0 0 {name=RS3_7 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3040 2310 0 0 {name=l230 lab=s3_7}
C {lab_pin.sym} 3040 2170 0 0 {name=l231 lab=s3}
C {lab_pin.sym} 2980 2240 0 0 {name=l232 lab=vss}
T {bypass} 3515 2270 0 0 0.25 0.25 {}
N 3500 2210 3500 2170 {lab=s4}
N 3460 2240 3420 2240 {lab=trim3}
N 3500 2270 3500 2310 {lab=s3}
N 3500 2240 3630 2240 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3480 2240 0 0 {name=MS3 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3500 2170 0 0 {name=l233 lab=s4}
C {lab_pin.sym} 3420 2240 0 0 {name=l234 lab=trim3}
C {lab_pin.sym} 3500 2310 0 0 {name=l235 lab=s3}
C {lab_pin.sym} 3630 2240 0 1 {name=l236 lab=vss}
T {segment 2, 4 units} 3935 2275 0 0 0.25 0.25 {}
N 3920 2270 3920 2310 {lab=s3}
N 3920 2210 3920 2170 {lab=s2_1}
N 3900 2240 3860 2240 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 2240 0 0 {name=RS2_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3920 2310 0 0 {name=l237 lab=s3}
C {lab_pin.sym} 3920 2170 0 0 {name=l238 lab=s2_1}
C {lab_pin.sym} 3860 2240 0 0 {name=l239 lab=vss}
N 4360 2270 4360 2310 {lab=s2_1}
N 4360 2210 4360 2170 {lab=s2_2}
N 4340 2240 4300 2240 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4360 2240 0 0 {name=RS2_1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 4360 2310 0 0 {name=l240 lab=s2_1}
C {lab_pin.sym} 4360 2170 0 0 {name=l241 lab=s2_2}
C {lab_pin.sym} 4300 2240 0 0 {name=l242 lab=vss}
N 400 2590 400 2630 {lab=s2_2}
N 400 2530 400 2490 {lab=s2_3}
N 380 2560 340 2560 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2560 0 0 {name=RS2_2 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 2630 0 0 {name=l243 lab=s2_2}
C {lab_pin.sym} 400 2490 0 0 {name=l244 lab=s2_3}
C {lab_pin.sym} 340 2560 0 0 {name=l245 lab=vss}
N 840 2590 840 2630 {lab=s2_3}
N 840 2530 840 2490 {lab=s2}
N 820 2560 780 2560 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 2560 0 0 {name=RS2_3 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 840 2630 0 0 {name=l246 lab=s2_3}
C {lab_pin.sym} 840 2490 0 0 {name=l247 lab=s2}
C {lab_pin.sym} 780 2560 0 0 {name=l248 lab=vss}
T {bypass} 1315 2590 0 0 0.25 0.25 {}
N 1300 2530 1300 2490 {lab=s3}
N 1260 2560 1220 2560 {lab=trim2}
N 1300 2590 1300 2630 {lab=s2}
N 1300 2560 1430 2560 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2560 0 0 {name=MS2 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1300 2490 0 0 {name=l249 lab=s3}
C {lab_pin.sym} 1220 2560 0 0 {name=l250 lab=trim2}
C {lab_pin.sym} 1300 2630 0 0 {name=l251 lab=s2}
C {lab_pin.sym} 1430 2560 0 1 {name=l252 lab=vss}
T {segment 1, 2 units} 1735 2595 0 0 0.25 0.25 {}
N 1720 2590 1720 2630 {lab=s2}
N 1720 2530 1720 2490 {lab=s1_1}
N 1700 2560 1660 2560 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 2560 0 0 {name=RS1_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 1720 2630 0 0 {name=l253 lab=s2}
C {lab_pin.sym} 1720 2490 0 0 {name=l254 lab=s1_1}
C {lab_pin.sym} 1660 2560 0 0 {name=l255 lab=vss}
N 2160 2590 2160 2630 {lab=s1_1}
N 2160 2530 2160 2490 {lab=s1}
N 2140 2560 2100 2560 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 2560 0 0 {name=RS1_1 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 2160 2630 0 0 {name=l256 lab=s1_1}
C {lab_pin.sym} 2160 2490 0 0 {name=l257 lab=s1}
C {lab_pin.sym} 2100 2560 0 0 {name=l258 lab=vss}
T {bypass} 2635 2590 0 0 0.25 0.25 {}
N 2620 2530 2620 2490 {lab=s2}
N 2580 2560 2540 2560 {lab=trim1}
N 2620 2590 2620 2630 {lab=s1}
N 2620 2560 2750 2560 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2560 0 0 {name=MS1 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 2490 0 0 {name=l259 lab=s2}
C {lab_pin.sym} 2540 2560 0 0 {name=l260 lab=trim1}
C {lab_pin.sym} 2620 2630 0 0 {name=l261 lab=s1}
C {lab_pin.sym} 2750 2560 0 1 {name=l262 lab=vss}
T {segment 0, 1 units} 3055 2595 0 0 0.25 0.25 {}
N 3040 2590 3040 2630 {lab=s1}
N 3040 2530 3040 2490 {lab=vss}
N 3020 2560 2980 2560 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 2560 0 0 {name=RS0_0 model=res_high_po W=1.41 L=2.8 mult=1 spiceprefix=X}
C {lab_pin.sym} 3040 2630 0 0 {name=l263 lab=s1}
C {lab_pin.sym} 3040 2490 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 2980 2560 0 0 {name=l265 lab=vss}
T {bypass} 3515 2590 0 0 0.25 0.25 {}
N 3500 2530 3500 2490 {lab=s1}
N 3460 2560 3420 2560 {lab=trim0}
N 3500 2590 3500 2630 {lab=vss}
N 3500 2560 3630 2560 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3480 2560 0 0 {name=MS0 model=nfet_01v8 W=20 L=0.15 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3500 2490 0 0 {name=l266 lab=s1}
C {lab_pin.sym} 3420 2560 0 0 {name=l267 lab=trim0}
C {lab_pin.sym} 3500 2630 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 3630 2560 0 1 {name=l269 lab=vss}
