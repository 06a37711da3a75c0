v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pe_psf_4.sym} 400 0 0 0 {name=x1}
C {devices/lab_pin.sym} 340 -20 0 0 {name=p1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 340 0 0 0 {name=p2 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 340 20 0 0 {name=p3 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 0 2 0 {name=p4 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 400 -50 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 50 0 0 {name=p6 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value=1.2}
C {devices/lab_pin.sym} 100 -30 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 30 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 200 0 0 0 {name=Va value="pulse(0 1.2 200p 50p 50p 2n 4n)"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p8 sig_type=std_logic lab=a}
C {devices/gnd.sym} 200 30 0 0 {name=l2 lab=GND}
C {devices/capa.sym} 560 30 0 0 {name=Cload value=5f m=1}
C {devices/lab_pin.sym} 560 0 0 0 {name=p9 sig_type=std_logic lab=y}
C {devices/gnd.sym} 560 60 0 0 {name=l3 lab=GND}
C {devices/code_shown.sym} 0 150 0 0 {name=MODEL only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
"}
C {devices/code_shown.sym} 300 150 0 0 {name=NGSPICE only_toplevel=true
value="
.temp 25
.control
tran 2p 4n
meas tran rise_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran fall_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
quit
.endc
"}
