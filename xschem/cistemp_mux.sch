v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {site mux, four sites drawn as one} 100 -400 0 0 0.4 0.4 {}
T {kit cells take VPWR and VGND from VDD and VSS} 100 -360 0 0 0.25 0.25 {}
T {select drive} 140 -280 0 0 0.4 0.4 {}
T {nfet gate drive} 140 40 0 0 0.25 0.25 {}
T {pfet gate drive} 340 -160 0 0 0.25 0.25 {}
T {force gate} 700 -140 0 0 0.4 0.4 {}
T {sense gate} 1180 -140 0 0 0.4 0.4 {}
T {MFN: force drop under 0.1 V at 8 uA, long gate for leakage
MFP: well on the line side, carries the 0.85 V emitter} 640 90 0 0 0.25 0.25 {}
T {MSN: sense path carries no current, as wide as the force gate
so C1 settles through r_e alone
MSP: about 3 kOhm with its nfet at ss, 1.6 V, -40 C} 1180 90 0 0 0.25 0.25 {}
N 100 0 160 0 {lab=SEL[0..3]}
N 240 0 320 0 {lab=on[0..3]}
N 320 0 680 0 {lab=on[0..3]}
N 320 -200 320 0 {lab=on[0..3]}
N 320 -200 360 -200 {lab=on[0..3]}
N 320 0 320 200 {lab=on[0..3]}
N 320 200 1640 200 {lab=on[0..3]}
N 1640 0 1640 200 {lab=on[0..3]}
N 1540 0 1640 0 {lab=on[0..3]}
N 440 -200 1110 -200 {lab=onb[0..3]}
N 1110 -200 1110 0 {lab=onb[0..3]}
N 1060 0 1110 0 {lab=onb[0..3]}
N 1110 0 1160 0 {lab=onb[0..3]}
N 720 -60 720 -30 {lab=FORCE}
N 1020 -60 1020 -30 {lab=FORCE}
N 620 -60 720 -60 {lab=FORCE}
N 720 -60 900 -60 {lab=FORCE}
N 900 -60 1020 -60 {lab=FORCE}
N 900 -60 900 0 {lab=FORCE}
N 900 0 1020 0 {lab=FORCE}
N 720 0 820 0 {lab=VSS}
N 720 30 720 60 {lab=E[0..3]}
N 1020 30 1020 60 {lab=E[0..3]}
N 1200 30 1200 60 {lab=E[0..3]}
N 1500 30 1500 60 {lab=E[0..3]}
N 620 60 720 60 {lab=E[0..3]}
N 720 60 1020 60 {lab=E[0..3]}
N 1020 60 1200 60 {lab=E[0..3]}
N 1200 60 1500 60 {lab=E[0..3]}
N 1200 -60 1200 -30 {lab=SENSE}
N 1500 -60 1500 -30 {lab=SENSE}
N 1200 -60 1320 -60 {lab=SENSE}
N 1320 -60 1500 -60 {lab=SENSE}
N 1500 -60 1720 -60 {lab=SENSE}
N 1320 -60 1320 0 {lab=SENSE}
N 1200 0 1320 0 {lab=SENSE}
N 1380 0 1500 0 {lab=VSS}
C {devices/iopin.sym} 100 -320 0 1 {name=p1 sim_pinnumber=1 lab=VDD}
C {devices/iopin.sym} 100 -290 0 1 {name=p2 sim_pinnumber=2 lab=VSS}
C {devices/ipin.sym} 100 0 0 0 {name=p3 sim_pinnumber=3 lab=SEL[0..3]}
C {devices/iopin.sym} 620 -60 0 1 {name=p4 sim_pinnumber=4 lab=FORCE}
C {devices/opin.sym} 1720 -60 0 0 {name=p5 sim_pinnumber=5 lab=SENSE}
C {devices/iopin.sym} 620 60 0 1 {name=p6 sim_pinnumber=6 lab=E[0..3]}
C {sky130_stdcells/buf_2.sym} 200 0 0 0 {name=XB[0:3] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_2.sym} 400 -200 0 0 {name=XI[0:3] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 310 0 0 0 {name=l1 lab=on[0..3]}
C {devices/lab_wire.sym} 540 -200 0 0 {name=l2 lab=onb[0..3]}
C {devices/lab_pin.sym} 820 0 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MFN[0:3]
W=4
L=0.5
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 2 0 {name=MFP[0:3]
W=8
L=0.5
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 0 2 1 {name=MSP[0:3]
W=8
L=0.5
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 0 0 1 {name=MSN[0:3]
W=4
L=0.5
nf=2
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
