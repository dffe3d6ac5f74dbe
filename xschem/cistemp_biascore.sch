v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference branch} 60 -760 0 0 0.4 0.4 {}
T {MS0 DEM unit source
MC0 DEM unit cascode
R[1:7] seven 50 kOhm segments
make 350 kOhm} 60 -710 0 0 0.2 0.2 {}
T {nfet bias} 360 -760 0 0 0.4 0.4 {}
T {No cascode here, so NB rises as
soon as VBP falls, before VBC exists.
MS1 DEM unit source
MN1 1 uA diode} 360 -710 0 0 0.2 0.2 {}
T {cascode bias} 640 -760 0 0 0.4 0.4 {}
T {Five segments above a cascode replica
put 5/7 of VREF (0.25 V) across every
unit source at any corner.
R[8:12] reference segments
MCR cascode replica
MNC 1 uA, weak inversion for low
saturation voltage} 640 -710 0 0 0.2 0.2 {}
T {PGA bias} 900 -760 0 0 0.4 0.4 {}
T {MS[2:3] two DEM unit sources
MC[2:3] two DEM unit cascodes} 900 -710 0 0 0.2 0.2 {}
T {start-up} 1160 -760 0 0 0.4 0.4 {}
T {K carries a unit copy into 1 MOhm, so it reads 20/7 of VREF
once the loop runs and 0 in the zero-current state.
MK DEM unit source
RK[1:4] 1 MOhm in four pieces
MU1 weak pull-up, off once K is high
MU2 releases the start at about half the unit current
MU3 pulls VBP down while ST is high
MU4 pulls VBC down so that the cascodes conduct} 1160 -710 0 0 0.2 0.2 {}
N 0 -500 200 -500 {lab=VDD}
N 200 -500 440 -500 {lab=VDD}
N 200 -110 200 -70 {lab=X,X1,X2,X3,X4,X5,X6}
N 200 -10 200 30 {lab=X1,X2,X3,X4,X5,X6,VSS}
N 720 -460 720 -430 {lab=VDD,C1,C2,C3,C4}
N 720 -370 720 -340 {lab=C1,C2,C3,C4,CS}
N 720 -290 720 -250 {lab=CS}
N 1200 -30 1200 10 {lab=K,K1,K2,K3}
N 1200 70 1200 110 {lab=K1,K2,K3,VSS}
N 440 -500 960 -500 {lab=VDD}
N 960 -500 1200 -500 {lab=VDD}
N 1200 -500 1400 -500 {lab=VDD}
N 200 -500 200 -450 {lab=VDD}
N 440 -500 440 -450 {lab=VDD}
N 960 -500 960 -450 {lab=VDD}
N 1200 -500 1200 -450 {lab=VDD}
N 1400 -500 1400 -250 {lab=VDD}
N 0 200 440 200 {lab=VSS}
N 440 200 720 200 {lab=VSS}
N 720 200 1400 200 {lab=VSS}
N 1400 200 1560 200 {lab=VSS}
N 1560 200 1720 200 {lab=VSS}
N 440 130 440 200 {lab=VSS}
N 720 130 720 200 {lab=VSS}
N 1400 -50 1400 200 {lab=VSS}
N 1560 130 1560 200 {lab=VSS}
N 1720 130 1720 200 {lab=VSS}
N 100 -420 160 -420 {lab=VBP}
N 200 -390 200 -350 {lab=R0}
N 200 -290 200 -200 {lab=X}
N 200 -200 280 -200 {lab=X}
N 440 -390 440 40 {lab=NB}
N 440 40 440 70 {lab=NB}
N 440 40 500 40 {lab=NB}
N 480 100 500 100 {lab=NB}
N 500 40 500 100 {lab=NB}
N 500 40 580 40 {lab=NB}
N 500 100 680 100 {lab=NB}
N 660 -220 680 -220 {lab=VBC}
N 660 -220 660 -160 {lab=VBC}
N 660 -160 720 -160 {lab=VBC}
N 720 -190 720 -160 {lab=VBC}
N 720 -160 720 -100 {lab=VBC}
N 720 -100 720 70 {lab=VBC}
N 720 -100 800 -100 {lab=VBC}
N 960 -390 960 -350 {lab=P2,P3}
N 960 -290 960 -200 {lab=IBP}
N 960 -200 1040 -200 {lab=IBP}
N 1200 -390 1200 -150 {lab=K}
N 1200 -150 1340 -150 {lab=K}
N 1340 -220 1360 -220 {lab=K}
N 1340 -220 1340 -150 {lab=K}
N 1340 -150 1340 -80 {lab=K}
N 1340 -80 1360 -80 {lab=K}
N 1400 -190 1400 -150 {lab=ST}
N 1400 -150 1400 -110 {lab=ST}
N 1400 -150 1480 -150 {lab=ST}
N 1480 -150 1640 -150 {lab=ST}
N 1480 -150 1480 100 {lab=ST}
N 1480 100 1520 100 {lab=ST}
N 1640 -150 1640 100 {lab=ST}
N 1640 100 1680 100 {lab=ST}
N 1560 20 1560 70 {lab=VBP}
N 1720 20 1720 70 {lab=VBC}
C {iopin.sym} 0 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 -420 0 0 {name=p3 lab=VBP}
C {opin.sym} 800 -100 0 0 {name=p4 lab=VBC}
C {opin.sym} 580 40 0 0 {name=p5 lab=NB}
C {opin.sym} 280 -200 0 0 {name=p6 lab=X}
C {opin.sym} 1040 -200 0 0 {name=p7 lab=IBP}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -420 0 0 {name=MS0
W=8
L=4
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 180 -320 0 0 {name=MC0
W=8
L=1
body=VDD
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
C {sky130_fd_pr/res_high_po.sym} 200 -40 0 0 {name=R[1:7]
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -400 0 0 {name=R[8:12]
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -220 0 0 {name=MCR
W=8
L=1
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 100 0 0 {name=MNC
W=4
L=4
body=VSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 420 -420 0 0 {name=MS1
W=8
L=4
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 460 100 0 1 {name=MN1
W=4
L=4
body=VSS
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
C {sky130_fd_pr/pfet3_01v8.sym} 940 -420 0 0 {name=MS[2:3]
W=8
L=4
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 940 -320 0 0 {name=MC[2:3]
W=8
L=1
body=VDD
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
C {sky130_fd_pr/pfet3_01v8.sym} 1180 -420 0 0 {name=MK
W=8
L=4
body=VDD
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
C {sky130_fd_pr/res_high_po.sym} 1200 40 0 0 {name=RK[1:4]
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -220 0 0 {name=MU1
W=0.42
L=20
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -80 0 0 {name=MU2
W=2
L=1
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 1540 100 0 0 {name=MU3
W=0.42
L=4
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 1700 100 0 0 {name=MU4
W=0.42
L=4
body=VSS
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
C {lab_pin.sym} 160 -320 0 0 {name=l1 sig_type=std_logic lab=VBC}
C {lab_wire.sym} 200 -370 0 0 {name=l2 sig_type=std_logic lab=R0}
C {lab_pin.sym} 200 -110 0 0 {name=l3 sig_type=std_logic lab=X,X1,X2,X3,X4,X5,X6}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=X1,X2,X3,X4,X5,X6,VSS}
C {lab_pin.sym} 180 -40 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -420 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -460 0 0 {name=l7 sig_type=std_logic lab=VDD,C1,C2,C3,C4}
C {lab_pin.sym} 720 -340 0 0 {name=l8 sig_type=std_logic lab=C1,C2,C3,C4,CS}
C {lab_pin.sym} 700 -400 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -290 0 0 {name=l10 sig_type=std_logic lab=CS}
C {lab_pin.sym} 920 -420 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -320 0 0 {name=l12 sig_type=std_logic lab=VBC}
C {lab_wire.sym} 960 -370 0 0 {name=l13 sig_type=std_logic lab=P2,P3}
C {lab_pin.sym} 1160 -420 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 1200 -280 0 0 {name=l15 sig_type=std_logic lab=K}
C {lab_pin.sym} 1200 -30 0 0 {name=l16 sig_type=std_logic lab=K,K1,K2,K3}
C {lab_pin.sym} 1200 110 0 0 {name=l17 sig_type=std_logic lab=K1,K2,K3,VSS}
C {lab_pin.sym} 1180 40 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1560 -150 0 0 {name=l19 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1560 20 0 1 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 20 0 1 {name=l21 sig_type=std_logic lab=VBC}
