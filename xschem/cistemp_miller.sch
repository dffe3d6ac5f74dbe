v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -560 0 0 0.4 0.4 {}
T {MB1 copies the 1 uA sink of the core
MB2 unit geometry, so the tails
scale from 1 uA} 0 -510 0 0 0.2 0.2 {}
T {input pair} 300 -560 0 0 0.4 0.4 {}
T {MT1, MT2 half a unit, 0.5 uA each
M1, M2 lvt for the 0.35 V input, well at VDD for drain headroom at ff
RD degeneration lowers gm so that CC stays small, and is 200 squares,
not more, to keep the amplifier's noise out of the unit current
M3, M4 lvt mirror load, low gate voltage} 300 -510 0 0 0.2 0.2 {}
T {output stage} 840 -560 0 0 0.4 0.4 {}
T {M5 ten mirror loads wide at 5 uA, no systematic offset
M6 5 uA sets the output pole
RZ moves the zero into the left half plane
CC 5 pF Miller capacitor} 840 -510 0 0 0.2 0.2 {}
N 0 -400 80 -400 {lab=VDD}
N 80 -400 360 -400 {lab=VDD}
N 360 -400 640 -400 {lab=VDD}
N 640 -400 1000 -400 {lab=VDD}
N 80 -400 80 -350 {lab=VDD}
N 360 -400 360 -350 {lab=VDD}
N 640 -400 640 -350 {lab=VDD}
N 1000 -400 1000 -350 {lab=VDD}
N 0 100 80 100 {lab=VSS}
N 80 100 360 100 {lab=VSS}
N 360 100 640 100 {lab=VSS}
N 640 100 1000 100 {lab=VSS}
N 80 30 80 100 {lab=VSS}
N 360 30 360 100 {lab=VSS}
N 640 30 640 100 {lab=VSS}
N 1000 30 1000 100 {lab=VSS}
N -20 0 40 0 {lab=NB}
N 80 -290 80 -260 {lab=PB}
N 80 -260 80 -30 {lab=PB}
N 80 -260 160 -260 {lab=PB}
N 120 -320 160 -320 {lab=PB}
N 160 -320 160 -260 {lab=PB}
N 360 -290 360 -250 {lab=SA}
N 360 -250 360 -210 {lab=SA}
N 360 -250 470 -250 {lab=SA}
N 640 -290 640 -250 {lab=SB}
N 640 -250 640 -210 {lab=SB}
N 530 -250 640 -250 {lab=SB}
N 240 -180 320 -180 {lab=INN}
N 680 -180 740 -180 {lab=INP}
N 360 -150 360 -60 {lab=N0}
N 360 -60 360 -30 {lab=N0}
N 360 -60 420 -60 {lab=N0}
N 420 -60 420 0 {lab=N0}
N 400 0 420 0 {lab=N0}
N 420 0 600 0 {lab=N0}
N 640 -150 640 -60 {lab=N1}
N 640 -60 640 -30 {lab=N1}
N 640 -60 840 -60 {lab=N1}
N 840 -90 840 -60 {lab=N1}
N 840 -60 840 0 {lab=N1}
N 840 0 960 0 {lab=N1}
N 840 -180 840 -150 {lab=NZ}
N 840 -180 890 -180 {lab=NZ}
N 1000 -290 1000 -180 {lab=OUT}
N 950 -180 1000 -180 {lab=OUT}
N 1000 -180 1000 -120 {lab=OUT}
N 1000 -120 1000 -30 {lab=OUT}
N 1000 -120 1100 -120 {lab=OUT}
N 500 -230 500 -200 {lab=VSS}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} 740 -180 0 1 {name=p3 lab=INP}
C {ipin.sym} 240 -180 0 0 {name=p4 lab=INN}
C {opin.sym} 1100 -120 0 0 {name=p5 lab=OUT}
C {ipin.sym} -20 0 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/nfet3_01v8.sym} 60 0 0 0 {name=MB1
body=VSS
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -320 0 1 {name=MB2
body=VDD
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 340 -320 0 0 {name=MT1
body=VDD
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 660 -320 0 1 {name=MT2
body=VDD
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 340 -180 0 0 {name=M1
body=VDD
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 660 -180 0 1 {name=M2
body=VDD
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 500 -250 3 0 {name=RD
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 380 0 0 1 {name=M3
body=VSS
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 620 0 0 0 {name=M4
body=VSS
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 0 0 0 {name=M5
body=VSS
W=20
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 980 -320 0 0 {name=M6
body=VDD
W=40
L=4
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 840 -120 2 0 {name=RZ
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -180 3 0 {name=CC
W=25
L=25
MF=4
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 160 -320 0 1 {name=l1 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 -320 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} 680 -320 0 1 {name=l3 sig_type=std_logic lab=PB}
C {lab_pin.sym} 960 -320 0 0 {name=l4 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -120 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 440 -250 0 0 {name=l17 sig_type=std_logic lab=SA}
C {lab_wire.sym} 600 -250 0 0 {name=l18 sig_type=std_logic lab=SB}
C {lab_wire.sym} 520 0 0 0 {name=l19 sig_type=std_logic lab=N0}
C {lab_wire.sym} 760 -60 0 0 {name=l20 sig_type=std_logic lab=N1}
C {lab_wire.sym} 880 -180 0 0 {name=l21 sig_type=std_logic lab=NZ}
