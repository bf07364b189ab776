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
T {Every PMOS current source is a repeated 100 nA unit of MB. The pair and the mirror are sized for about 2 mV of offset sigma.
The second-stage NMOS stays a 1/1 unit, because a unit of M3 would put 140 um2 of gate on stage1.
Its VGS at 100 nA stays within 10 mV of M3's at 150 nA, which leaves under 0.5 mV of systematic offset.} -40 -400 0 0 0.2 0.2 {}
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
T {tail, three units = 300 nA} 160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MT3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -50 0 0 {name=M1_1 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 180 -50 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 220 -20 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 220 -50 0 1 {name=l20 lab=tail}
T {inverting input, four 24/1 units
(96 um2) for 1.6 mV of pair sigma.
lvt leaves the tail 0.59 V above
VDSAT at ss, 0 C, 1.62 V with
0.6 V in; body on tail} 160 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -50 0 0 {name=M1_2 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 380 -50 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 420 -20 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} 420 -50 0 1 {name=l24 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -50 0 0 {name=M1_3 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 580 -50 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 620 -20 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 620 -50 0 1 {name=l28 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -50 0 0 {name=M1_4 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 780 -50 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 820 -20 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 820 -50 0 1 {name=l32 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -50 0 0 {name=M2_1 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 980 -50 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 1020 -20 0 1 {name=l35 lab=stage1}
C {lab_pin.sym} 1020 -50 0 1 {name=l36 lab=tail}
T {matched to M1} 960 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -50 0 0 {name=M2_2 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1180 -50 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 1220 -20 0 1 {name=l39 lab=stage1}
C {lab_pin.sym} 1220 -50 0 1 {name=l40 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -50 0 0 {name=M2_3 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1380 -50 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 1420 -20 0 1 {name=l43 lab=stage1}
C {lab_pin.sym} 1420 -50 0 1 {name=l44 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -50 0 0 {name=M2_4 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1580 -50 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1620 -20 0 1 {name=l47 lab=stage1}
C {lab_pin.sym} 1620 -50 0 1 {name=l48 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 180 200 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 220 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l52 lab=VSS}
T {mirror, 3/4 (12 um2) at 150 nA;
its gm equals the pair's,
so 1.4 mV of sigma} 160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l53 lab=stage1}
C {lab_pin.sym} 380 200 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 420 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l56 lab=VSS}
T {matched to M3} 360 250 0 0 0.15 0.15 {}
T {OUTPUT STAGE} 1920 -440 0 0 0.4 0.4 {}
T {Twelve units a side give 1.2 uA, which sets the rising slew into 10 pF at 0.12 V/us.} 1920 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -300 0 0 {name=M7_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -330 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1940 -300 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 1980 -270 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1980 -300 0 1 {name=l60 lab=VDDA}
T {unit of MB} 1920 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -300 0 0 {name=M7_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -330 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 2140 -300 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 2180 -270 0 1 {name=l63 lab=out}
C {lab_pin.sym} 2180 -300 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -300 0 0 {name=M7_3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -330 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 2340 -300 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 2380 -270 0 1 {name=l67 lab=out}
C {lab_pin.sym} 2380 -300 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -300 0 0 {name=M7_4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -330 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 2540 -300 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 2580 -270 0 1 {name=l71 lab=out}
C {lab_pin.sym} 2580 -300 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -300 0 0 {name=M7_5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -330 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 2740 -300 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 2780 -270 0 1 {name=l75 lab=out}
C {lab_pin.sym} 2780 -300 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -300 0 0 {name=M7_6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -330 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 2940 -300 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 2980 -270 0 1 {name=l79 lab=out}
C {lab_pin.sym} 2980 -300 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -300 0 0 {name=M7_7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -330 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 3140 -300 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 3180 -270 0 1 {name=l83 lab=out}
C {lab_pin.sym} 3180 -300 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -300 0 0 {name=M7_8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -330 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 3340 -300 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 3380 -270 0 1 {name=l87 lab=out}
C {lab_pin.sym} 3380 -300 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -300 0 0 {name=M7_9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 -330 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 3540 -300 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 3580 -270 0 1 {name=l91 lab=out}
C {lab_pin.sym} 3580 -300 0 1 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -300 0 0 {name=M7_10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 -330 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 3740 -300 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 3780 -270 0 1 {name=l95 lab=out}
C {lab_pin.sym} 3780 -300 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -300 0 0 {name=M7_11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -330 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 3940 -300 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 3980 -270 0 1 {name=l99 lab=out}
C {lab_pin.sym} 3980 -300 0 1 {name=l100 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -300 0 0 {name=M7_12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -330 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 4140 -300 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 4180 -270 0 1 {name=l103 lab=out}
C {lab_pin.sym} 4180 -300 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1960 200 0 0 {name=M6_1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 170 0 1 {name=l105 lab=out}
C {lab_pin.sym} 1940 200 0 0 {name=l106 lab=stage1}
C {lab_pin.sym} 1980 230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1980 200 0 1 {name=l108 lab=VSS}
T {short unit keeps stage1 light} 1920 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=M6_2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l109 lab=out}
C {lab_pin.sym} 2140 200 0 0 {name=l110 lab=stage1}
C {lab_pin.sym} 2180 230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2180 200 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 200 0 0 {name=M6_3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 170 0 1 {name=l113 lab=out}
C {lab_pin.sym} 2340 200 0 0 {name=l114 lab=stage1}
C {lab_pin.sym} 2380 230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2380 200 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 200 0 0 {name=M6_4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 170 0 1 {name=l117 lab=out}
C {lab_pin.sym} 2540 200 0 0 {name=l118 lab=stage1}
C {lab_pin.sym} 2580 230 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2580 200 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2760 200 0 0 {name=M6_5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 170 0 1 {name=l121 lab=out}
C {lab_pin.sym} 2740 200 0 0 {name=l122 lab=stage1}
C {lab_pin.sym} 2780 230 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2780 200 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2960 200 0 0 {name=M6_6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 170 0 1 {name=l125 lab=out}
C {lab_pin.sym} 2940 200 0 0 {name=l126 lab=stage1}
C {lab_pin.sym} 2980 230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2980 200 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3160 200 0 0 {name=M6_7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 170 0 1 {name=l129 lab=out}
C {lab_pin.sym} 3140 200 0 0 {name=l130 lab=stage1}
C {lab_pin.sym} 3180 230 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3180 200 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 200 0 0 {name=M6_8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 170 0 1 {name=l133 lab=out}
C {lab_pin.sym} 3340 200 0 0 {name=l134 lab=stage1}
C {lab_pin.sym} 3380 230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3380 200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3560 200 0 0 {name=M6_9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 170 0 1 {name=l137 lab=out}
C {lab_pin.sym} 3540 200 0 0 {name=l138 lab=stage1}
C {lab_pin.sym} 3580 230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3580 200 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3760 200 0 0 {name=M6_10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 170 0 1 {name=l141 lab=out}
C {lab_pin.sym} 3740 200 0 0 {name=l142 lab=stage1}
C {lab_pin.sym} 3780 230 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3780 200 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3960 200 0 0 {name=M6_11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 170 0 1 {name=l145 lab=out}
C {lab_pin.sym} 3940 200 0 0 {name=l146 lab=stage1}
C {lab_pin.sym} 3980 230 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3980 200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4160 200 0 0 {name=M6_12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 170 0 1 {name=l149 lab=out}
C {lab_pin.sym} 4140 200 0 0 {name=l150 lab=stage1}
C {lab_pin.sym} 4180 230 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 4180 200 0 1 {name=l152 lab=VSS}
T {COMPENSATION} 1920 380 0 0 0.4 0.4 {}
T {The slewing output stage pulls stage1 to VSS, and stage1 must charge Cc back to the VGS of M6 before the output stops,
which shows as overshoot. Cc (0.52 pF) is set by the phase margin at ff against the poles of the large pair and mirror,
and the 300 nA tail keeps that recovery short, so a full-scale slew overshoots by under 120 mV.
Rz of about 0.6 Mohm puts the zero near the output pole. Rz is res_xhigh_po, not a triode MOSFET, so it does not move with the gate drive.} 1920 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1960 600 0 0 {name=RZ1 W=0.35 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 570 0 1 {name=l153 lab=stage1}
C {lab_pin.sym} 1960 630 0 1 {name=l154 lab=zero}
C {lab_pin.sym} 1940 600 0 0 {name=l155 lab=VSS}
T {two 40 um segments} 1980 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2160 600 0 0 {name=RZ2 W=0.35 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 570 0 1 {name=l156 lab=zero}
C {lab_pin.sym} 2160 630 0 1 {name=l157 lab=comp}
C {lab_pin.sym} 2140 600 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 600 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2360 570 0 1 {name=l159 lab=comp}
C {lab_pin.sym} 2360 630 0 1 {name=l160 lab=out}
T {0.52 pF, bottom plate
on the low-impedance out} 2380 650 0 0 0.15 0.15 {}
C {capa.sym} 2560 600 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 2560 570 0 1 {name=l161 lab=stage1}
C {lab_pin.sym} 2560 630 0 1 {name=l162 lab=VSS}
T {estimated wire load} 2580 650 0 0 0.15 0.15 {}
C {capa.sym} 2760 600 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 2760 570 0 1 {name=l163 lab=comp}
C {lab_pin.sym} 2760 630 0 1 {name=l164 lab=VSS}
T {estimated wire load} 2780 650 0 0 0.15 0.15 {}
T {ENABLE} 4480 -440 0 0 0.4 0.4 {}
T {With buf_en low every PMOS source is off and out is held at VSS.} 4480 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4520 -300 0 0 {name=MS1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 -330 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 4500 -300 0 0 {name=l166 lab=buf_en}
C {lab_pin.sym} 4540 -270 0 1 {name=l167 lab=ibias}
C {lab_pin.sym} 4540 -300 0 1 {name=l168 lab=VDDA}
T {ties the bias gates to
VDDA; L=0.25 keeps its
leakage out of the diode} 4480 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4520 200 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 170 0 1 {name=l169 lab=stage1}
C {lab_pin.sym} 4500 200 0 0 {name=l170 lab=buf_en_n}
C {lab_pin.sym} 4540 230 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 4540 200 0 1 {name=l172 lab=VSS}
T {minimum, keeps stage1
from floating} 4480 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4720 200 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 170 0 1 {name=l173 lab=out}
C {lab_pin.sym} 4700 200 0 0 {name=l174 lab=buf_en_n}
C {lab_pin.sym} 4740 230 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 4740 200 0 1 {name=l176 lab=VSS}
T {pulls 10 pF to VSS
in about 50 ns} 4680 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4920 -300 0 0 {name=MI1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 -330 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 4900 -300 0 0 {name=l178 lab=buf_en}
C {lab_pin.sym} 4940 -270 0 1 {name=l179 lab=buf_en_n}
C {lab_pin.sym} 4940 -300 0 1 {name=l180 lab=VDDA}
T {inverter, PMOS L=0.25
for low leakage} 4880 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4920 200 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 170 0 1 {name=l181 lab=buf_en_n}
C {lab_pin.sym} 4900 200 0 0 {name=l182 lab=buf_en}
C {lab_pin.sym} 4940 230 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 4940 200 0 1 {name=l184 lab=VSS}
