v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C1, 48 units} 160 -260 0 0 0.4 0.4 {}
T {COFF, 7 units} 440 -260 0 0 0.4 0.4 {}
T {VG load, 4 units} 720 -260 0 0 0.4 0.4 {}
T {OUT load, 2 units} 1560 -260 0 0 0.4 0.4 {}
T {dummy ring, 36 units} 1840 -260 0 0 0.4 0.4 {}
T {OUT fixed load, 200 fF} 2120 -260 0 0 0.4 0.4 {}
T {C2, 3 switched} 1000 -260 0 0 0.4 0.4 {}
T {C2, 1 fixed} 1280 -260 0 0 0.4 0.4 {}
T {500 fF unit,
its own mismatch draw} 140 20 0 0 0.25 0.25 {}
T {7 VREF against 48 ΔVBE
sets the zoom offset} 420 20 0 0 0.25 0.25 {}
T {gain 12 and reset only: holds
the loop's feedback factor down
while the ADC gate is open} 700 20 0 0 0.25 0.25 {}
T {join for gain 12} 980 20 0 0 0.25 0.25 {}
T {gain 48 alone} 1260 20 0 0 0.25 0.25 {}
T {gain 12 and reset only:
keeps the crossing below the
OTA's mirror and cascode poles} 1540 20 0 0 0.25 0.25 {}
T {both plates on VSS:
they neither float nor
load a signal node} 1820 20 0 0 0.25 0.25 {}
T {always on OUT: holds the gain-48
loop's margin when the ADC gate is
open and OUT carries the array alone} 2100 20 0 0 0.25 0.25 {}
N 100 -160 200 -160 {lab=VG}
N 200 -160 480 -160 {lab=VG}
N 480 -160 760 -160 {lab=VG}
N 760 -160 1040 -160 {lab=VG}
N 1040 -160 1320 -160 {lab=VG}
N 200 -160 200 -130 {lab=VG}
N 480 -160 480 -130 {lab=VG}
N 760 -160 760 -130 {lab=VG}
N 1040 -160 1040 -130 {lab=VG}
N 1320 -160 1320 -130 {lab=VG}
N 200 -70 200 -20 {lab=SENSE}
N 160 -20 200 -20 {lab=SENSE}
N 480 -70 480 -20 {lab=OFFD}
N 440 -20 480 -20 {lab=OFFD}
N 760 -70 760 -20 {lab=VGL}
N 720 -20 760 -20 {lab=VGL}
N 1040 -70 1040 -20 {lab=G12}
N 1040 -20 1080 -20 {lab=G12}
N 1320 -70 1320 -20 {lab=OUT}
N 1320 -20 1360 -20 {lab=OUT}
N 1360 -180 1600 -180 {lab=OUT}
N 1600 -180 1600 -130 {lab=OUT}
N 1600 -70 1600 -20 {lab=OUTL}
N 1600 -20 1640 -20 {lab=OUTL}
N 1880 -160 1880 -130 {lab=VSS}
N 1880 -160 1960 -160 {lab=VSS}
N 1960 -160 1960 -20 {lab=VSS}
N 1880 -70 1880 -20 {lab=VSS}
N 1880 -20 1960 -20 {lab=VSS}
N 1960 -20 2000 -20 {lab=VSS}
N 2160 -160 2160 -130 {lab=OUT}
N 2160 -70 2160 -20 {lab=VSS}
C {devices/ipin.sym} 160 -20 0 0 {name=p1 sim_pinnumber=1 lab=SENSE}
C {devices/iopin.sym} 100 -160 0 1 {name=p2 sim_pinnumber=2 lab=VG}
C {devices/opin.sym} 1360 -20 0 0 {name=p3 sim_pinnumber=3 lab=OUT}
C {devices/iopin.sym} 1080 -20 0 0 {name=p4 sim_pinnumber=4 lab=G12}
C {devices/ipin.sym} 440 -20 0 0 {name=p5 sim_pinnumber=5 lab=OFFD}
C {devices/iopin.sym} 720 -20 0 1 {name=p6 sim_pinnumber=6 lab=VGL}
C {devices/iopin.sym} 1640 -20 0 0 {name=p7 sim_pinnumber=7 lab=OUTL}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C1[0:47] model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -100 0 0 {name=C3[0:6] model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -100 0 0 {name=C4[0:3] model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -100 0 0 {name=C2[1:3] model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -100 0 0 {name=C2[0] model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {devices/iopin.sym} 2000 -20 0 0 {name=p8 sim_pinnumber=8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -100 0 0 {name=CM model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -160 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2160 -20 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -100 0 0 {name=CD[0:35] model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=CL[1:0] model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
