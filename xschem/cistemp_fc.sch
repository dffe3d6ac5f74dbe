v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -940 0 0 0.4 0.4 {}
T {M0 IB diode
M1 2 uA into the pfet bias diode
M2 pfet unit, 2 uA
M3 1 uA for the nfet cascode bias
M4 five times the cascodes' density, so the gate step and not R1 sets most of the fold level
R1 small, so the fold nodes move with the res corner about as much as the sink sources
M5 1 uA for the pfet cascode bias
M6 same density and own well as the pfet cascodes
R2 150 kOhm at 1 uA leaves the mirror 0.16 V
M7 2 uA into the sink reference
M8 one finger of a sink
R3 80 mV at 2 uA, twenty times a sink resistor} 0 -890 0 0 0.2 0.2 {}
T {input pair} 880 -940 0 0 0.4 0.4 {}
T {M10 36 uA tail, 18 units
M11, M12 wide for gm and for A0 at the span ends,
area for flicker} 880 -890 0 0 0.2 0.2 {}
T {folded cascode} 1380 -940 0 0 0.4 0.4 {}
T {M13, M14 40 uA sinks, 20 fingers of the reference, L 1 for a low
saturation voltage at res high and 125 C
R4, R5 2 kOhm degeneration is quieter than the sink it relieves
M15, M17 match their boosted twins
M16 weak inversion, saturated in 0.14 V at OUT = VREF
M18 long for gain and to keep BP below VDD at ff and 125 C
M19, M20 mirror, weak inversion in 0.16 V
OUT's 1 pF gain-12 load is in the PGA's array} 1380 -890 0 0 0.2 0.2 {}
T {nfet cascode booster} 2180 -940 0 0 0.4 0.4 {}
T {M30 4 uA tail for booster speed
M31, M32 small gate on the fold node, high
threshold lifts the output range
M33, M34 long load for booster gain, mirror
pole still above the crossing
C1 slows the nfet booster below the fold pole} 2180 -890 0 0 0.2 0.2 {}
T {pfet cascode booster} 2680 -940 0 0 0.4 0.4 {}
T {M40 1 uA tail keeps the load sparse and saturated
at ff and 125 C
M41, M42 dense and body biased to lower the output range
M43, M44 long for booster gain, saturated in the 0.35 V
above BP at ff and 125 C
C2 slows the pfet booster below its own mirror pole} 2680 -890 0 0 0.2 0.2 {}
N 0 -600 220 -600 {lab=VDD}
N 220 -600 440 -600 {lab=VDD}
N 440 -600 620 -600 {lab=VDD}
N 620 -600 800 -600 {lab=VDD}
N 800 -600 1070 -600 {lab=VDD}
N 1070 -600 1480 -600 {lab=VDD}
N 1480 -600 1780 -600 {lab=VDD}
N 1780 -600 2330 -600 {lab=VDD}
N 2330 -600 2740 -600 {lab=VDD}
N 2740 -600 2920 -600 {lab=VDD}
N 2920 -600 3120 -600 {lab=VDD}
N 0 400 100 400 {lab=VSS}
N 100 400 220 400 {lab=VSS}
N 220 400 440 400 {lab=VSS}
N 440 400 620 400 {lab=VSS}
N 620 400 800 400 {lab=VSS}
N 800 400 1480 400 {lab=VSS}
N 1480 400 1780 400 {lab=VSS}
N 1780 400 1940 400 {lab=VSS}
N 1940 400 2240 400 {lab=VSS}
N 2240 400 2420 400 {lab=VSS}
N 2420 400 2520 400 {lab=VSS}
N 2520 400 2830 400 {lab=VSS}
N 140 300 160 300 {lab=IB}
N 160 300 180 300 {lab=IB}
N 160 230 160 300 {lab=IB}
N 100 230 160 230 {lab=IB}
N 20 200 100 200 {lab=IB}
N 100 200 100 230 {lab=IB}
N 100 230 100 270 {lab=IB}
N 100 330 100 400 {lab=VSS}
N 220 330 220 400 {lab=VSS}
N 220 -600 220 -530 {lab=VDD}
N 220 -470 220 -440 {lab=VBP}
N 220 -440 220 270 {lab=VBP}
N 160 -500 180 -500 {lab=VBP}
N 160 -500 160 -440 {lab=VBP}
N 160 -440 220 -440 {lab=VBP}
N 440 -600 440 -570 {lab=VDD}
N 440 -510 440 -450 {lab=CP}
N 380 -420 400 -420 {lab=VBCP}
N 380 -420 380 -360 {lab=VBCP}
N 380 -360 440 -360 {lab=VBCP}
N 440 -390 440 -360 {lab=VBCP}
N 440 -360 440 270 {lab=VBCP}
N 440 330 440 400 {lab=VSS}
N 620 -600 620 -530 {lab=VDD}
N 620 -470 620 100 {lab=VBCN}
N 620 100 620 130 {lab=VBCN}
N 560 160 580 160 {lab=VBCN}
N 560 100 560 160 {lab=VBCN}
N 560 100 620 100 {lab=VBCN}
N 620 190 620 230 {lab=CN}
N 620 290 620 400 {lab=VSS}
N 800 -600 800 -530 {lab=VDD}
N 800 -470 800 100 {lab=VBN}
N 800 100 800 130 {lab=VBN}
N 740 160 760 160 {lab=VBN}
N 740 100 740 160 {lab=VBN}
N 740 100 800 100 {lab=VBN}
N 800 190 800 230 {lab=SN}
N 800 290 800 400 {lab=VSS}
N 1070 -600 1070 -530 {lab=VDD}
N 1070 -470 1070 -400 {lab=TAIL}
N 980 -400 1070 -400 {lab=TAIL}
N 1070 -400 1160 -400 {lab=TAIL}
N 980 -400 980 -330 {lab=TAIL}
N 1160 -400 1160 -330 {lab=TAIL}
N 900 -300 940 -300 {lab=INP}
N 1200 -300 1260 -300 {lab=INN}
N 980 -270 980 -200 {lab=FL}
N 1160 -270 1160 -200 {lab=FR}
N 1480 -600 1480 -530 {lab=VDD}
N 1780 -600 1780 -530 {lab=VDD}
N 1520 -500 1630 -500 {lab=X}
N 1630 -500 1740 -500 {lab=X}
N 1630 -500 1630 -300 {lab=X}
N 1480 -300 1630 -300 {lab=X}
N 1480 -470 1480 -410 {lab=PL}
N 1780 -470 1780 -410 {lab=PR}
N 1480 -350 1480 -300 {lab=X}
N 1480 -300 1480 -130 {lab=X}
N 1780 -350 1780 -250 {lab=OUT}
N 1780 -250 1780 -130 {lab=OUT}
N 1780 -250 1940 -250 {lab=OUT}
N 1940 -250 2040 -250 {lab=OUT}
N 1480 -70 1480 0 {lab=FL}
N 1480 0 1480 70 {lab=FL}
N 1420 0 1480 0 {lab=FL}
N 1780 -70 1780 0 {lab=FR}
N 1780 0 1780 70 {lab=FR}
N 1780 0 1840 0 {lab=FR}
N 1520 100 1740 100 {lab=VBN}
N 1480 130 1480 210 {lab=SL}
N 1780 130 1780 210 {lab=SR}
N 1480 270 1480 400 {lab=VSS}
N 1780 270 1780 400 {lab=VSS}
N 2330 -600 2330 -530 {lab=VDD}
N 2330 -470 2330 -400 {lab=NT}
N 2240 -400 2330 -400 {lab=NT}
N 2330 -400 2420 -400 {lab=NT}
N 2240 -400 2240 -330 {lab=NT}
N 2420 -400 2420 -330 {lab=NT}
N 2240 -270 2240 40 {lab=ND}
N 2240 40 2240 70 {lab=ND}
N 2240 40 2330 40 {lab=ND}
N 2330 40 2330 100 {lab=ND}
N 2280 100 2330 100 {lab=ND}
N 2330 100 2380 100 {lab=ND}
N 2420 -270 2420 -100 {lab=BN}
N 2420 -100 2420 70 {lab=BN}
N 2420 -100 2520 -100 {lab=BN}
N 2520 -100 2520 -30 {lab=BN}
N 2520 30 2520 400 {lab=VSS}
N 2240 130 2240 400 {lab=VSS}
N 2420 130 2420 400 {lab=VSS}
N 2740 -600 2740 -530 {lab=VDD}
N 2920 -600 2920 -530 {lab=VDD}
N 2780 -500 2830 -500 {lab=PD}
N 2830 -500 2880 -500 {lab=PD}
N 2830 -500 2830 -440 {lab=PD}
N 2740 -440 2830 -440 {lab=PD}
N 2740 -470 2740 -440 {lab=PD}
N 2740 -440 2740 -130 {lab=PD}
N 2740 -70 2740 0 {lab=PT}
N 2920 -70 2920 0 {lab=PT}
N 2740 0 2830 0 {lab=PT}
N 2830 0 2920 0 {lab=PT}
N 2830 0 2830 70 {lab=PT}
N 2830 130 2830 400 {lab=VSS}
N 2920 -470 2920 -380 {lab=BP}
N 2920 -380 2920 -130 {lab=BP}
N 2920 -380 3120 -380 {lab=BP}
N 3120 -440 3120 -380 {lab=BP}
N 3120 -600 3120 -500 {lab=VDD}
C {iopin.sym} 0 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} 900 -300 0 0 {name=p3 lab=INP}
C {ipin.sym} 1260 -300 0 1 {name=p4 lab=INN}
C {opin.sym} 2040 -250 0 0 {name=p5 lab=OUT}
C {ipin.sym} 20 200 0 0 {name=p6 lab=IB}
C {sky130_fd_pr/nfet3_01v8.sym} 120 300 0 1 {name=M0
W=8
L=4
body=VSS
nf=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 200 300 0 0 {name=M1
W=8
L=4
body=VSS
nf=2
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
C {sky130_fd_pr/pfet3_01v8.sym} 200 -500 0 0 {name=M2
W=2
L=2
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
C {sky130_fd_pr/pfet3_01v8.sym} 600 -500 0 0 {name=M3
W=1
L=2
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 160 0 0 {name=M4
W=0.6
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 620 260 0 0 {name=R1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 420 300 0 0 {name=M5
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 420 -420 0 0 {name=M6
W=10.8
L=1
body=CP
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
C {sky130_fd_pr/res_high_po.sym} 440 -540 0 0 {name=R2
W=0.35
L=152
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -500 0 0 {name=M7
W=2
L=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 780 160 0 0 {name=M8
W=10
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
C {sky130_fd_pr/res_high_po.sym} 800 260 0 0 {name=R3
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 1050 -500 0 0 {name=M10
W=36
L=2
body=VDD
nf=18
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 -300 0 0 {name=M11
W=400
L=1
body=TAIL
nf=40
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1180 -300 0 1 {name=M12
W=400
L=1
body=TAIL
nf=40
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
C {sky130_fd_pr/nfet3_01v8.sym} 1500 100 0 1 {name=M13
W=200
L=1
body=VSS
nf=20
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
C {sky130_fd_pr/nfet3_01v8.sym} 1760 100 0 0 {name=M14
W=200
L=1
body=VSS
nf=20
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
C {sky130_fd_pr/res_high_po.sym} 1480 240 0 1 {name=R4
W=2.85
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1780 240 0 0 {name=R5
W=2.85
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1460 -100 0 0 {name=M15
W=80
L=1
body=VSS
nf=8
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 -100 0 1 {name=M16
W=80
L=1
body=VSS
nf=8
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1460 -380 0 0 {name=M17
W=240
L=1
body=PL
nf=24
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 -380 0 1 {name=M18
W=240
L=1
body=PR
nf=24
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
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -500 0 1 {name=M19
W=240
L=1
body=VDD
nf=24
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
C {sky130_fd_pr/pfet3_01v8.sym} 1760 -500 0 0 {name=M20
W=240
L=1
body=VDD
nf=24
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
C {sky130_fd_pr/pfet3_01v8.sym} 2310 -500 0 0 {name=M30
W=4
L=2
body=VDD
nf=2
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
C {sky130_fd_pr/pfet3_01v8.sym} 2220 -300 0 0 {name=M31
W=16
L=4
body=NT
nf=2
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
C {sky130_fd_pr/pfet3_01v8.sym} 2440 -300 0 1 {name=M32
W=16
L=4
body=NT
nf=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 2260 100 0 1 {name=M33
W=4
L=8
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
C {sky130_fd_pr/nfet3_01v8.sym} 2400 100 0 0 {name=M34
W=4
L=8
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
C {sky130_fd_pr/nfet3_01v8.sym} 2810 100 0 0 {name=M40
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
C {sky130_fd_pr/nfet3_01v8.sym} 2720 -100 0 0 {name=M41
W=2
L=8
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
C {sky130_fd_pr/nfet3_01v8.sym} 2940 -100 0 1 {name=M42
W=2
L=8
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2760 -500 0 1 {name=M43
W=12
L=6
body=VDD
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 -500 0 0 {name=M44
W=12
L=6
body=VDD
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 0 0 0 {name=C1
W=15.8
L=15.8
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 -470 2 0 {name=C2
W=17.3
L=17.3
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 160 -500 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -540 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 440 -470 0 0 {name=l3 sig_type=std_logic lab=CP}
C {lab_wire.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 400 300 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 580 -500 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 620 -200 0 0 {name=l7 sig_type=std_logic lab=VBCN}
C {lab_wire.sym} 620 210 0 0 {name=l8 sig_type=std_logic lab=CN}
C {lab_pin.sym} 600 260 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -500 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 800 -200 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 800 210 0 0 {name=l12 sig_type=std_logic lab=SN}
C {lab_pin.sym} 780 260 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 -500 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 1120 -400 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 980 -200 0 0 {name=l16 sig_type=std_logic lab=FL}
C {lab_pin.sym} 1160 -200 0 1 {name=l17 sig_type=std_logic lab=FR}
C {lab_wire.sym} 1580 -300 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_wire.sym} 1480 -440 0 0 {name=l19 sig_type=std_logic lab=PL}
C {lab_wire.sym} 1780 -440 0 0 {name=l20 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1440 -380 0 0 {name=l21 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 1820 -380 0 1 {name=l22 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1440 -100 0 0 {name=l23 sig_type=std_logic lab=VBCN}
C {lab_pin.sym} 1820 -100 0 1 {name=l24 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1420 0 0 0 {name=l25 sig_type=std_logic lab=FL}
C {lab_pin.sym} 1840 0 0 1 {name=l26 sig_type=std_logic lab=FR}
C {lab_wire.sym} 1660 100 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 1480 180 0 0 {name=l28 sig_type=std_logic lab=SL}
C {lab_wire.sym} 1780 180 0 0 {name=l29 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1500 240 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 240 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2290 -500 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 2300 -400 0 0 {name=l33 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2200 -300 0 0 {name=l34 sig_type=std_logic lab=FL}
C {lab_pin.sym} 2460 -300 0 1 {name=l35 sig_type=std_logic lab=FR}
C {lab_wire.sym} 2240 -100 0 0 {name=l36 sig_type=std_logic lab=ND}
C {lab_wire.sym} 2490 -100 0 0 {name=l37 sig_type=std_logic lab=BN}
C {lab_wire.sym} 2740 -300 0 0 {name=l38 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2700 -100 0 0 {name=l39 sig_type=std_logic lab=PL}
C {lab_pin.sym} 2960 -100 0 1 {name=l40 sig_type=std_logic lab=PR}
C {lab_wire.sym} 2800 0 0 0 {name=l41 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2790 100 0 0 {name=l42 sig_type=std_logic lab=IB}
C {lab_wire.sym} 3000 -380 0 0 {name=l43 sig_type=std_logic lab=BP}
