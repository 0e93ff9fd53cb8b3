v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=iref}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=code0}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=code1}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=code2}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=code3}
C {iopin.sym} -500 -90 0 0 {name=p8 lab=a}
C {iopin.sym} -500 -60 0 0 {name=p9 lab=b}
T {CODE MIRROR} -120 -260 0 0 0.4 0.4 {}
C {code_mirror.sym} 0 0 0 0 {name=xmirror}
C {lab_pin.sym} -120 100 0 0 {name=l32 lab=dump}
C {lab_pin.sym} -120 120 0 0 {name=l34 lab=kick}
C {lab_pin.sym} 0 -160 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 160 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -120 -60 0 0 {name=l3 lab=iref}
C {lab_pin.sym} -120 -20 0 0 {name=l4 lab=code0}
C {lab_pin.sym} -120 0 0 0 {name=l5 lab=code1}
C {lab_pin.sym} -120 20 0 0 {name=l6 lab=code2}
C {lab_pin.sym} -120 40 0 0 {name=l7 lab=code3}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=taila}
C {lab_pin.sym} 120 -60 0 1 {name=l9 lab=tailb}
C {lab_pin.sym} 120 -20 0 1 {name=l10 lab=pref}
C {lab_pin.sym} 120 20 0 1 {name=l11 lab=vc}
C {lab_pin.sym} 120 60 0 1 {name=l12 lab=cb0}
C {lab_pin.sym} 120 80 0 1 {name=l13 lab=cb1}
C {lab_pin.sym} 120 100 0 1 {name=l14 lab=cb2}
C {lab_pin.sym} 120 120 0 1 {name=l15 lab=cb3}
T {FLOATING RESISTOR} 480 -260 0 0 0.4 0.4 {}
C {floating_resistor.sym} 600 0 0 0 {name=xresistor}
C {lab_pin.sym} 500 120 0 0 {name=l33 lab=dump}
C {lab_pin.sym} 560 -160 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 600 160 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 560 160 0 0 {name=l18 lab=taila}
C {lab_pin.sym} 640 160 0 1 {name=l19 lab=tailb}
C {lab_pin.sym} 640 -160 0 1 {name=l20 lab=pref}
C {lab_pin.sym} 500 -40 0 0 {name=l21 lab=a}
C {lab_pin.sym} 700 -40 0 1 {name=l22 lab=b}
C {lab_pin.sym} 700 0 0 1 {name=l23 lab=vcas}
C {lab_pin.sym} 500 20 0 0 {name=l24 lab=code0}
C {lab_pin.sym} 500 40 0 0 {name=l25 lab=code1}
C {lab_pin.sym} 500 60 0 0 {name=l26 lab=code2}
C {lab_pin.sym} 500 80 0 0 {name=l27 lab=code3}
C {lab_pin.sym} 700 40 0 1 {name=l28 lab=cb0}
C {lab_pin.sym} 700 60 0 1 {name=l29 lab=cb1}
C {lab_pin.sym} 700 80 0 1 {name=l30 lab=cb2}
C {lab_pin.sym} 700 100 0 1 {name=l31 lab=cb3}
