v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA l=0.13u w=2u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=da}
C {iopin.sym} -20 0 0 0 {name=p2 lab=ga}
C {iopin.sym} 20 30 0 0 {name=p3 lab=s}
C {iopin.sym} 20 0 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 220 -30 0 0 {name=p5 lab=db}
C {iopin.sym} 180 0 0 0 {name=p6 lab=gb}
C {lab_pin.sym} 220 30 0 0 {name=p7 lab=s}
C {lab_pin.sym} 220 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p9 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=p12 lab=vss}
