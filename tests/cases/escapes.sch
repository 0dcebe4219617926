v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* escapes.sch  kit instance with quoted and escaped attributes
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
note="W=9 L=9 \{nf=9\} \\"model=x W=9\\""
ad="'int((nf+1)/2) * W/nf * 0.29'"
W=1
L=0.15
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=W=1}
