v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* symbol_top.sch  one comparator placed through its symbol
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {comparator/comparator.sym} 0 0 0 0 {name=x1}
C {devices/ipin.sym} -120 -40 0 0 {name=p1 lab=clock}
C {devices/ipin.sym} -120 0 0 0 {name=p2 lab=plus}
C {devices/ipin.sym} -120 40 0 0 {name=p3 lab=minus}
C {devices/opin.sym} 120 -20 0 0 {name=p4 lab=out_plus}
C {devices/opin.sym} 120 20 0 0 {name=p5 lab=out_minus}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=supply}
C {devices/iopin.sym} 0 100 0 0 {name=p7 lab=ground}
