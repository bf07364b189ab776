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
T {Every PMOS current source is a 1/4 unit of MB at the 50 nA that bias_gen sinks from ibias. L=4 holds a unit's current
within about 2.4%/V of its drain voltage. The pair and the mirror are sized for about 2 mV
of offset sigma. The mirror is a unit of the output NMOS, so stage1 sits at the mirror diode's voltage when quiescent.} -40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDA}
T {diode for the 50 nA sink;
4 um2 of gate a unit keeps
the line quick at wake-up} -40 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MT1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDDA}
T {tail, six units = 300 nA;
sets the slew into Cc} 160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MT2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MT3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MT4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 820 -270 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 820 -300 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MT5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 980 -300 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1020 -270 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1020 -300 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MT6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1220 -270 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1220 -300 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -50 0 0 {name=M1_1 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 180 -50 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 220 -20 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 220 -50 0 1 {name=l32 lab=tail}
T {inverting input, four 24/1 units
(96 um2) for 1.6 mV of pair sigma;
lvt leaves the tail source its
headroom at ss, 0 C, 1.62 V with
0.65 V in; body on tail} 160 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -50 0 0 {name=M1_2 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 380 -50 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 420 -20 0 1 {name=l35 lab=mirror}
C {lab_pin.sym} 420 -50 0 1 {name=l36 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -50 0 0 {name=M1_3 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 580 -50 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 620 -20 0 1 {name=l39 lab=mirror}
C {lab_pin.sym} 620 -50 0 1 {name=l40 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -50 0 0 {name=M1_4 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 780 -50 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 820 -20 0 1 {name=l43 lab=mirror}
C {lab_pin.sym} 820 -50 0 1 {name=l44 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -50 0 0 {name=M2_1 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 980 -50 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1020 -20 0 1 {name=l47 lab=stage1}
C {lab_pin.sym} 1020 -50 0 1 {name=l48 lab=tail}
T {matched to M1} 960 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -50 0 0 {name=M2_2 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 1180 -50 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 1220 -20 0 1 {name=l51 lab=stage1}
C {lab_pin.sym} 1220 -50 0 1 {name=l52 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -50 0 0 {name=M2_3 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 1380 -50 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 1420 -20 0 1 {name=l55 lab=stage1}
C {lab_pin.sym} 1420 -50 0 1 {name=l56 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -50 0 0 {name=M2_4 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 1580 -50 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 1620 -20 0 1 {name=l59 lab=stage1}
C {lab_pin.sym} 1620 -50 0 1 {name=l60 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M3_1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 180 200 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 220 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l64 lab=VSS}
T {mirror diode, three 4/4 units
at 50 nA each (48 um2) for
1 mV of sigma; a unit of M6} 160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M3_2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l65 lab=mirror}
C {lab_pin.sym} 380 200 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 420 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M3_3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l69 lab=mirror}
C {lab_pin.sym} 580 200 0 0 {name=l70 lab=mirror}
C {lab_pin.sym} 620 230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M4_1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l73 lab=stage1}
C {lab_pin.sym} 780 200 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 820 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l76 lab=VSS}
T {four units against three: the
fourth sinks MF's 50 nA, which
enters stage1 through the
floating pair} 760 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M4_2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l77 lab=stage1}
C {lab_pin.sym} 980 200 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 1020 230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M4_3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l81 lab=stage1}
C {lab_pin.sym} 1180 200 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 1220 230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=M4_4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l85 lab=stage1}
C {lab_pin.sym} 1380 200 0 0 {name=l86 lab=mirror}
C {lab_pin.sym} 1420 230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l88 lab=VSS}
T {CLASS-AB CONTROL} 1920 -440 0 0 0.4 0.4 {}
T {MF feeds 50 nA into gp, and the floating pair MFP and MFN carries it down into stage1, so gp follows stage1.
The quiescent output current is set by two translinear loops of matched lvt devices,
VSG(M7) + VSG(MFP) = VSG(MDP1) + VSG(MDP2) and VGS(M6) + VGS(MFN) = VGS(MDN1) + VGS(MDN2),
which give about 0.4 uA in M6 and M7 at tt. Each bias stack runs on two units of MB in series (about 30 nA). The floating pair, MDP2, MDN2,
MDN1 and MSK are 2/2 units, so the stacks charge their gates within about 1 us of buf_en. With 4/4 units in MDN1 and MSK the class-AB
bias came up 3 us after HOLD at ff, stage1 wound up at VSS and VREF overshot by 17 mV.
When one output device sources or sinks, the other keeps some current, so stage1 never leaves its range.} 1920 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -250 0 0 {name=MF L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -280 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1940 -250 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 1980 -220 0 1 {name=l91 lab=gp}
C {lab_pin.sym} 1980 -250 0 1 {name=l92 lab=VDDA}
T {unit of MB, the
floating current} 1920 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -250 0 0 {name=MFP L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -280 0 1 {name=l93 lab=gp}
C {lab_pin.sym} 2140 -250 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 2180 -220 0 1 {name=l95 lab=stage1}
C {lab_pin.sym} 2180 -250 0 1 {name=l96 lab=VDDA}
T {floating PMOS; its source sits
at MDP2's source voltage, so
the body on VDDA matches} 2120 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 200 0 0 {name=MFN L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l97 lab=gp}
C {lab_pin.sym} 2140 200 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 2180 230 0 1 {name=l99 lab=stage1}
C {lab_pin.sym} 2180 200 0 1 {name=l100 lab=VSS}
T {floating NMOS, matched
to MDN2} 2120 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -250 0 0 {name=MA1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -280 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 2340 -250 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 2380 -220 0 1 {name=l103 lab=bias_a}
C {lab_pin.sym} 2380 -250 0 1 {name=l104 lab=VDDA}
T {two units of MB in series
feed the NMOS stack} 2320 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -250 0 0 {name=MA2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -280 0 1 {name=l105 lab=bias_a}
C {lab_pin.sym} 2540 -250 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 2580 -220 0 1 {name=l107 lab=vbn}
C {lab_pin.sym} 2580 -250 0 1 {name=l108 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 200 0 0 {name=MDN2_1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 170 0 1 {name=l109 lab=vbn}
C {lab_pin.sym} 2340 200 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 2380 230 0 1 {name=l111 lab=dn1}
C {lab_pin.sym} 2380 200 0 1 {name=l112 lab=VSS}
T {three units of MFN in
parallel set M6 near 0.4 uA;
two gave 0.5 uA} 2320 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 200 0 0 {name=MDN2_2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 170 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 2540 200 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 2580 230 0 1 {name=l115 lab=dn1}
C {lab_pin.sym} 2580 200 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 500 0 0 {name=MDN2_3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 470 0 1 {name=l258 lab=vbn}
C {lab_pin.sym} 2540 500 0 0 {name=l259 lab=vbn}
C {lab_pin.sym} 2580 530 0 1 {name=l260 lab=dn1}
C {lab_pin.sym} 2580 500 0 1 {name=l261 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 200 0 0 {name=MDN1_1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 170 0 1 {name=l117 lab=dn1}
C {lab_pin.sym} 2740 200 0 0 {name=l118 lab=dn1}
C {lab_pin.sym} 2780 230 0 1 {name=l119 lab=dn1_low}
C {lab_pin.sym} 2780 200 0 1 {name=l120 lab=VSS}
T {two 2/2 units in series at
half an M6 unit's current keep
M6's density; a quarter of its
gate area lets dn1 come up
within 1 us of buf_en} 2720 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 200 0 0 {name=MDN1_2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 170 0 1 {name=l121 lab=dn1_low}
C {lab_pin.sym} 2940 200 0 0 {name=l122 lab=dn1}
C {lab_pin.sym} 2980 230 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2980 200 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -250 0 0 {name=MDP1_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 -280 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 2740 -250 0 0 {name=l126 lab=dp1}
C {lab_pin.sym} 2780 -220 0 1 {name=l127 lab=dp1_high}
C {lab_pin.sym} 2780 -250 0 1 {name=l128 lab=VDDA}
T {two units of M7 in series:
M7's density and VSG} 2720 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 -250 0 0 {name=MDP1_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 -280 0 1 {name=l129 lab=dp1_high}
C {lab_pin.sym} 2940 -250 0 0 {name=l130 lab=dp1}
C {lab_pin.sym} 2980 -220 0 1 {name=l131 lab=dp1}
C {lab_pin.sym} 2980 -250 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3160 -250 0 0 {name=MDP2_1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 -280 0 1 {name=l133 lab=dp1}
C {lab_pin.sym} 3140 -250 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 3180 -220 0 1 {name=l135 lab=vbp}
C {lab_pin.sym} 3180 -250 0 1 {name=l136 lab=VDDA}
T {three units of MFP} 3120 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -250 0 0 {name=MDP2_2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 -280 0 1 {name=l137 lab=dp1}
C {lab_pin.sym} 3340 -250 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 3380 -220 0 1 {name=l139 lab=vbp}
C {lab_pin.sym} 3380 -250 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 -250 0 0 {name=MDP2_3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 -280 0 1 {name=l262 lab=dp1}
C {lab_pin.sym} 3540 -250 0 0 {name=l263 lab=vbp}
C {lab_pin.sym} 3580 -220 0 1 {name=l264 lab=vbp}
C {lab_pin.sym} 3580 -250 0 1 {name=l265 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3160 200 0 0 {name=MSK1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 170 0 1 {name=l141 lab=vbp}
C {lab_pin.sym} 3140 200 0 0 {name=l142 lab=dn1}
C {lab_pin.sym} 3180 230 0 1 {name=l143 lab=sink_low}
C {lab_pin.sym} 3180 200 0 1 {name=l144 lab=VSS}
T {copy of MDN1 sinks the
PMOS stack's current} 3120 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 200 0 0 {name=MSK2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 170 0 1 {name=l145 lab=sink_low}
C {lab_pin.sym} 3340 200 0 0 {name=l146 lab=dn1}
C {lab_pin.sym} 3380 230 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3380 200 0 1 {name=l148 lab=VSS}
T {OUTPUT STAGE} 3720 -440 0 0 0.4 0.4 {}
T {Nine lvt units a side at about 45 nA each. gm2 of about 18 uS puts the output pole above the unity-gain frequency
into 10 pF on its own, and it only rises when the stage sources or sinks. The NMOS unit is the mirror's unit.} 3720 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3760 -250 0 0 {name=M7_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3780 -280 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 3740 -250 0 0 {name=l150 lab=gp}
C {lab_pin.sym} 3780 -220 0 1 {name=l151 lab=out}
C {lab_pin.sym} 3780 -250 0 1 {name=l152 lab=VDDA}
T {L=1 keeps gp light} 3720 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3960 -250 0 0 {name=M7_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3980 -280 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 3940 -250 0 0 {name=l154 lab=gp}
C {lab_pin.sym} 3980 -220 0 1 {name=l155 lab=out}
C {lab_pin.sym} 3980 -250 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 -250 0 0 {name=M7_3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4180 -280 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 4140 -250 0 0 {name=l158 lab=gp}
C {lab_pin.sym} 4180 -220 0 1 {name=l159 lab=out}
C {lab_pin.sym} 4180 -250 0 1 {name=l160 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 -250 0 0 {name=M7_4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4380 -280 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 4340 -250 0 0 {name=l162 lab=gp}
C {lab_pin.sym} 4380 -220 0 1 {name=l163 lab=out}
C {lab_pin.sym} 4380 -250 0 1 {name=l164 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 -250 0 0 {name=M7_5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4580 -280 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 4540 -250 0 0 {name=l166 lab=gp}
C {lab_pin.sym} 4580 -220 0 1 {name=l167 lab=out}
C {lab_pin.sym} 4580 -250 0 1 {name=l168 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4760 -250 0 0 {name=M7_6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4780 -280 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 4740 -250 0 0 {name=l170 lab=gp}
C {lab_pin.sym} 4780 -220 0 1 {name=l171 lab=out}
C {lab_pin.sym} 4780 -250 0 1 {name=l172 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 -250 0 0 {name=M7_7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4980 -280 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 4940 -250 0 0 {name=l174 lab=gp}
C {lab_pin.sym} 4980 -220 0 1 {name=l175 lab=out}
C {lab_pin.sym} 4980 -250 0 1 {name=l176 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5160 -250 0 0 {name=M7_8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 -280 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 5140 -250 0 0 {name=l178 lab=gp}
C {lab_pin.sym} 5180 -220 0 1 {name=l179 lab=out}
C {lab_pin.sym} 5180 -250 0 1 {name=l180 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5360 -250 0 0 {name=M7_9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5380 -280 0 1 {name=l250 lab=VDDA}
C {lab_pin.sym} 5340 -250 0 0 {name=l251 lab=gp}
C {lab_pin.sym} 5380 -220 0 1 {name=l252 lab=out}
C {lab_pin.sym} 5380 -250 0 1 {name=l253 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3760 200 0 0 {name=M6_1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3780 170 0 1 {name=l181 lab=out}
C {lab_pin.sym} 3740 200 0 0 {name=l182 lab=stage1}
C {lab_pin.sym} 3780 230 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 3780 200 0 1 {name=l184 lab=VSS}
T {unit of M3} 3720 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3960 200 0 0 {name=M6_2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3980 170 0 1 {name=l185 lab=out}
C {lab_pin.sym} 3940 200 0 0 {name=l186 lab=stage1}
C {lab_pin.sym} 3980 230 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3980 200 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 200 0 0 {name=M6_3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4180 170 0 1 {name=l189 lab=out}
C {lab_pin.sym} 4140 200 0 0 {name=l190 lab=stage1}
C {lab_pin.sym} 4180 230 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 4180 200 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4360 200 0 0 {name=M6_4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4380 170 0 1 {name=l193 lab=out}
C {lab_pin.sym} 4340 200 0 0 {name=l194 lab=stage1}
C {lab_pin.sym} 4380 230 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 4380 200 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4560 200 0 0 {name=M6_5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4580 170 0 1 {name=l197 lab=out}
C {lab_pin.sym} 4540 200 0 0 {name=l198 lab=stage1}
C {lab_pin.sym} 4580 230 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 4580 200 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4760 200 0 0 {name=M6_6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4780 170 0 1 {name=l201 lab=out}
C {lab_pin.sym} 4740 200 0 0 {name=l202 lab=stage1}
C {lab_pin.sym} 4780 230 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 4780 200 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4960 200 0 0 {name=M6_7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4980 170 0 1 {name=l205 lab=out}
C {lab_pin.sym} 4940 200 0 0 {name=l206 lab=stage1}
C {lab_pin.sym} 4980 230 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 4980 200 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5160 200 0 0 {name=M6_8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 170 0 1 {name=l209 lab=out}
C {lab_pin.sym} 5140 200 0 0 {name=l210 lab=stage1}
C {lab_pin.sym} 5180 230 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 5180 200 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5360 200 0 0 {name=M6_9 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5380 170 0 1 {name=l254 lab=out}
C {lab_pin.sym} 5340 200 0 0 {name=l255 lab=stage1}
C {lab_pin.sym} 5380 230 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 5380 200 0 1 {name=l257 lab=VSS}
T {COMPENSATION} 3720 380 0 0 0.4 0.4 {}
T {Cc of 3.4 pF on the 300 nA tail sets the unity-gain frequency near 160 kHz and the slew near 0.09 V/us at tt.
Rz of about 75 kohm (1.5/gm2 at tt) only moves the right-half-plane zero out; the zero it leaves sits above 1 MHz and
cancels no pole. CPN couples gp to stage1 above about 100 kHz: when M7 sources a few uA, MFP starves,
gp would turn into a second integrator and the loop would ring near 1 MHz.} 3720 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3760 600 0 0 {name=RZ L=10 W=0.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 3760 570 0 1 {name=l213 lab=stage1}
C {lab_pin.sym} 3760 630 0 1 {name=l214 lab=comp}
C {lab_pin.sym} 3740 600 0 0 {name=l215 lab=VSS}
T {one 10 um segment} 3780 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 600 0 0 {name=CC model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {lab_pin.sym} 3960 570 0 1 {name=l216 lab=comp}
C {lab_pin.sym} 3960 630 0 1 {name=l217 lab=out}
T {3.4 pF, bottom plate
on the low-impedance out} 3980 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 600 0 0 {name=CPN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 4160 570 0 1 {name=l218 lab=gp}
C {lab_pin.sym} 4160 630 0 1 {name=l219 lab=stage1}
T {0.52 pF, bottom plate on stage1;
1.5 pF left a 1.6 mV dip that
lasted 2 us after each step} 4180 650 0 0 0.15 0.15 {}
C {capa.sym} 4360 600 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 4360 570 0 1 {name=l220 lab=stage1}
C {lab_pin.sym} 4360 630 0 1 {name=l221 lab=VSS}
T {estimated wire load} 4380 650 0 0 0.15 0.15 {}
C {capa.sym} 4560 600 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 4560 570 0 1 {name=l222 lab=comp}
C {lab_pin.sym} 4560 630 0 1 {name=l223 lab=VSS}
T {estimated wire load} 4580 650 0 0 0.15 0.15 {}
C {capa.sym} 4760 600 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 4760 570 0 1 {name=l224 lab=gp}
C {lab_pin.sym} 4760 630 0 1 {name=l225 lab=VSS}
T {estimated wire load} 4780 650 0 0 0.15 0.15 {}
T {ENABLE} 5480 -440 0 0 0.4 0.4 {}
T {With buf_en low every PMOS source is off, M7 is off and out is held at VSS.} 5480 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5520 -250 0 0 {name=MS1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5540 -280 0 1 {name=l226 lab=VDDA}
C {lab_pin.sym} 5500 -250 0 0 {name=l227 lab=buf_en}
C {lab_pin.sym} 5540 -220 0 1 {name=l228 lab=ibias}
C {lab_pin.sym} 5540 -250 0 1 {name=l229 lab=VDDA}
T {ties the bias gates to
VDDA; L=0.25 keeps its
leakage out of the diode} 5480 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5720 -250 0 0 {name=MS4 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5740 -280 0 1 {name=l230 lab=VDDA}
C {lab_pin.sym} 5700 -250 0 0 {name=l231 lab=buf_en}
C {lab_pin.sym} 5740 -220 0 1 {name=l232 lab=gp}
C {lab_pin.sym} 5740 -250 0 1 {name=l233 lab=VDDA}
T {holds gp at VDDA, so
M7 cannot fight MS3} 5680 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5920 -250 0 0 {name=MI1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 -280 0 1 {name=l234 lab=VDDA}
C {lab_pin.sym} 5900 -250 0 0 {name=l235 lab=buf_en}
C {lab_pin.sym} 5940 -220 0 1 {name=l236 lab=buf_en_n}
C {lab_pin.sym} 5940 -250 0 1 {name=l237 lab=VDDA}
T {inverter, PMOS L=0.25
for low leakage} 5880 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5520 200 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5540 170 0 1 {name=l238 lab=stage1}
C {lab_pin.sym} 5500 200 0 0 {name=l239 lab=buf_en_n}
C {lab_pin.sym} 5540 230 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 5540 200 0 1 {name=l241 lab=VSS}
T {minimum, keeps stage1
from floating} 5480 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 200 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5740 170 0 1 {name=l242 lab=out}
C {lab_pin.sym} 5700 200 0 0 {name=l243 lab=buf_en_n}
C {lab_pin.sym} 5740 230 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 5740 200 0 1 {name=l245 lab=VSS}
T {pulls 10 pF to VSS
in about 50 ns} 5680 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5920 200 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5940 170 0 1 {name=l246 lab=buf_en_n}
C {lab_pin.sym} 5900 200 0 0 {name=l247 lab=buf_en}
C {lab_pin.sym} 5940 230 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 5940 200 0 1 {name=l249 lab=VSS}
