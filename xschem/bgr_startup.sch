v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -480 -260 0 0 0.4 0.4 {}
C {iopin.sym} -440 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -440 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -140 0 0 {name=p3 lab=bg_en}
C {iopin.sym} -440 -110 0 0 {name=p4 lab=gate}
C {iopin.sym} -440 -80 0 0 {name=p5 lab=a}

T {VBE SENSE} -40 -160 0 0 0.4 0.4 {}
T {Starved inverter on node a. Two 20 um PMOS in series keep the current
after release to tens of nA, and the 1 um NMOS puts the trip point
near 0.53 V, where Q1 has begun to conduct} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=load}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP2 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=load}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=kick}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=kick}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}

T {GATE PULL} 360 -160 0 0 0.4 0.4 {}
T {Weak on purpose. A strong pull couples through the op-amp's
Miller capacitor into its first stage, and the two then ring at
several MHz instead of letting go} 360 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=kick}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=pull}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {Enable. With bg_en low node a is at VSS and the sense inverter draws nothing} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 lab=pull}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=bg_en}
C {lab_pin.sym} 420 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}

T {INPUT KICK} 760 -160 0 0 0.4 0.4 {}
T {Follower from kick lifts node a to the trip point. The op-amp then sees a above b
and drives the gate down itself, which also drains any charge left on its
Miller capacitor. It cuts off once the core holds a above the trip point} 760 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN4 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=feed}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=kick}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=a}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=VSS}
T {Enable. Keeps the follower from feeding node a while bg_en is low} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=bg_en}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=feed}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VSS}

T {WIRE LOAD} 1160 -160 0 0 0.4 0.4 {}
T {Estimated wire load} 1160 -130 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 1200 -30 0 1 {name=l29 lab=kick}
C {lab_pin.sym} 1200 30 0 1 {name=l30 lab=VSS}
