v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sensing site} -40 -160 0 0 0.4 0.4 {}
T {four large devices keep
high injection and r_e low} 360 -20 0 0 0.25 0.25 {}
N -40 -80 220 -80 {lab=E}
N 220 -80 220 -30 {lab=E}
N 220 30 220 80 {lab=VSS}
N 140 0 180 0 {lab=VSS}
N 140 0 140 80 {lab=VSS}
N -40 80 140 80 {lab=VSS}
N 140 80 220 80 {lab=VSS}
C {iopin.sym} -40 -80 0 1 {name=p1 lab=E}
C {iopin.sym} -40 80 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q[0:3]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
