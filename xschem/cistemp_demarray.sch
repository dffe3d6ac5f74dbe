v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DEM units, eight drawn as one} 220 -520 0 0 0.4 0.4 {}
T {unit source, long gate for matching and low noise} 600 -335 0 0 0.25 0.25 {}
T {cascode keeps the unit current off the force level} 600 -215 0 0 0.25 0.25 {}
T {MF steers to the pnp, lvt for headroom at 0.85 V} 440 70 0 0 0.25 0.25 {}
T {MD steers to the dump, same as MF} 440 95 0 0 0.25 0.25 {}
T {keeper, always on the dump} 1200 -520 0 0 0.4 0.4 {}
T {keeps the dump near the force level in phase A} 1480 -335 0 0 0.25 0.25 {}
T {cascode as in a unit} 1480 -215 0 0 0.25 0.25 {}
T {edge dummies, off, one at each row end} 1840 -520 0 0 0.4 0.4 {}
T {MSX, MCX: edge dummy} 1860 -200 0 0 0.25 0.25 {}
T {MFX, MDX: steering row end, one half wide} 1860 -175 0 0 0.25 0.25 {}
N 200 -420 420 -420 {lab=VDD}
N 420 -420 1320 -420 {lab=VDD}
N 1320 -420 1840 -420 {lab=VDD}
N 1840 -420 1920 -420 {lab=VDD}
N 1920 -420 2080 -420 {lab=VDD}
N 2080 -420 2160 -420 {lab=VDD}
N 2160 -420 2320 -420 {lab=VDD}
N 2320 -420 2400 -420 {lab=VDD}
N 2400 -420 2560 -420 {lab=VDD}
N 2560 -420 2640 -420 {lab=VDD}
N 420 -420 420 -350 {lab=VDD}
N 240 -320 380 -320 {lab=VBP}
N 420 -320 520 -320 {lab=VDD}
N 420 -290 420 -260 {lab=c[0..7]}
N 420 -260 420 -230 {lab=c[0..7]}
N 240 -200 380 -200 {lab=VBC}
N 420 -200 520 -200 {lab=VDD}
N 420 -170 420 -120 {lab=d[0..7]}
N 420 -120 420 -90 {lab=d[0..7]}
N 420 -120 560 -120 {lab=d[0..7]}
N 560 -120 760 -120 {lab=d[0..7]}
N 760 -120 760 -90 {lab=d[0..7]}
N 240 -60 380 -60 {lab=GF[0..7]}
N 420 -60 520 -60 {lab=VDD}
N 800 -60 940 -60 {lab=GD[0..7]}
N 660 -60 760 -60 {lab=VDD}
N 420 -30 420 40 {lab=FORCE}
N 420 40 1020 40 {lab=FORCE}
N 760 -30 760 0 {lab=DUMP}
N 760 0 1020 0 {lab=DUMP}
N 1320 -420 1320 -350 {lab=VDD}
N 1240 -320 1280 -320 {lab=VBP}
N 1320 -320 1420 -320 {lab=VDD}
N 1320 -290 1320 -260 {lab=ck}
N 1320 -260 1320 -230 {lab=ck}
N 1240 -200 1280 -200 {lab=VBC}
N 1320 -200 1420 -200 {lab=VDD}
N 1320 -170 1320 -120 {lab=DUMP}
N 1920 -420 1920 -330 {lab=VDD}
N 1840 -420 1840 -300 {lab=VDD}
N 1840 -300 1880 -300 {lab=VDD}
N 1840 -300 1840 -240 {lab=VDD}
N 1840 -240 1920 -240 {lab=VDD}
N 1920 -240 1920 -270 {lab=VDD}
N 1920 -300 2020 -300 {lab=VDD}
N 2160 -420 2160 -330 {lab=VDD}
N 2080 -420 2080 -300 {lab=VDD}
N 2080 -300 2120 -300 {lab=VDD}
N 2080 -300 2080 -240 {lab=VDD}
N 2080 -240 2160 -240 {lab=VDD}
N 2160 -240 2160 -270 {lab=VDD}
N 2160 -300 2260 -300 {lab=VDD}
N 2400 -420 2400 -330 {lab=VDD}
N 2320 -420 2320 -300 {lab=VDD}
N 2320 -300 2360 -300 {lab=VDD}
N 2320 -300 2320 -240 {lab=VDD}
N 2320 -240 2400 -240 {lab=VDD}
N 2400 -240 2400 -270 {lab=VDD}
N 2400 -300 2500 -300 {lab=VDD}
N 2640 -420 2640 -330 {lab=VDD}
N 2560 -420 2560 -300 {lab=VDD}
N 2560 -300 2600 -300 {lab=VDD}
N 2560 -300 2560 -240 {lab=VDD}
N 2560 -240 2640 -240 {lab=VDD}
N 2640 -240 2640 -270 {lab=VDD}
N 2640 -300 2740 -300 {lab=VDD}
C {devices/iopin.sym} 200 -420 0 1 {name=p1 sim_pinnumber=1 lab=VDD}
C {devices/ipin.sym} 240 -320 0 0 {name=p2 sim_pinnumber=2 lab=VBP}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 sim_pinnumber=3 lab=VBC}
C {devices/ipin.sym} 240 -60 0 0 {name=p4 sim_pinnumber=4 lab=GF[0..7]}
C {devices/ipin.sym} 940 -60 0 1 {name=p5 sim_pinnumber=5 lab=GD[0..7]}
C {devices/opin.sym} 1020 40 0 0 {name=p6 sim_pinnumber=6 lab=FORCE}
C {devices/opin.sym} 1020 0 0 0 {name=p7 sim_pinnumber=7 lab=DUMP}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=MS[0:7]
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MC[0:7]
W=8
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MF[0:7]
W=2
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -60 0 1 {name=MD[0:7]
W=2
L=0.35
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
C {devices/lab_wire.sym} 420 -260 0 0 {name=l1 lab=c[0..7]}
C {devices/lab_wire.sym} 560 -120 0 0 {name=l2 lab=d[0..7]}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l6 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -320 0 0 {name=MSK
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MCK
W=8
L=1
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
C {devices/lab_pin.sym} 1240 -320 0 0 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l8 lab=VBC}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l10 lab=VDD}
C {devices/lab_wire.sym} 1320 -260 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l12 lab=DUMP}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MSX[0:1]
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
C {sky130_fd_pr/pfet_01v8.sym} 2140 -300 0 0 {name=MCX[0:1]
W=8
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -300 0 0 {name=MFX[0:1]
W=1
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 -300 0 0 {name=MDX[0:1]
W=1
L=0.35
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
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 2260 -300 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 2500 -300 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 2740 -300 0 1 {name=l16 lab=VDD}
