v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP0
l="tcleval($pd(pe_sfdly_1.mp0.l))"
w="tcleval($pd(pe_sfdly_1.mp0.w))"
ng="tcleval($pd(pe_sfdly_1.mp0.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN0
l="tcleval($pd(pe_sfdly_1.mn0.l))"
w="tcleval($pd(pe_sfdly_1.mn0.w))"
ng="tcleval($pd(pe_sfdly_1.mn0.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -60 -20 60 {lab=A}
N -60 0 -20 0 {lab=A}
N 20 -30 20 30 {lab=n1}
N 20 0 140 0 {lab=n1}
N 20 -90 20 -110 {lab=VDD}
N 20 90 20 110 {lab=VSS}
N 20 -60 40 -60 {lab=VDD}
N 20 60 40 60 {lab=VSS}
C {lab_pin.sym} 20 -110 0 0 {name=lv0 lab=VDD}
C {lab_pin.sym} 20 110 0 0 {name=lg0 lab=VSS}
C {lab_pin.sym} 40 -60 2 0 {name=lbp0 lab=VDD}
C {lab_pin.sym} 40 60 2 0 {name=lbn0 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP1
l="tcleval($pd(pe_sfdly_1.mp1.l))"
w="tcleval($pd(pe_sfdly_1.mp1.w))"
ng="tcleval($pd(pe_sfdly_1.mp1.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN1
l="tcleval($pd(pe_sfdly_1.mn1.l))"
w="tcleval($pd(pe_sfdly_1.mn1.w))"
ng="tcleval($pd(pe_sfdly_1.mn1.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 -60 180 60 {lab=n1}
N 140 0 180 0 {lab=n1}
N 220 -30 220 30 {lab=n2}
N 220 0 340 0 {lab=n2}
N 220 -90 220 -110 {lab=VDD}
N 220 90 220 110 {lab=VSS}
N 220 -60 240 -60 {lab=VDD}
N 220 60 240 60 {lab=VSS}
C {lab_pin.sym} 220 -110 0 0 {name=lv1 lab=VDD}
C {lab_pin.sym} 220 110 0 0 {name=lg1 lab=VSS}
C {lab_pin.sym} 240 -60 2 0 {name=lbp1 lab=VDD}
C {lab_pin.sym} 240 60 2 0 {name=lbn1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP2
l="tcleval($pd(pe_sfdly_1.mp2.l))"
w="tcleval($pd(pe_sfdly_1.mp2.w))"
ng="tcleval($pd(pe_sfdly_1.mp2.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN2
l="tcleval($pd(pe_sfdly_1.mn2.l))"
w="tcleval($pd(pe_sfdly_1.mn2.w))"
ng="tcleval($pd(pe_sfdly_1.mn2.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -60 380 60 {lab=n2}
N 340 0 380 0 {lab=n2}
N 420 -30 420 30 {lab=n3}
N 420 0 540 0 {lab=n3}
N 420 -90 420 -110 {lab=VDD}
N 420 90 420 110 {lab=VSS}
N 420 -60 440 -60 {lab=VDD}
N 420 60 440 60 {lab=VSS}
C {lab_pin.sym} 420 -110 0 0 {name=lv2 lab=VDD}
C {lab_pin.sym} 420 110 0 0 {name=lg2 lab=VSS}
C {lab_pin.sym} 440 -60 2 0 {name=lbp2 lab=VDD}
C {lab_pin.sym} 440 60 2 0 {name=lbn2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP3
l="tcleval($pd(pe_sfdly_1.mp3.l))"
w="tcleval($pd(pe_sfdly_1.mp3.w))"
ng="tcleval($pd(pe_sfdly_1.mp3.ng))"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN3
l="tcleval($pd(pe_sfdly_1.mn3.l))"
w="tcleval($pd(pe_sfdly_1.mn3.w))"
ng="tcleval($pd(pe_sfdly_1.mn3.ng))"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 -60 580 60 {lab=n3}
N 540 0 580 0 {lab=n3}
N 620 -30 620 30 {lab=Y}
N 620 0 740 0 {lab=Y}
N 620 -90 620 -110 {lab=VDD}
N 620 90 620 110 {lab=VSS}
N 620 -60 640 -60 {lab=VDD}
N 620 60 640 60 {lab=VSS}
C {lab_pin.sym} 620 -110 0 0 {name=lv3 lab=VDD}
C {lab_pin.sym} 620 110 0 0 {name=lg3 lab=VSS}
C {lab_pin.sym} 640 -60 2 0 {name=lbp3 lab=VDD}
C {lab_pin.sym} 640 60 2 0 {name=lbn3 lab=VSS}
C {ipin.sym} -60 0 0 0 {name=p1 lab=A}
C {opin.sym} 740 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -60 -160 2 0 {name=p3 lab=VDD}
C {iopin.sym} -60 160 2 0 {name=p4 lab=VSS}
