v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cfamp.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -120 0 0 {name=l1 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=l2 lab=VSS}
C {ipin.sym} -140 -70 0 0 {name=l3 lab=VIN}
C {ipin.sym} -140 -40 0 0 {name=l4 lab=VCM}
C {ipin.sym} -140 -10 0 0 {name=l5 lab=IREF}
C {ipin.sym} -140 20 0 0 {name=l6 lab=RESET}
C {ipin.sym} -140 50 0 0 {name=l7 lab=ACQUIRE}
C {ipin.sym} -140 80 0 0 {name=l8 lab=GAIN}
C {opin.sym} 140 0 0 1 {name=l9 lab=OUT}
