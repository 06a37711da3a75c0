v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP0
l="tcleval($pd(pe_iopad_ws.mp0.l))"
w="tcleval($pd(pe_iopad_ws.mp0.w))"
ng="tcleval($pd(pe_iopad_ws.mp0.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -110 20 -130 {lab=VDD}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
N 20 -50 20 -30 {lab=a_n}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=a_n}
N -20 -80 -40 -80 {lab=A}
C {lab_pin.sym} -40 -80 0 0 {name=l3 lab=A}
N 20 -80 40 -80 {lab=VDD}
C {lab_pin.sym} 40 -80 2 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN0
l="tcleval($pd(pe_iopad_ws.mn0.l))"
w="tcleval($pd(pe_iopad_ws.mn0.w))"
ng="tcleval($pd(pe_iopad_ws.mn0.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 50 20 30 {lab=a_n}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=a_n}
N 20 110 20 130 {lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=VSS}
N -20 80 -40 80 {lab=A}
C {lab_pin.sym} -40 80 0 0 {name=l7 lab=A}
N 20 80 40 80 {lab=VSS}
C {lab_pin.sym} 40 80 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -80 0 0 {name=MP1
l="tcleval($pd(pe_iopad_ws.mp1.l))"
w="tcleval($pd(pe_iopad_ws.mp1.w))"
ng="tcleval($pd(pe_iopad_ws.mp1.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 -110 180 -130 {lab=VDD}
C {lab_pin.sym} 180 -130 0 0 {name=l9 lab=VDD}
N 180 -50 180 -30 {lab=a_b}
C {lab_pin.sym} 180 -30 0 0 {name=l10 lab=a_b}
N 140 -80 120 -80 {lab=a_n}
C {lab_pin.sym} 120 -80 0 0 {name=l11 lab=a_n}
N 180 -80 200 -80 {lab=VDD}
C {lab_pin.sym} 200 -80 2 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=MN1
l="tcleval($pd(pe_iopad_ws.mn1.l))"
w="tcleval($pd(pe_iopad_ws.mn1.w))"
ng="tcleval($pd(pe_iopad_ws.mn1.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 50 180 30 {lab=a_b}
C {lab_pin.sym} 180 30 0 0 {name=l13 lab=a_b}
N 180 110 180 130 {lab=VSS}
C {lab_pin.sym} 180 130 0 0 {name=l14 lab=VSS}
N 140 80 120 80 {lab=a_n}
C {lab_pin.sym} 120 80 0 0 {name=l15 lab=a_n}
N 180 80 200 80 {lab=VSS}
C {lab_pin.sym} 200 80 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -80 0 0 {name=MPL1
l="tcleval($pd(pe_iopad_ws.mpl1.l))"
w="tcleval($pd(pe_iopad_ws.mpl1.w))"
ng="tcleval($pd(pe_iopad_ws.mpl1.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 380 -110 380 -130 {lab=IOVDD}
C {lab_pin.sym} 380 -130 0 0 {name=l17 lab=IOVDD}
N 380 -50 380 -30 {lab=ls_n}
C {lab_pin.sym} 380 -30 0 0 {name=l18 lab=ls_n}
N 340 -80 320 -80 {lab=ls}
C {lab_pin.sym} 320 -80 0 0 {name=l19 lab=ls}
N 380 -80 400 -80 {lab=IOVDD}
C {lab_pin.sym} 400 -80 2 0 {name=l20 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 80 0 0 {name=MNL1
l="tcleval($pd(pe_iopad_ws.mnl1.l))"
w="tcleval($pd(pe_iopad_ws.mnl1.w))"
ng="tcleval($pd(pe_iopad_ws.mnl1.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 380 50 380 30 {lab=ls_n}
C {lab_pin.sym} 380 30 0 0 {name=l21 lab=ls_n}
N 380 110 380 130 {lab=VSS}
C {lab_pin.sym} 380 130 0 0 {name=l22 lab=VSS}
N 340 80 320 80 {lab=a_b}
C {lab_pin.sym} 320 80 0 0 {name=l23 lab=a_b}
N 380 80 400 80 {lab=VSS}
C {lab_pin.sym} 400 80 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -80 0 0 {name=MPL2
l="tcleval($pd(pe_iopad_ws.mpl2.l))"
w="tcleval($pd(pe_iopad_ws.mpl2.w))"
ng="tcleval($pd(pe_iopad_ws.mpl2.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 540 -110 540 -130 {lab=IOVDD}
C {lab_pin.sym} 540 -130 0 0 {name=l25 lab=IOVDD}
N 540 -50 540 -30 {lab=ls}
C {lab_pin.sym} 540 -30 0 0 {name=l26 lab=ls}
N 500 -80 480 -80 {lab=ls_n}
C {lab_pin.sym} 480 -80 0 0 {name=l27 lab=ls_n}
N 540 -80 560 -80 {lab=IOVDD}
C {lab_pin.sym} 560 -80 2 0 {name=l28 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 80 0 0 {name=MNL2
l="tcleval($pd(pe_iopad_ws.mnl2.l))"
w="tcleval($pd(pe_iopad_ws.mnl2.w))"
ng="tcleval($pd(pe_iopad_ws.mnl2.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 50 540 30 {lab=ls}
C {lab_pin.sym} 540 30 0 0 {name=l29 lab=ls}
N 540 110 540 130 {lab=VSS}
C {lab_pin.sym} 540 130 0 0 {name=l30 lab=VSS}
N 500 80 480 80 {lab=a_n}
C {lab_pin.sym} 480 80 0 0 {name=l31 lab=a_n}
N 540 80 560 80 {lab=VSS}
C {lab_pin.sym} 560 80 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MPU1
l="tcleval($pd(pe_iopad_ws.mpu1.l))"
w="tcleval($pd(pe_iopad_ws.mpu1.w))"
ng="tcleval($pd(pe_iopad_ws.mpu1.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 290 20 270 {lab=IOVDD}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=IOVDD}
N 20 350 20 370 {lab=pu1}
C {lab_pin.sym} 20 370 0 0 {name=l34 lab=pu1}
N -20 320 -40 320 {lab=ls}
C {lab_pin.sym} -40 320 0 0 {name=l35 lab=ls}
N 20 320 40 320 {lab=IOVDD}
C {lab_pin.sym} 40 320 2 0 {name=l36 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNU1
l="tcleval($pd(pe_iopad_ws.mnu1.l))"
w="tcleval($pd(pe_iopad_ws.mnu1.w))"
ng="tcleval($pd(pe_iopad_ws.mnu1.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 450 20 430 {lab=pu1}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=pu1}
N 20 510 20 530 {lab=VSS}
C {lab_pin.sym} 20 530 0 0 {name=l38 lab=VSS}
N -20 480 -40 480 {lab=ls}
C {lab_pin.sym} -40 480 0 0 {name=l39 lab=ls}
N 20 480 40 480 {lab=VSS}
C {lab_pin.sym} 40 480 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 320 0 0 {name=MPU2
l="tcleval($pd(pe_iopad_ws.mpu2.l))"
w="tcleval($pd(pe_iopad_ws.mpu2.w))"
ng="tcleval($pd(pe_iopad_ws.mpu2.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 180 290 180 270 {lab=IOVDD}
C {lab_pin.sym} 180 270 0 0 {name=l41 lab=IOVDD}
N 180 350 180 370 {lab=pu2}
C {lab_pin.sym} 180 370 0 0 {name=l42 lab=pu2}
N 140 320 120 320 {lab=pu1}
C {lab_pin.sym} 120 320 0 0 {name=l43 lab=pu1}
N 180 320 200 320 {lab=IOVDD}
C {lab_pin.sym} 200 320 2 0 {name=l44 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 480 0 0 {name=MNU2
l="tcleval($pd(pe_iopad_ws.mnu2.l))"
w="tcleval($pd(pe_iopad_ws.mnu2.w))"
ng="tcleval($pd(pe_iopad_ws.mnu2.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 450 180 430 {lab=pu2}
C {lab_pin.sym} 180 430 0 0 {name=l45 lab=pu2}
N 180 510 180 530 {lab=VSS}
C {lab_pin.sym} 180 530 0 0 {name=l46 lab=VSS}
N 140 480 120 480 {lab=pu1}
C {lab_pin.sym} 120 480 0 0 {name=l47 lab=pu1}
N 180 480 200 480 {lab=VSS}
C {lab_pin.sym} 200 480 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 320 0 0 {name=MPU3
l="tcleval($pd(pe_iopad_ws.mpu3.l))"
w="tcleval($pd(pe_iopad_ws.mpu3.w))"
ng="tcleval($pd(pe_iopad_ws.mpu3.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 340 290 340 270 {lab=IOVDD}
C {lab_pin.sym} 340 270 0 0 {name=l49 lab=IOVDD}
N 340 350 340 370 {lab=pu3}
C {lab_pin.sym} 340 370 0 0 {name=l50 lab=pu3}
N 300 320 280 320 {lab=pu2}
C {lab_pin.sym} 280 320 0 0 {name=l51 lab=pu2}
N 340 320 360 320 {lab=IOVDD}
C {lab_pin.sym} 360 320 2 0 {name=l52 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 480 0 0 {name=MNU3
l="tcleval($pd(pe_iopad_ws.mnu3.l))"
w="tcleval($pd(pe_iopad_ws.mnu3.w))"
ng="tcleval($pd(pe_iopad_ws.mnu3.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 450 340 430 {lab=pu3}
C {lab_pin.sym} 340 430 0 0 {name=l53 lab=pu3}
N 340 510 340 530 {lab=VSS}
C {lab_pin.sym} 340 530 0 0 {name=l54 lab=VSS}
N 300 480 280 480 {lab=pu2}
C {lab_pin.sym} 280 480 0 0 {name=l55 lab=pu2}
N 340 480 360 480 {lab=VSS}
C {lab_pin.sym} 360 480 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 320 0 0 {name=MTPU
l="tcleval($pd(pe_iopad_ws.mtpu.l))"
w="tcleval($pd(pe_iopad_ws.mtpu.w))"
ng="tcleval($pd(pe_iopad_ws.mtpu.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 290 500 270 {lab=pu3}
C {lab_pin.sym} 500 270 0 0 {name=l57 lab=pu3}
N 500 350 500 370 {lab=pgate}
C {lab_pin.sym} 500 370 0 0 {name=l58 lab=pgate}
N 460 320 440 320 {lab=VBP}
C {lab_pin.sym} 440 320 0 0 {name=l59 lab=VBP}
N 500 320 520 320 {lab=IOVDD}
C {lab_pin.sym} 520 320 2 0 {name=l60 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 480 0 0 {name=MTNU
l="tcleval($pd(pe_iopad_ws.mtnu.l))"
w="tcleval($pd(pe_iopad_ws.mtnu.w))"
ng="tcleval($pd(pe_iopad_ws.mtnu.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 450 500 430 {lab=pgate}
C {lab_pin.sym} 500 430 0 0 {name=l61 lab=pgate}
N 500 510 500 530 {lab=pu3}
C {lab_pin.sym} 500 530 0 0 {name=l62 lab=pu3}
N 460 480 440 480 {lab=VBN}
C {lab_pin.sym} 440 480 0 0 {name=l63 lab=VBN}
N 500 480 520 480 {lab=VSS}
C {lab_pin.sym} 520 480 2 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 400 0 0 {name=MPF
l="tcleval($pd(pe_iopad_ws.mpf.l))"
w="tcleval($pd(pe_iopad_ws.mpf.w))"
ng="tcleval($pd(pe_iopad_ws.mpf.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 660 370 660 350 {lab=IOVDD}
C {lab_pin.sym} 660 350 0 0 {name=l65 lab=IOVDD}
N 660 430 660 450 {lab=PAD}
C {lab_pin.sym} 660 450 0 0 {name=l66 lab=PAD}
N 620 400 600 400 {lab=pgate}
C {lab_pin.sym} 600 400 0 0 {name=l67 lab=pgate}
N 660 400 680 400 {lab=IOVDD}
C {lab_pin.sym} 680 400 2 0 {name=l68 lab=IOVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MPD1
l="tcleval($pd(pe_iopad_ws.mpd1.l))"
w="tcleval($pd(pe_iopad_ws.mpd1.w))"
ng="tcleval($pd(pe_iopad_ws.mpd1.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 690 20 670 {lab=IOVDD}
C {lab_pin.sym} 20 670 0 0 {name=l69 lab=IOVDD}
N 20 750 20 770 {lab=pd1}
C {lab_pin.sym} 20 770 0 0 {name=l70 lab=pd1}
N -20 720 -40 720 {lab=ls}
C {lab_pin.sym} -40 720 0 0 {name=l71 lab=ls}
N 20 720 40 720 {lab=IOVDD}
C {lab_pin.sym} 40 720 2 0 {name=l72 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MND1
l="tcleval($pd(pe_iopad_ws.mnd1.l))"
w="tcleval($pd(pe_iopad_ws.mnd1.w))"
ng="tcleval($pd(pe_iopad_ws.mnd1.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 850 20 830 {lab=pd1}
C {lab_pin.sym} 20 830 0 0 {name=l73 lab=pd1}
N 20 910 20 930 {lab=VSS}
C {lab_pin.sym} 20 930 0 0 {name=l74 lab=VSS}
N -20 880 -40 880 {lab=ls}
C {lab_pin.sym} -40 880 0 0 {name=l75 lab=ls}
N 20 880 40 880 {lab=VSS}
C {lab_pin.sym} 40 880 2 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 720 0 0 {name=MPD2
l="tcleval($pd(pe_iopad_ws.mpd2.l))"
w="tcleval($pd(pe_iopad_ws.mpd2.w))"
ng="tcleval($pd(pe_iopad_ws.mpd2.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 180 690 180 670 {lab=IOVDD}
C {lab_pin.sym} 180 670 0 0 {name=l77 lab=IOVDD}
N 180 750 180 770 {lab=pd2}
C {lab_pin.sym} 180 770 0 0 {name=l78 lab=pd2}
N 140 720 120 720 {lab=pd1}
C {lab_pin.sym} 120 720 0 0 {name=l79 lab=pd1}
N 180 720 200 720 {lab=IOVDD}
C {lab_pin.sym} 200 720 2 0 {name=l80 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 880 0 0 {name=MND2
l="tcleval($pd(pe_iopad_ws.mnd2.l))"
w="tcleval($pd(pe_iopad_ws.mnd2.w))"
ng="tcleval($pd(pe_iopad_ws.mnd2.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 850 180 830 {lab=pd2}
C {lab_pin.sym} 180 830 0 0 {name=l81 lab=pd2}
N 180 910 180 930 {lab=VSS}
C {lab_pin.sym} 180 930 0 0 {name=l82 lab=VSS}
N 140 880 120 880 {lab=pd1}
C {lab_pin.sym} 120 880 0 0 {name=l83 lab=pd1}
N 180 880 200 880 {lab=VSS}
C {lab_pin.sym} 200 880 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 720 0 0 {name=MPD3
l="tcleval($pd(pe_iopad_ws.mpd3.l))"
w="tcleval($pd(pe_iopad_ws.mpd3.w))"
ng="tcleval($pd(pe_iopad_ws.mpd3.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 340 690 340 670 {lab=IOVDD}
C {lab_pin.sym} 340 670 0 0 {name=l85 lab=IOVDD}
N 340 750 340 770 {lab=pd3}
C {lab_pin.sym} 340 770 0 0 {name=l86 lab=pd3}
N 300 720 280 720 {lab=pd2}
C {lab_pin.sym} 280 720 0 0 {name=l87 lab=pd2}
N 340 720 360 720 {lab=IOVDD}
C {lab_pin.sym} 360 720 2 0 {name=l88 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 880 0 0 {name=MND3
l="tcleval($pd(pe_iopad_ws.mnd3.l))"
w="tcleval($pd(pe_iopad_ws.mnd3.w))"
ng="tcleval($pd(pe_iopad_ws.mnd3.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 850 340 830 {lab=pd3}
C {lab_pin.sym} 340 830 0 0 {name=l89 lab=pd3}
N 340 910 340 930 {lab=VSS}
C {lab_pin.sym} 340 930 0 0 {name=l90 lab=VSS}
N 300 880 280 880 {lab=pd2}
C {lab_pin.sym} 280 880 0 0 {name=l91 lab=pd2}
N 340 880 360 880 {lab=VSS}
C {lab_pin.sym} 360 880 2 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 720 0 0 {name=MTPD
l="tcleval($pd(pe_iopad_ws.mtpd.l))"
w="tcleval($pd(pe_iopad_ws.mtpd.w))"
ng="tcleval($pd(pe_iopad_ws.mtpd.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 690 500 670 {lab=pd3}
C {lab_pin.sym} 500 670 0 0 {name=l93 lab=pd3}
N 500 750 500 770 {lab=ngate}
C {lab_pin.sym} 500 770 0 0 {name=l94 lab=ngate}
N 460 720 440 720 {lab=VBP}
C {lab_pin.sym} 440 720 0 0 {name=l95 lab=VBP}
N 500 720 520 720 {lab=IOVDD}
C {lab_pin.sym} 520 720 2 0 {name=l96 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 880 0 0 {name=MTND
l="tcleval($pd(pe_iopad_ws.mtnd.l))"
w="tcleval($pd(pe_iopad_ws.mtnd.w))"
ng="tcleval($pd(pe_iopad_ws.mtnd.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 850 500 830 {lab=ngate}
C {lab_pin.sym} 500 830 0 0 {name=l97 lab=ngate}
N 500 910 500 930 {lab=pd3}
C {lab_pin.sym} 500 930 0 0 {name=l98 lab=pd3}
N 460 880 440 880 {lab=VBN}
C {lab_pin.sym} 440 880 0 0 {name=l99 lab=VBN}
N 500 880 520 880 {lab=VSS}
C {lab_pin.sym} 520 880 2 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 0 0 {name=MNF
l="tcleval($pd(pe_iopad_ws.mnf.l))"
w="tcleval($pd(pe_iopad_ws.mnf.w))"
ng="tcleval($pd(pe_iopad_ws.mnf.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 770 660 750 {lab=PAD}
C {lab_pin.sym} 660 750 0 0 {name=l101 lab=PAD}
N 660 830 660 850 {lab=VSS}
C {lab_pin.sym} 660 850 0 0 {name=l102 lab=VSS}
N 620 800 600 800 {lab=ngate}
C {lab_pin.sym} 600 800 0 0 {name=l103 lab=ngate}
N 660 800 680 800 {lab=VSS}
C {lab_pin.sym} 680 800 2 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MCP
l="tcleval($pd(pe_iopad_ws.mcp.l))"
w="tcleval($pd(pe_iopad_ws.mcp.w))"
ng="tcleval($pd(pe_iopad_ws.mcp.ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 820 370 820 350 {lab=IOVDD}
C {lab_pin.sym} 820 350 0 0 {name=l105 lab=IOVDD}
N 820 430 820 450 {lab=PAD}
C {lab_pin.sym} 820 450 0 0 {name=l106 lab=PAD}
N 780 400 760 400 {lab=IOVDD}
C {lab_pin.sym} 760 400 0 0 {name=l107 lab=IOVDD}
N 820 400 840 400 {lab=IOVDD}
C {lab_pin.sym} 840 400 2 0 {name=l108 lab=IOVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MCN
l="tcleval($pd(pe_iopad_ws.mcn.l))"
w="tcleval($pd(pe_iopad_ws.mcn.w))"
ng="tcleval($pd(pe_iopad_ws.mcn.ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 770 820 750 {lab=PAD}
C {lab_pin.sym} 820 750 0 0 {name=l109 lab=PAD}
N 820 830 820 850 {lab=VSS}
C {lab_pin.sym} 820 850 0 0 {name=l110 lab=VSS}
N 780 800 760 800 {lab=VSS}
C {lab_pin.sym} 760 800 0 0 {name=l111 lab=VSS}
N 820 800 840 800 {lab=VSS}
C {lab_pin.sym} 840 800 2 0 {name=l112 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=VBN}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=VBP}
C {opin.sym} -60 -300 0 0 {name=p4 lab=PAD}
C {iopin.sym} 80 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} 80 -260 0 0 {name=p6 lab=IOVDD}
C {iopin.sym} 80 -220 0 0 {name=p7 lab=VSS}
