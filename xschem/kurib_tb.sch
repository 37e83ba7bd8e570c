v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kurib at 1.2 V with the host reference sink and every lane held at 0.6 V, MID low (two-point mode)} -420 -200 0 0 0.4 0.4 {}
C {kurib.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -60 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -120 60 0 0 {name=p2 lab=GND}
C {lab_pin.sym} -120 -20 0 0 {name=p3 lab=VDD}
C {lab_pin.sym} -120 20 0 0 {name=p4 lab=IREF}
C {lab_pin.sym} -120 0 0 0 {name=p33 lab=GND}
C {lab_pin.sym} 120 -70 0 1 {name=p5 lab=OUT0}
C {lab_pin.sym} 120 -50 0 1 {name=p6 lab=OUT1}
C {lab_pin.sym} 120 -30 0 1 {name=p7 lab=OUT2}
C {lab_pin.sym} 120 -10 0 1 {name=p8 lab=OUT3}
C {lab_pin.sym} 120 10 0 1 {name=p9 lab=OUT4}
C {lab_pin.sym} 120 30 0 1 {name=p10 lab=OUT5}
C {lab_pin.sym} 120 50 0 1 {name=p11 lab=OUT6}
C {lab_pin.sym} 120 70 0 1 {name=p12 lab=OUT7}
C {vsource.sym} -380 0 0 0 {name=vsupply value=1.2}
C {lab_pin.sym} -380 -30 0 0 {name=p13 lab=VDD}
C {lab_pin.sym} -380 30 0 0 {name=p14 lab=GND}
C {isource.sym} -280 0 0 0 {name=iref value=100u}
C {lab_pin.sym} -280 -30 0 0 {name=p15 lab=IREF}
C {lab_pin.sym} -280 30 0 0 {name=p16 lab=GND}
C {vsource.sym} 200 220 0 0 {name=vlane0 value=0.6}
C {lab_pin.sym} 200 190 0 0 {name=p17 lab=OUT0}
C {lab_pin.sym} 200 250 0 0 {name=p18 lab=GND}
C {vsource.sym} 270 220 0 0 {name=vlane1 value=0.6}
C {lab_pin.sym} 270 190 0 0 {name=p19 lab=OUT1}
C {lab_pin.sym} 270 250 0 0 {name=p20 lab=GND}
C {vsource.sym} 340 220 0 0 {name=vlane2 value=0.6}
C {lab_pin.sym} 340 190 0 0 {name=p21 lab=OUT2}
C {lab_pin.sym} 340 250 0 0 {name=p22 lab=GND}
C {vsource.sym} 410 220 0 0 {name=vlane3 value=0.6}
C {lab_pin.sym} 410 190 0 0 {name=p23 lab=OUT3}
C {lab_pin.sym} 410 250 0 0 {name=p24 lab=GND}
C {vsource.sym} 480 220 0 0 {name=vlane4 value=0.6}
C {lab_pin.sym} 480 190 0 0 {name=p25 lab=OUT4}
C {lab_pin.sym} 480 250 0 0 {name=p26 lab=GND}
C {vsource.sym} 550 220 0 0 {name=vlane5 value=0.6}
C {lab_pin.sym} 550 190 0 0 {name=p27 lab=OUT5}
C {lab_pin.sym} 550 250 0 0 {name=p28 lab=GND}
C {vsource.sym} 620 220 0 0 {name=vlane6 value=0.6}
C {lab_pin.sym} 620 190 0 0 {name=p29 lab=OUT6}
C {lab_pin.sym} 620 250 0 0 {name=p30 lab=GND}
C {vsource.sym} 690 220 0 0 {name=vlane7 value=0.6}
C {lab_pin.sym} 690 190 0 0 {name=p31 lab=OUT7}
C {lab_pin.sym} 690 250 0 0 {name=p32 lab=GND}
