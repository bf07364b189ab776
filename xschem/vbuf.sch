v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=buf_en}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=inn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out}
T {BIAS AND INPUT STAGE} -40 -440 0 0 0.4 0.4 {}
T {Every PMOS current source is a repeated 100 nA unit of MB and every NMOS of the second stage a unit of M3,
so the stage-two current density matches the mirror and the systematic offset stays near zero.} -40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDA}
T {diode for the 100 nA sink;
W/L=4 keeps VDSAT near 50 mV} -40 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MT1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDDA}
T {tail, two units = 200 nA} 160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M1 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 180 -50 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 220 -20 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 220 -50 0 1 {name=l16 lab=tail}
T {inverting input. L=0.3 lowers
VSG to 0.8 V at ss, 0 C, so the
tail stays 0.17 V above VDSAT
at 0.6 V in; body on tail} 120 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=M2 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 380 -50 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 420 -20 0 1 {name=l19 lab=stage1}
C {lab_pin.sym} 420 -50 0 1 {name=l20 lab=tail}
T {matched to M1} 360 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l25 lab=mirror}
T {mirror unit, 100 nA} 160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l26 lab=stage1}
C {lab_pin.sym} 380 200 0 0 {name=l27 lab=mirror}
C {lab_pin.sym} 420 230 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l29 lab=VSS}
T {matched to M3} 360 250 0 0 0.15 0.15 {}
T {OUTPUT STAGE} 560 -440 0 0 0.4 0.4 {}
T {Twelve units a side give 1.2 uA, which sets the rising slew into 10 pF at 0.12 V/us.} 560 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M7_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 620 -270 0 1 {name=l32 lab=out}
C {lab_pin.sym} 620 -300 0 1 {name=l33 lab=VDDA}
T {unit of MB} 560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M7_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 780 -300 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 820 -270 0 1 {name=l36 lab=out}
C {lab_pin.sym} 820 -300 0 1 {name=l37 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M7_3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 980 -300 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 1020 -270 0 1 {name=l40 lab=out}
C {lab_pin.sym} 1020 -300 0 1 {name=l41 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M7_4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 1220 -270 0 1 {name=l44 lab=out}
C {lab_pin.sym} 1220 -300 0 1 {name=l45 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M7_5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 1380 -300 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 1420 -270 0 1 {name=l48 lab=out}
C {lab_pin.sym} 1420 -300 0 1 {name=l49 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M7_6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 1580 -300 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 1620 -270 0 1 {name=l52 lab=out}
C {lab_pin.sym} 1620 -300 0 1 {name=l53 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M7_7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 1780 -300 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 1820 -270 0 1 {name=l56 lab=out}
C {lab_pin.sym} 1820 -300 0 1 {name=l57 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M7_8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 1980 -300 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 2020 -270 0 1 {name=l60 lab=out}
C {lab_pin.sym} 2020 -300 0 1 {name=l61 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=M7_9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 2180 -300 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 2220 -270 0 1 {name=l64 lab=out}
C {lab_pin.sym} 2220 -300 0 1 {name=l65 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M7_10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 2380 -300 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} 2420 -270 0 1 {name=l68 lab=out}
C {lab_pin.sym} 2420 -300 0 1 {name=l69 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=M7_11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l70 lab=VDDA}
C {lab_pin.sym} 2580 -300 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 2620 -270 0 1 {name=l72 lab=out}
C {lab_pin.sym} 2620 -300 0 1 {name=l73 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=M7_12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 2780 -300 0 0 {name=l75 lab=ibias}
C {lab_pin.sym} 2820 -270 0 1 {name=l76 lab=out}
C {lab_pin.sym} 2820 -300 0 1 {name=l77 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6_1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l78 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l79 lab=stage1}
C {lab_pin.sym} 620 230 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l81 lab=VSS}
T {unit of M3} 560 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6_2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l82 lab=out}
C {lab_pin.sym} 780 200 0 0 {name=l83 lab=stage1}
C {lab_pin.sym} 820 230 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6_3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l86 lab=out}
C {lab_pin.sym} 980 200 0 0 {name=l87 lab=stage1}
C {lab_pin.sym} 1020 230 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M6_4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l90 lab=out}
C {lab_pin.sym} 1180 200 0 0 {name=l91 lab=stage1}
C {lab_pin.sym} 1220 230 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M6_5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l94 lab=out}
C {lab_pin.sym} 1380 200 0 0 {name=l95 lab=stage1}
C {lab_pin.sym} 1420 230 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M6_6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l98 lab=out}
C {lab_pin.sym} 1580 200 0 0 {name=l99 lab=stage1}
C {lab_pin.sym} 1620 230 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M6_7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l102 lab=out}
C {lab_pin.sym} 1780 200 0 0 {name=l103 lab=stage1}
C {lab_pin.sym} 1820 230 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M6_8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l106 lab=out}
C {lab_pin.sym} 1980 200 0 0 {name=l107 lab=stage1}
C {lab_pin.sym} 2020 230 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M6_9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l110 lab=out}
C {lab_pin.sym} 2180 200 0 0 {name=l111 lab=stage1}
C {lab_pin.sym} 2220 230 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M6_10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l114 lab=out}
C {lab_pin.sym} 2380 200 0 0 {name=l115 lab=stage1}
C {lab_pin.sym} 2420 230 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M6_11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l118 lab=out}
C {lab_pin.sym} 2580 200 0 0 {name=l119 lab=stage1}
C {lab_pin.sym} 2620 230 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2620 200 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M6_12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l122 lab=out}
C {lab_pin.sym} 2780 200 0 0 {name=l123 lab=stage1}
C {lab_pin.sym} 2820 230 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=l125 lab=VSS}
T {COMPENSATION} 560 380 0 0 0.4 0.4 {}
T {Cc is small (0.25 pF) because the slewing output stage charges Cc by the whole swing of stage1,
and that charge comes back as overshoot. Rz of about 1 Mohm puts the zero near the output pole.
Rz is res_xhigh_po, not a triode MOSFET, so it does not move with the gate drive.} 560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 600 0 0 {name=RZ1 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l126 lab=stage1}
C {lab_pin.sym} 600 630 0 1 {name=l127 lab=zero}
C {lab_pin.sym} 580 600 0 0 {name=l128 lab=VSS}
T {two 70 um segments} 620 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 600 0 0 {name=RZ2 W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 1 {name=l129 lab=zero}
C {lab_pin.sym} 800 630 0 1 {name=l130 lab=comp}
C {lab_pin.sym} 780 600 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l132 lab=comp}
C {lab_pin.sym} 1000 630 0 1 {name=l133 lab=out}
T {0.25 pF, bottom plate
on the low-impedance out} 1020 650 0 0 0.15 0.15 {}
C {capa.sym} 1200 600 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 1200 570 0 1 {name=l134 lab=stage1}
C {lab_pin.sym} 1200 630 0 1 {name=l135 lab=VSS}
T {estimated wire load} 1220 650 0 0 0.15 0.15 {}
C {capa.sym} 1400 600 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 1400 570 0 1 {name=l136 lab=comp}
C {lab_pin.sym} 1400 630 0 1 {name=l137 lab=VSS}
T {estimated wire load} 1420 650 0 0 0.15 0.15 {}
T {ENABLE} 2960 -440 0 0 0.4 0.4 {}
T {With buf_en low every PMOS source is off and out is held at VSS.} 2960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=MS1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l138 lab=VDDA}
C {lab_pin.sym} 2980 -300 0 0 {name=l139 lab=buf_en}
C {lab_pin.sym} 3020 -270 0 1 {name=l140 lab=ibias}
C {lab_pin.sym} 3020 -300 0 1 {name=l141 lab=VDDA}
T {ties the bias gates to
VDDA; L=0.25 keeps its
leakage out of the diode} 2960 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l142 lab=stage1}
C {lab_pin.sym} 2980 200 0 0 {name=l143 lab=buf_en_n}
C {lab_pin.sym} 3020 230 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 3020 200 0 1 {name=l145 lab=VSS}
T {minimum, keeps stage1
from floating} 2960 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l146 lab=out}
C {lab_pin.sym} 3180 200 0 0 {name=l147 lab=buf_en_n}
C {lab_pin.sym} 3220 230 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 3220 200 0 1 {name=l149 lab=VSS}
T {pulls 10 pF to VSS
in about 50 ns} 3160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=MI1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=l150 lab=VDDA}
C {lab_pin.sym} 3380 -300 0 0 {name=l151 lab=buf_en}
C {lab_pin.sym} 3420 -270 0 1 {name=l152 lab=buf_en_n}
C {lab_pin.sym} 3420 -300 0 1 {name=l153 lab=VDDA}
T {inverter, PMOS L=0.25
for low leakage} 3360 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 1 {name=l154 lab=buf_en_n}
C {lab_pin.sym} 3380 200 0 0 {name=l155 lab=buf_en}
C {lab_pin.sym} 3420 230 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 3420 200 0 1 {name=l157 lab=VSS}
