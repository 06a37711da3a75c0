v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pe_sfdly_1.sym} 0 -400 0 0 {name=XD1}
C {lab_pin.sym} -40 -400 0 0 {name=l1 lab=A}
C {lab_pin.sym} 40 -400 2 0 {name=l2 lab=t1}
C {lab_pin.sym} 0 -430 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 0 -370 0 0 {name=l4 lab=VSS}
C {pe_sfdly_1.sym} 200 -400 0 0 {name=XD2}
C {lab_pin.sym} 160 -400 0 0 {name=l5 lab=t1}
C {lab_pin.sym} 240 -400 2 0 {name=l6 lab=t2}
C {lab_pin.sym} 200 -430 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 200 -370 0 0 {name=l8 lab=VSS}
C {pe_sfdly_1.sym} 400 -400 0 0 {name=XD3}
C {lab_pin.sym} 360 -400 0 0 {name=l9 lab=t2}
C {lab_pin.sym} 440 -400 2 0 {name=l10 lab=t3}
C {lab_pin.sym} 400 -430 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 400 -370 0 0 {name=l12 lab=VSS}
C {pe_sfdly_1.sym} 600 -400 0 0 {name=XD4}
C {lab_pin.sym} 560 -400 0 0 {name=l13 lab=t3}
C {lab_pin.sym} 640 -400 2 0 {name=l14 lab=t4}
C {lab_pin.sym} 600 -430 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 600 -370 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPS0
l="tcleval($pd(pe_psf_4.mps0.l))"
w="tcleval($pd(pe_psf_4.mps0.w))"
ng="tcleval($pd(pe_psf_4.mps0.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -60 0 0 {name=l17 lab=S0}
C {lab_pin.sym} 20 -30 2 0 {name=l18 lab=S0B}
C {lab_pin.sym} 20 -90 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -60 2 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNS0
l="tcleval($pd(pe_psf_4.mns0.l))"
w="tcleval($pd(pe_psf_4.mns0.w))"
ng="tcleval($pd(pe_psf_4.mns0.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 60 0 0 {name=l21 lab=S0}
C {lab_pin.sym} 20 30 2 0 {name=l22 lab=S0B}
C {lab_pin.sym} 20 90 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 60 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPS1
l="tcleval($pd(pe_psf_4.mps1.l))"
w="tcleval($pd(pe_psf_4.mps1.w))"
ng="tcleval($pd(pe_psf_4.mps1.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -60 0 0 {name=l25 lab=S1}
C {lab_pin.sym} 220 -30 2 0 {name=l26 lab=S1B}
C {lab_pin.sym} 220 -90 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 220 -60 2 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNS1
l="tcleval($pd(pe_psf_4.mns1.l))"
w="tcleval($pd(pe_psf_4.mns1.w))"
ng="tcleval($pd(pe_psf_4.mns1.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 60 0 0 {name=l29 lab=S1}
C {lab_pin.sym} 220 30 2 0 {name=l30 lab=S1B}
C {lab_pin.sym} 220 90 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 60 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MNT1
l="tcleval($pd(pe_psf_4.mnt1.l))"
w="tcleval($pd(pe_psf_4.mnt1.w))"
ng="tcleval($pd(pe_psf_4.mnt1.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 460 0 0 {name=l33 lab=S0B}
C {lab_pin.sym} 20 430 2 0 {name=l34 lab=t1}
C {lab_pin.sym} 20 490 2 0 {name=l35 lab=t01}
C {lab_pin.sym} 20 460 2 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MPT1
l="tcleval($pd(pe_psf_4.mpt1.l))"
w="tcleval($pd(pe_psf_4.mpt1.w))"
ng="tcleval($pd(pe_psf_4.mpt1.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 340 0 0 {name=l37 lab=S0}
C {lab_pin.sym} 20 370 2 0 {name=l38 lab=t1}
C {lab_pin.sym} 20 310 2 0 {name=l39 lab=t01}
C {lab_pin.sym} 20 340 2 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNT2
l="tcleval($pd(pe_psf_4.mnt2.l))"
w="tcleval($pd(pe_psf_4.mnt2.w))"
ng="tcleval($pd(pe_psf_4.mnt2.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 460 0 0 {name=l41 lab=S0}
C {lab_pin.sym} 220 430 2 0 {name=l42 lab=t2}
C {lab_pin.sym} 220 490 2 0 {name=l43 lab=t01}
C {lab_pin.sym} 220 460 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MPT2
l="tcleval($pd(pe_psf_4.mpt2.l))"
w="tcleval($pd(pe_psf_4.mpt2.w))"
ng="tcleval($pd(pe_psf_4.mpt2.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 340 0 0 {name=l45 lab=S0B}
C {lab_pin.sym} 220 370 2 0 {name=l46 lab=t2}
C {lab_pin.sym} 220 310 2 0 {name=l47 lab=t01}
C {lab_pin.sym} 220 340 2 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MNT3
l="tcleval($pd(pe_psf_4.mnt3.l))"
w="tcleval($pd(pe_psf_4.mnt3.w))"
ng="tcleval($pd(pe_psf_4.mnt3.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 460 0 0 {name=l49 lab=S0B}
C {lab_pin.sym} 420 430 2 0 {name=l50 lab=t3}
C {lab_pin.sym} 420 490 2 0 {name=l51 lab=t23}
C {lab_pin.sym} 420 460 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=MPT3
l="tcleval($pd(pe_psf_4.mpt3.l))"
w="tcleval($pd(pe_psf_4.mpt3.w))"
ng="tcleval($pd(pe_psf_4.mpt3.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 340 0 0 {name=l53 lab=S0}
C {lab_pin.sym} 420 370 2 0 {name=l54 lab=t3}
C {lab_pin.sym} 420 310 2 0 {name=l55 lab=t23}
C {lab_pin.sym} 420 340 2 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MNT4
l="tcleval($pd(pe_psf_4.mnt4.l))"
w="tcleval($pd(pe_psf_4.mnt4.w))"
ng="tcleval($pd(pe_psf_4.mnt4.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 460 0 0 {name=l57 lab=S0}
C {lab_pin.sym} 620 430 2 0 {name=l58 lab=t4}
C {lab_pin.sym} 620 490 2 0 {name=l59 lab=t23}
C {lab_pin.sym} 620 460 2 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=MPT4
l="tcleval($pd(pe_psf_4.mpt4.l))"
w="tcleval($pd(pe_psf_4.mpt4.w))"
ng="tcleval($pd(pe_psf_4.mpt4.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 340 0 0 {name=l61 lab=S0B}
C {lab_pin.sym} 620 370 2 0 {name=l62 lab=t4}
C {lab_pin.sym} 620 310 2 0 {name=l63 lab=t23}
C {lab_pin.sym} 620 340 2 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=MNT5
l="tcleval($pd(pe_psf_4.mnt5.l))"
w="tcleval($pd(pe_psf_4.mnt5.w))"
ng="tcleval($pd(pe_psf_4.mnt5.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 460 0 0 {name=l65 lab=S1B}
C {lab_pin.sym} 820 430 2 0 {name=l66 lab=t01}
C {lab_pin.sym} 820 490 2 0 {name=l67 lab=tap}
C {lab_pin.sym} 820 460 2 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 340 0 0 {name=MPT5
l="tcleval($pd(pe_psf_4.mpt5.l))"
w="tcleval($pd(pe_psf_4.mpt5.w))"
ng="tcleval($pd(pe_psf_4.mpt5.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 340 0 0 {name=l69 lab=S1}
C {lab_pin.sym} 820 370 2 0 {name=l70 lab=t01}
C {lab_pin.sym} 820 310 2 0 {name=l71 lab=tap}
C {lab_pin.sym} 820 340 2 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 460 0 0 {name=MNT6
l="tcleval($pd(pe_psf_4.mnt6.l))"
w="tcleval($pd(pe_psf_4.mnt6.w))"
ng="tcleval($pd(pe_psf_4.mnt6.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 460 0 0 {name=l73 lab=S1}
C {lab_pin.sym} 1020 430 2 0 {name=l74 lab=t23}
C {lab_pin.sym} 1020 490 2 0 {name=l75 lab=tap}
C {lab_pin.sym} 1020 460 2 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 340 0 0 {name=MPT6
l="tcleval($pd(pe_psf_4.mpt6.l))"
w="tcleval($pd(pe_psf_4.mpt6.w))"
ng="tcleval($pd(pe_psf_4.mpt6.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 340 0 0 {name=l77 lab=S1B}
C {lab_pin.sym} 1020 370 2 0 {name=l78 lab=t23}
C {lab_pin.sym} 1020 310 2 0 {name=l79 lab=tap}
C {lab_pin.sym} 1020 340 2 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MNC1
l="tcleval($pd(pe_psf_4.mnc1.l))"
w="tcleval($pd(pe_psf_4.mnc1.w))"
ng="tcleval($pd(pe_psf_4.mnc1.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 860 0 0 {name=l81 lab=S0B}
C {lab_pin.sym} 20 830 2 0 {name=l82 lab=A}
C {lab_pin.sym} 20 890 2 0 {name=l83 lab=c01}
C {lab_pin.sym} 20 860 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MPC1
l="tcleval($pd(pe_psf_4.mpc1.l))"
w="tcleval($pd(pe_psf_4.mpc1.w))"
ng="tcleval($pd(pe_psf_4.mpc1.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 740 0 0 {name=l85 lab=S0}
C {lab_pin.sym} 20 770 2 0 {name=l86 lab=A}
C {lab_pin.sym} 20 710 2 0 {name=l87 lab=c01}
C {lab_pin.sym} 20 740 2 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MNC2
l="tcleval($pd(pe_psf_4.mnc2.l))"
w="tcleval($pd(pe_psf_4.mnc2.w))"
ng="tcleval($pd(pe_psf_4.mnc2.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 860 0 0 {name=l89 lab=S0}
C {lab_pin.sym} 220 830 2 0 {name=l90 lab=A}
C {lab_pin.sym} 220 890 2 0 {name=l91 lab=c01}
C {lab_pin.sym} 220 860 2 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 740 0 0 {name=MPC2
l="tcleval($pd(pe_psf_4.mpc2.l))"
w="tcleval($pd(pe_psf_4.mpc2.w))"
ng="tcleval($pd(pe_psf_4.mpc2.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 740 0 0 {name=l93 lab=S0B}
C {lab_pin.sym} 220 770 2 0 {name=l94 lab=A}
C {lab_pin.sym} 220 710 2 0 {name=l95 lab=c01}
C {lab_pin.sym} 220 740 2 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=MNC3
l="tcleval($pd(pe_psf_4.mnc3.l))"
w="tcleval($pd(pe_psf_4.mnc3.w))"
ng="tcleval($pd(pe_psf_4.mnc3.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 860 0 0 {name=l97 lab=S0B}
C {lab_pin.sym} 420 830 2 0 {name=l98 lab=A}
C {lab_pin.sym} 420 890 2 0 {name=l99 lab=c23}
C {lab_pin.sym} 420 860 2 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 740 0 0 {name=MPC3
l="tcleval($pd(pe_psf_4.mpc3.l))"
w="tcleval($pd(pe_psf_4.mpc3.w))"
ng="tcleval($pd(pe_psf_4.mpc3.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 740 0 0 {name=l101 lab=S0}
C {lab_pin.sym} 420 770 2 0 {name=l102 lab=A}
C {lab_pin.sym} 420 710 2 0 {name=l103 lab=c23}
C {lab_pin.sym} 420 740 2 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=MNC4
l="tcleval($pd(pe_psf_4.mnc4.l))"
w="tcleval($pd(pe_psf_4.mnc4.w))"
ng="tcleval($pd(pe_psf_4.mnc4.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 860 0 0 {name=l105 lab=S0}
C {lab_pin.sym} 620 830 2 0 {name=l106 lab=A}
C {lab_pin.sym} 620 890 2 0 {name=l107 lab=c23}
C {lab_pin.sym} 620 860 2 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 740 0 0 {name=MPC4
l="tcleval($pd(pe_psf_4.mpc4.l))"
w="tcleval($pd(pe_psf_4.mpc4.w))"
ng="tcleval($pd(pe_psf_4.mpc4.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 740 0 0 {name=l109 lab=S0B}
C {lab_pin.sym} 620 770 2 0 {name=l110 lab=A}
C {lab_pin.sym} 620 710 2 0 {name=l111 lab=c23}
C {lab_pin.sym} 620 740 2 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=MNC5
l="tcleval($pd(pe_psf_4.mnc5.l))"
w="tcleval($pd(pe_psf_4.mnc5.w))"
ng="tcleval($pd(pe_psf_4.mnc5.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 860 0 0 {name=l113 lab=S1B}
C {lab_pin.sym} 820 830 2 0 {name=l114 lab=c01}
C {lab_pin.sym} 820 890 2 0 {name=l115 lab=copy}
C {lab_pin.sym} 820 860 2 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 740 0 0 {name=MPC5
l="tcleval($pd(pe_psf_4.mpc5.l))"
w="tcleval($pd(pe_psf_4.mpc5.w))"
ng="tcleval($pd(pe_psf_4.mpc5.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 740 0 0 {name=l117 lab=S1}
C {lab_pin.sym} 820 770 2 0 {name=l118 lab=c01}
C {lab_pin.sym} 820 710 2 0 {name=l119 lab=copy}
C {lab_pin.sym} 820 740 2 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 860 0 0 {name=MNC6
l="tcleval($pd(pe_psf_4.mnc6.l))"
w="tcleval($pd(pe_psf_4.mnc6.w))"
ng="tcleval($pd(pe_psf_4.mnc6.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 860 0 0 {name=l121 lab=S1}
C {lab_pin.sym} 1020 830 2 0 {name=l122 lab=c23}
C {lab_pin.sym} 1020 890 2 0 {name=l123 lab=copy}
C {lab_pin.sym} 1020 860 2 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 740 0 0 {name=MPC6
l="tcleval($pd(pe_psf_4.mpc6.l))"
w="tcleval($pd(pe_psf_4.mpc6.w))"
ng="tcleval($pd(pe_psf_4.mpc6.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 740 0 0 {name=l125 lab=S1B}
C {lab_pin.sym} 1020 770 2 0 {name=l126 lab=c23}
C {lab_pin.sym} 1020 710 2 0 {name=l127 lab=copy}
C {lab_pin.sym} 1020 740 2 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPB1
l="tcleval($pd(pe_psf_4.mpb1.l))"
w="tcleval($pd(pe_psf_4.mpb1.w))"
ng="tcleval($pd(pe_psf_4.mpb1.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1040 0 0 {name=l129 lab=tap}
C {lab_pin.sym} 20 1070 2 0 {name=l130 lab=tap_n}
C {lab_pin.sym} 20 1010 2 0 {name=l131 lab=VDD}
C {lab_pin.sym} 20 1040 2 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MNB1
l="tcleval($pd(pe_psf_4.mnb1.l))"
w="tcleval($pd(pe_psf_4.mnb1.w))"
ng="tcleval($pd(pe_psf_4.mnb1.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1160 0 0 {name=l133 lab=tap}
C {lab_pin.sym} 20 1130 2 0 {name=l134 lab=tap_n}
C {lab_pin.sym} 20 1190 2 0 {name=l135 lab=VSS}
C {lab_pin.sym} 20 1160 2 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=MPB2
l="tcleval($pd(pe_psf_4.mpb2.l))"
w="tcleval($pd(pe_psf_4.mpb2.w))"
ng="tcleval($pd(pe_psf_4.mpb2.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1040 0 0 {name=l137 lab=tap_n}
C {lab_pin.sym} 220 1070 2 0 {name=l138 lab=and_tap}
C {lab_pin.sym} 220 1010 2 0 {name=l139 lab=VDD}
C {lab_pin.sym} 220 1040 2 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=MNB2
l="tcleval($pd(pe_psf_4.mnb2.l))"
w="tcleval($pd(pe_psf_4.mnb2.w))"
ng="tcleval($pd(pe_psf_4.mnb2.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1160 0 0 {name=l141 lab=tap_n}
C {lab_pin.sym} 220 1130 2 0 {name=l142 lab=and_tap}
C {lab_pin.sym} 220 1190 2 0 {name=l143 lab=VSS}
C {lab_pin.sym} 220 1160 2 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=MPB3
l="tcleval($pd(pe_psf_4.mpb3.l))"
w="tcleval($pd(pe_psf_4.mpb3.w))"
ng="tcleval($pd(pe_psf_4.mpb3.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1040 0 0 {name=l145 lab=copy}
C {lab_pin.sym} 420 1070 2 0 {name=l146 lab=copy_n}
C {lab_pin.sym} 420 1010 2 0 {name=l147 lab=VDD}
C {lab_pin.sym} 420 1040 2 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1160 0 0 {name=MNB3
l="tcleval($pd(pe_psf_4.mnb3.l))"
w="tcleval($pd(pe_psf_4.mnb3.w))"
ng="tcleval($pd(pe_psf_4.mnb3.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1160 0 0 {name=l149 lab=copy}
C {lab_pin.sym} 420 1130 2 0 {name=l150 lab=copy_n}
C {lab_pin.sym} 420 1190 2 0 {name=l151 lab=VSS}
C {lab_pin.sym} 420 1160 2 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MPB4
l="tcleval($pd(pe_psf_4.mpb4.l))"
w="tcleval($pd(pe_psf_4.mpb4.w))"
ng="tcleval($pd(pe_psf_4.mpb4.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1040 0 0 {name=l153 lab=copy_n}
C {lab_pin.sym} 620 1070 2 0 {name=l154 lab=and_copy}
C {lab_pin.sym} 620 1010 2 0 {name=l155 lab=VDD}
C {lab_pin.sym} 620 1040 2 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1160 0 0 {name=MNB4
l="tcleval($pd(pe_psf_4.mnb4.l))"
w="tcleval($pd(pe_psf_4.mnb4.w))"
ng="tcleval($pd(pe_psf_4.mnb4.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1160 0 0 {name=l157 lab=copy_n}
C {lab_pin.sym} 620 1130 2 0 {name=l158 lab=and_copy}
C {lab_pin.sym} 620 1190 2 0 {name=l159 lab=VSS}
C {lab_pin.sym} 620 1160 2 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MNA1
l="tcleval($pd(pe_psf_4.mna1.l))"
w="tcleval($pd(pe_psf_4.mna1.w))"
ng="tcleval($pd(pe_psf_4.mna1.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1460 0 0 {name=l161 lab=and_tap}
C {lab_pin.sym} 20 1430 2 0 {name=l162 lab=nd}
C {lab_pin.sym} 20 1490 2 0 {name=l163 lab=x}
C {lab_pin.sym} 20 1460 2 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=MNA2
l="tcleval($pd(pe_psf_4.mna2.l))"
w="tcleval($pd(pe_psf_4.mna2.w))"
ng="tcleval($pd(pe_psf_4.mna2.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1580 0 0 {name=l165 lab=and_copy}
C {lab_pin.sym} 20 1550 2 0 {name=l166 lab=x}
C {lab_pin.sym} 20 1610 2 0 {name=l167 lab=VSS}
C {lab_pin.sym} 20 1580 2 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1340 0 0 {name=MPA1
l="tcleval($pd(pe_psf_4.mpa1.l))"
w="tcleval($pd(pe_psf_4.mpa1.w))"
ng="tcleval($pd(pe_psf_4.mpa1.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1340 0 0 {name=l169 lab=and_tap}
C {lab_pin.sym} 220 1370 2 0 {name=l170 lab=nd}
C {lab_pin.sym} 220 1310 2 0 {name=l171 lab=VDD}
C {lab_pin.sym} 220 1340 2 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1340 0 0 {name=MPA2
l="tcleval($pd(pe_psf_4.mpa2.l))"
w="tcleval($pd(pe_psf_4.mpa2.w))"
ng="tcleval($pd(pe_psf_4.mpa2.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1340 0 0 {name=l173 lab=and_copy}
C {lab_pin.sym} 420 1370 2 0 {name=l174 lab=nd}
C {lab_pin.sym} 420 1310 2 0 {name=l175 lab=VDD}
C {lab_pin.sym} 420 1340 2 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1340 0 0 {name=MPY
l="tcleval($pd(pe_psf_4.mpy.l))"
w="tcleval($pd(pe_psf_4.mpy.w))"
ng="tcleval($pd(pe_psf_4.mpy.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1340 0 0 {name=l177 lab=nd}
C {lab_pin.sym} 620 1370 2 0 {name=l178 lab=Y}
C {lab_pin.sym} 620 1310 2 0 {name=l179 lab=VDD}
C {lab_pin.sym} 620 1340 2 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1460 0 0 {name=MNY
l="tcleval($pd(pe_psf_4.mny.l))"
w="tcleval($pd(pe_psf_4.mny.w))"
ng="tcleval($pd(pe_psf_4.mny.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1460 0 0 {name=l181 lab=nd}
C {lab_pin.sym} 620 1430 2 0 {name=l182 lab=Y}
C {lab_pin.sym} 620 1490 2 0 {name=l183 lab=VSS}
C {lab_pin.sym} 620 1460 2 0 {name=l184 lab=VSS}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=S0}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=S1}
C {opin.sym} -200 -600 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -680 2 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -640 2 0 {name=p6 lab=VSS}
