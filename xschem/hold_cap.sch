v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HOLD CAPACITOR} -200 -220 0 0 0.4 0.4 {}
T {Four repeated 1 pF units, top plate (c0) on hold.
The kit gives 2 fF/um2 on (W + 0.15 um) squared, so W = L = 22.21 um is 1.000 pF a unit.
The bottom plate carries the substrate parasitic and goes to VSS.} -200 -180 0 0 0.25 0.25 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=hold}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=hold}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
T {1 pF unit} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l3 lab=hold}
C {lab_pin.sym} 160 30 0 1 {name=l4 lab=VSS}
T {1 pF unit} 180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=VSS}
T {1 pF unit} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l7 lab=hold}
C {lab_pin.sym} 480 30 0 1 {name=l8 lab=VSS}
T {1 pF unit} 500 -10 0 0 0.2 0.2 {}
