v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {steering drive, eight units drawn as one} 100 -400 0 0 0.4 0.4 {}
T {kit cells take VPWR and VGND from VDD and VSS} 100 -360 0 0 0.25 0.25 {}
T {force gate falls before the dump gate rises} 540 -290 0 0 0.25 0.25 {}
T {dump gate falls before the force gate rises} 540 70 0 0 0.25 0.25 {}
T {complement} 340 70 0 0 0.25 0.25 {}
N 100 -220 300 -220 {lab=EN[0..7]}
N 300 -220 540 -220 {lab=EN[0..7]}
N 300 -220 300 20 {lab=EN[0..7]}
N 300 20 340 20 {lab=EN[0..7]}
N 420 20 540 20 {lab=enb[0..7]}
N 660 -200 720 -200 {lab=GF[0..7]}
N 720 -200 900 -200 {lab=GF[0..7]}
N 720 -200 720 -140 {lab=GF[0..7]}
N 500 -140 720 -140 {lab=GF[0..7]}
N 500 -140 500 -20 {lab=GF[0..7]}
N 500 -20 540 -20 {lab=GF[0..7]}
N 660 0 740 0 {lab=GD[0..7]}
N 740 0 900 0 {lab=GD[0..7]}
N 740 -110 740 0 {lab=GD[0..7]}
N 520 -110 740 -110 {lab=GD[0..7]}
N 520 -180 520 -110 {lab=GD[0..7]}
N 520 -180 540 -180 {lab=GD[0..7]}
C {devices/iopin.sym} 100 -320 0 1 {name=p1 sim_pinnumber=1 lab=VDD}
C {devices/iopin.sym} 100 -290 0 1 {name=p2 sim_pinnumber=2 lab=VSS}
C {devices/ipin.sym} 100 -220 0 0 {name=p3 sim_pinnumber=3 lab=EN[0..7]}
C {devices/opin.sym} 900 -200 0 0 {name=p4 sim_pinnumber=4 lab=GF[0..7]}
C {devices/opin.sym} 900 0 0 0 {name=p5 sim_pinnumber=5 lab=GD[0..7]}
C {sky130_stdcells/nor2_1.sym} 600 -200 0 0 {name=XF[0:7] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/nor2_1.sym} 600 0 2 1 {name=XD[0:7] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 380 20 0 0 {name=XI[0:7] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 530 20 0 0 {name=l1 lab=enb[0..7]}
