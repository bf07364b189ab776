v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=bias_en}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ibias_buf}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=ibias_amp}
T {CORE} -40 -440 0 0 0.4 0.4 {}
T {The core current is n VT ln(8) / R, about 50 nA a branch at tt.
Ratios are made of repeated unit devices, never nf, because ngspice bins an nf device by its total width.
Every PMOS is a self-cascode unit, and MN2 and the ibias_buf sink are cascoded from ncas, one VGS above ngate,
so the core's current and ibias_buf stay within about 1%/V of VDDA with no branch added.} -40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2A L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=mp2_mid}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP2B L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l117 lab=mp2_mid}
C {lab_pin.sym} -20 -180 0 0 {name=l118 lab=pgate}
C {lab_pin.sym} 20 -150 0 1 {name=l119 lab=pgate}
C {lab_pin.sym} 20 -180 0 1 {name=l120 lab=VDDA}
T {mirror diode as a self-cascode unit:
MP2A, L=2 for matching, under MP2B,
8/1, which holds MP2A's VSD at
0.12 V, within 2 mV over the range} -40 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP1A L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=mp1_mid}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=MP1B L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l121 lab=mp1_mid}
C {lab_pin.sym} 180 -180 0 0 {name=l122 lab=pgate}
C {lab_pin.sym} 220 -150 0 1 {name=l123 lab=ncas}
C {lab_pin.sym} 220 -180 0 1 {name=l124 lab=VDDA}
T {1:1 with MP2; its drain takes
the whole VDDA step, which the
self-cascode turns from 2.6 to
0.8%/V of ibias_buf at tt} 160 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2_1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=mn2_drain}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=rtop}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {eight repeated units of MN1
give the ln(8) of the core} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2_2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=mn2_drain}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=rtop}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2_3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=mn2_drain}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=rtop}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2_4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=mn2_drain}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=rtop}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2_5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=mn2_drain}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=rtop}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2_6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l29 lab=mn2_drain}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 1020 30 0 1 {name=l31 lab=rtop}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2_7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=mn2_drain}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=rtop}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN2_8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l37 lab=mn2_drain}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=rtop}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l41 lab=ngate}
C {lab_pin.sym} -20 250 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 20 280 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l44 lab=VSS}
T {unit, W/L=2 holds 50 nA
in weak inversion; small
gate area keeps start-up short} -40 300 0 0 0.15 0.15 {}
T {CASCODES} -40 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNS_1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l133 lab=ncas}
C {lab_pin.sym} -20 500 0 0 {name=l134 lab=ncas}
C {lab_pin.sym} 20 530 0 1 {name=l135 lab=ngate}
C {lab_pin.sym} 20 500 0 1 {name=l136 lab=VSS}
T {two units of MN1 stacked on MN1 in
MP1's branch set ncas, 20 mV under
two VGS, which leaves MNC2 0.13 V
at ss, 0 C, 1.62 V} -40 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNS_2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l137 lab=ncas}
C {lab_pin.sym} 180 500 0 0 {name=l138 lab=ncas}
C {lab_pin.sym} 220 530 0 1 {name=l139 lab=ngate}
C {lab_pin.sym} 220 500 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNC2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l141 lab=pgate}
C {lab_pin.sym} 380 500 0 0 {name=l142 lab=ncas}
C {lab_pin.sym} 420 530 0 1 {name=l143 lab=mn2_drain}
C {lab_pin.sym} 420 500 0 1 {name=l144 lab=VSS}
T {unit of MN1; holds MN2's
drains near ngate, because
their DIBL set most of the
core's VDDA dependence} 360 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNC3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l145 lab=ibias_buf}
C {lab_pin.sym} 580 500 0 0 {name=l146 lab=ncas}
C {lab_pin.sym} 620 530 0 1 {name=l147 lab=mn3_drain}
C {lab_pin.sym} 620 500 0 1 {name=l148 lab=VSS}
T {unit of MN1; takes the VDDA
step on ibias_buf, which sits
at VDDA minus vbuf's diode VSG,
and keeps MN3's drain near ngate} 560 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 750 0 0 {name=R1 W=0.35 L=44 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 1 {name=l45 lab=rtop}
C {lab_pin.sym} 0 780 0 1 {name=l46 lab=rtap1}
C {lab_pin.sym} -20 750 0 0 {name=l47 lab=VSS}
T {four 44 um segments, 1.29 Mohm
in all, set 50 nA at tt with MN2's
drains held near ngate} 20 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 750 0 0 {name=R2 W=0.35 L=44 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 720 0 1 {name=l48 lab=rtap1}
C {lab_pin.sym} 200 780 0 1 {name=l49 lab=rtap2}
C {lab_pin.sym} 180 750 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 750 0 0 {name=R3 W=0.35 L=44 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 720 0 1 {name=l51 lab=rtap2}
C {lab_pin.sym} 400 780 0 1 {name=l52 lab=rtap3}
C {lab_pin.sym} 380 750 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 750 0 0 {name=R4 W=0.35 L=44 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 720 0 1 {name=l54 lab=rtap3}
C {lab_pin.sym} 600 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 750 0 0 {name=l56 lab=VSS}
T {OUTPUT MIRRORS} 360 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP3_1A L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 380 -300 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 420 -270 0 1 {name=l59 lab=mp3_1_mid}
C {lab_pin.sym} 420 -300 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=MP3_1B L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l125 lab=mp3_1_mid}
C {lab_pin.sym} 380 -180 0 0 {name=l126 lab=pgate}
C {lab_pin.sym} 420 -150 0 1 {name=l127 lab=ibias_amp}
C {lab_pin.sym} 420 -180 0 1 {name=l128 lab=VDDA}
T {two units of MP2 source
100 nA; with no load the
drain rises to VDDA and
the core is not touched} 360 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP3_2A L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 620 -270 0 1 {name=l63 lab=mp3_2_mid}
C {lab_pin.sym} 620 -300 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=MP3_2B L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l129 lab=mp3_2_mid}
C {lab_pin.sym} 580 -180 0 0 {name=l130 lab=pgate}
C {lab_pin.sym} 620 -150 0 1 {name=l131 lab=ibias_amp}
C {lab_pin.sym} 620 -180 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l65 lab=mn3_drain}
C {lab_pin.sym} 180 250 0 0 {name=l66 lab=ngate}
C {lab_pin.sym} 220 280 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l68 lab=VSS}
T {one unit of MN1 sinks
50 nA from the vbuf diode} 160 300 0 0 0.15 0.15 {}
T {ENABLE} 760 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP4 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 780 -300 0 0 {name=l74 lab=bias_en}
C {lab_pin.sym} 820 -270 0 1 {name=l75 lab=pgate}
C {lab_pin.sym} 820 -300 0 1 {name=l76 lab=VDDA}
T {holds the PMOS gates at
VDDA while off; L=0.25 so
its off-current at ff does
not bias pgate} 760 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l77 lab=ngate}
C {lab_pin.sym} 580 250 0 0 {name=l78 lab=bias_en_n}
C {lab_pin.sym} 620 280 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l80 lab=VSS}
T {minimum switch, holds
the NMOS gates at VSS
while off} 560 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MI1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1580 -300 0 0 {name=l82 lab=bias_en}
C {lab_pin.sym} 1620 -270 0 1 {name=l83 lab=bias_en_n}
C {lab_pin.sym} 1620 -300 0 1 {name=l84 lab=VDDA}
T {drives only MN4; PMOS
L=0.25 for low leakage} 1560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l85 lab=bias_en_n}
C {lab_pin.sym} 1580 250 0 0 {name=l86 lab=bias_en}
C {lab_pin.sym} 1620 280 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 250 0 1 {name=l88 lab=VSS}
T {START-UP} 960 -440 0 0 0.4 0.4 {}
T {start is held high while off, so MN6 pulls pgate low as soon as bias_en rises.
MN5 then pulls start low. The leak stack only matters if the core collapses while enabled.} 960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP5 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 980 -300 0 0 {name=l90 lab=bias_en}
C {lab_pin.sym} 1020 -270 0 1 {name=l91 lab=start}
C {lab_pin.sym} 1020 -300 0 1 {name=l92 lab=VDDA}
T {precharges start while
off; L=0.25 for low leakage} 960 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP6_1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=l94 lab=leak}
C {lab_pin.sym} 1220 -270 0 1 {name=l95 lab=leak}
C {lab_pin.sym} 1220 -300 0 1 {name=l96 lab=VDDA}
T {two long diodes leak 0.1 nA
(ss) to 18 nA (ff); L=8 avoids
the L=20 bin that fails at ss} 1160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MP6_2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l97 lab=leak}
C {lab_pin.sym} 1380 -300 0 0 {name=l98 lab=start}
C {lab_pin.sym} 1420 -270 0 1 {name=l99 lab=start}
C {lab_pin.sym} 1420 -300 0 1 {name=l100 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MN5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l101 lab=start}
C {lab_pin.sym} 780 250 0 0 {name=l102 lab=ngate}
C {lab_pin.sym} 820 280 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l104 lab=VSS}
T {unit of MN1, its 50 nA
outruns the leak stack
at every corner} 760 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MN6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l105 lab=pgate}
C {lab_pin.sym} 980 250 0 0 {name=l106 lab=start}
C {lab_pin.sym} 1020 280 0 1 {name=l107 lab=start_source}
C {lab_pin.sym} 1020 250 0 1 {name=l108 lab=VSS}
T {kick, L=4: a stronger kick
overshoots the op-amp's bias
fivefold and the bandgap's cold
start at ff falls into its zero
state with HOLD on VBG} 960 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l109 lab=start_source}
C {lab_pin.sym} 1180 250 0 0 {name=l110 lab=bias_en}
C {lab_pin.sym} 1220 280 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l112 lab=VSS}
T {opens the kick while off,
so it never fights MP4} 1160 300 0 0 0.15 0.15 {}
T {WIRE LOADS} 960 480 0 0 0.4 0.4 {}
C {capa.sym} 1000 580 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 1000 550 0 1 {name=l113 lab=pgate}
C {lab_pin.sym} 1000 610 0 1 {name=l114 lab=VSS}
T {estimated wire load} 1020 630 0 0 0.15 0.15 {}
C {capa.sym} 1200 580 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 1200 550 0 1 {name=l115 lab=ngate}
C {lab_pin.sym} 1200 610 0 1 {name=l116 lab=VSS}
T {estimated wire load} 1220 630 0 0 0.15 0.15 {}
C {capa.sym} 1400 580 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 1400 550 0 1 {name=l149 lab=ncas}
C {lab_pin.sym} 1400 610 0 1 {name=l150 lab=VSS}
T {estimated wire load} 1420 630 0 0 0.15 0.15 {}
