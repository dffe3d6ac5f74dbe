v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset switch} 0 -720 0 0 0.4 0.4 {}
T {XBR reset switch gate
XIR dummy gate, opposite phase
MR small, its charge lands once on C2
MRD half-size dummy at the least width
takes back the channel charge} 900 -620 0 0 0.2 0.2 {}
T {gain switch} 0 -340 0 0 0.4 0.4 {}
T {XBG gain switch gates, XIG complement
MGN joins 3 Cu to OUT for gain 12
MGP conducts at the top of the output span
MGR parks the 3 Cu on VREF for gain 48} 900 -240 0 0 0.2 0.2 {}
T {offset drive} 0 20 0 0 0.4 0.4 {}
T {XBO offset drive gates, XIO complement
MOH joins COFF to RO in phase B
RO 135 kOhm, with COFF 0.47 us, balances the gain-48
hold error at 25 and 45 C between ss with res and
cap high and ff at 1.6 V with res and cap high
RL 10 kOhm, because with a bare switch on OFFD
the Sparse solver lost the PGA loop's AC response
MOL returns COFF to VSS while the reset is closed
(under 0.1 us with RL), regular Vt and long for
little leakage in phase B} 900 120 0 0 0.2 0.2 {}
T {gain-12 loads} 1240 -440 0 0 0.4 0.4 {}
T {MLV, MLO tie the bottom plates of the array's
VG load and OUT load to VSS at gain 12 and while
the reset is closed, which XOL decodes
At gain 48 both plates float once the reset
opens, so that loop loses 2 pF on VG and 1 pF
on OUT and settles faster, with margin to spare
The plates float with OUT near VREF, so OUTL
stays above VSS for the rest of the conversion
MLV, MLO 1 um at the least length: under 1 kOhm
with 2 pF puts the plate's pole near 100 MHz,
well above every loop crossing, with little junction} 1560 -320 0 0 0.2 0.2 {}
T {supplies of the gates and the MGP well} 40 -800 0 0 0.2 0.2 {}
N 0 -540 60 -540 {lab=RST}
N 140 -540 180 -540 {lab=rst_on}
N 180 -540 460 -540 {lab=rst_on}
N 460 -540 460 -520 {lab=rst_on}
N 180 -600 180 -540 {lab=rst_on}
N 180 -600 220 -600 {lab=rst_on}
N 300 -600 580 -600 {lab=rst_off}
N 580 -600 580 -520 {lab=rst_off}
N 360 -480 430 -480 {lab=OUT}
N 490 -480 550 -480 {lab=VG}
N 550 -480 550 -450 {lab=VG}
N 550 -450 610 -450 {lab=VG}
N 610 -480 610 -450 {lab=VG}
N 610 -480 700 -480 {lab=VG}
N 0 -80 60 -80 {lab=GAIN}
N 140 -80 180 -80 {lab=gain48_on}
N 180 -80 480 -80 {lab=gain48_on}
N 180 -200 180 -80 {lab=gain48_on}
N 180 -200 200 -200 {lab=gain48_on}
N 180 -320 180 -200 {lab=gain48_on}
N 180 -320 700 -320 {lab=gain48_on}
N 700 -320 700 -200 {lab=gain48_on}
N 660 -200 700 -200 {lab=gain48_on}
N 280 -200 380 -200 {lab=gain12_on}
N 360 -260 420 -260 {lab=OUT}
N 420 -260 620 -260 {lab=OUT}
N 420 -260 420 -230 {lab=OUT}
N 620 -260 620 -230 {lab=OUT}
N 420 -170 420 -140 {lab=G12}
N 420 -140 520 -140 {lab=G12}
N 520 -140 620 -140 {lab=G12}
N 620 -170 620 -140 {lab=G12}
N 520 -140 520 -110 {lab=G12}
N 620 -140 760 -140 {lab=G12}
N 520 -50 520 -20 {lab=VREF}
N 0 80 60 80 {lab=OFF}
N 140 80 180 80 {lab=off_on}
N 180 80 560 80 {lab=off_on}
N 560 80 560 120 {lab=off_on}
N 180 80 180 320 {lab=off_on}
N 180 320 220 320 {lab=off_on}
N 300 320 660 320 {lab=off_b}
N 360 160 410 160 {lab=VREF}
N 470 160 530 160 {lab=offs}
N 440 180 440 200 {lab=VSS}
N 590 160 700 160 {lab=OFFD}
N 700 160 780 160 {lab=OFFD}
N 700 160 700 190 {lab=OFFD}
N 700 250 700 290 {lab=offl}
N 700 350 700 400 {lab=VSS}
N 620 400 700 400 {lab=VSS}
N 1240 -200 1280 -200 {lab=loads_on}
N 1260 -200 1260 -320 {lab=loads_on}
N 1260 -320 1460 -320 {lab=loads_on}
N 1460 -320 1460 -200 {lab=loads_on}
N 1460 -200 1480 -200 {lab=loads_on}
N 1320 -280 1320 -230 {lab=VGL}
N 1520 -280 1520 -230 {lab=OUTL}
N 1320 -170 1320 -120 {lab=VSS}
N 1520 -170 1520 -120 {lab=VSS}
N 1320 -120 1520 -120 {lab=VSS}
N 1090 -220 1120 -220 {lab=gain12_on}
N 1090 -180 1120 -180 {lab=rst_on}
C {iopin.sym} 0 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} 620 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} 360 160 0 0 {name=p3 lab=VREF}
C {ipin.sym} 0 -540 0 0 {name=p4 lab=RST}
C {ipin.sym} 0 80 0 0 {name=p5 lab=OFF}
C {ipin.sym} 0 -80 0 0 {name=p6 lab=GAIN}
C {iopin.sym} 700 -480 0 0 {name=p7 lab=VG}
C {iopin.sym} 360 -480 0 1 {name=p8 lab=OUT}
C {iopin.sym} 760 -140 0 0 {name=p9 lab=G12}
C {iopin.sym} 780 160 0 0 {name=p10 lab=OFFD}
C {sky130_stdcells/buf_2.sym} 100 -540 0 0 {name=XBR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 260 -600 0 0 {name=XIR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_2.sym} 100 -80 0 0 {name=XBG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 240 -200 0 0 {name=XIG VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_2.sym} 100 80 0 0 {name=XBO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_2.sym} 260 320 0 0 {name=XIO VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/nfet3_01v8.sym} 460 -500 3 1 {name=MR
W=0.84
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 580 -500 3 1 {name=MRD
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 -200 0 0 {name=MGN
W=2
L=0.15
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 640 -200 2 0 {name=MGP
W=4
L=0.35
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 -80 0 0 {name=MGR
W=1
L=0.15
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 560 140 1 0 {name=MOH
W=1
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 680 320 0 0 {name=MOL
W=1
L=0.5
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
C {sky130_fd_pr/res_high_po.sym} 700 220 0 0 {name=RL
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 440 160 3 0 {name=RO
W=0.35
L=148
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 260 -540 0 0 {name=l1 sig_type=std_logic lab=rst_on}
C {lab_wire.sym} 400 -600 0 0 {name=l2 sig_type=std_logic lab=rst_off}
C {lab_pin.sym} 360 -260 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 -20 0 1 {name=l4 sig_type=std_logic lab=VREF}
C {lab_wire.sym} 300 -80 0 0 {name=l5 sig_type=std_logic lab=gain48_on}
C {lab_wire.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=gain12_on}
C {lab_pin.sym} 440 200 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 520 160 0 0 {name=l8 sig_type=std_logic lab=offs}
C {lab_pin.sym} 680 220 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 700 280 0 0 {name=l10 sig_type=std_logic lab=offl}
C {lab_wire.sym} 400 80 0 0 {name=l11 sig_type=std_logic lab=off_on}
C {lab_wire.sym} 400 320 0 0 {name=l12 sig_type=std_logic lab=off_b}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -200 0 0 {name=MLV
W=1
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -200 0 0 {name=MLO
W=1
L=0.15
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
C {iopin.sym} 1320 -280 3 0 {name=p11 lab=VGL}
C {iopin.sym} 1520 -280 3 0 {name=p12 lab=OUTL}
C {lab_wire.sym} 1360 -320 0 0 {name=l13 sig_type=std_logic lab=loads_on}
C {sky130_stdcells/or2_2.sym} 1180 -200 0 0 {name=XOL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1090 -220 0 0 {name=l15 sig_type=std_logic lab=gain12_on}
C {lab_pin.sym} 1090 -180 0 0 {name=l16 sig_type=std_logic lab=rst_on}
C {lab_pin.sym} 1420 -120 3 0 {name=l14 sig_type=std_logic lab=VSS}
