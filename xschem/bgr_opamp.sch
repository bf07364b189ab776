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
C {ipin.sym} -440 -110 0 0 {name=p4 lab=ibias}
C {ipin.sym} -440 -80 0 0 {name=p5 lab=inp}
C {ipin.sym} -440 -50 0 0 {name=p6 lab=inn}
C {opin.sym} -440 -20 0 0 {name=p7 lab=out}

T {FIRST STAGE} -40 -160 0 0 0.4 0.4 {}
T {Mirror load on the 2 um by 4 um finger of the core mirror. Total PMOS widths
from 3 to 7 um at this length fall in a kit bin that stops ngspice (negative vsat)} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mirror}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=first}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
T {Input pair at VBE, in weak inversion with about 0.12 V left for the tail at ff and 70 C.
Its 1/f and white noise, times R4/R0 of about 5, set most of the sampled noise,
so the area is large for 0.5 uA a side} -40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN2 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=first}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}

T {BIAS} -40 300 0 0 0.4 0.4 {}
T {Unit diode for the 100 nA from the bias generator. It stays on while the amplifier
is off, so the bias generator's output never swings and the buffer's bias is not disturbed} -40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} -20 420 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 450 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l20 lab=VSS}
T {Tail, ten unit fingers for 1 uA} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=MN4 L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 280 420 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 320 450 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 420 0 1 {name=l24 lab=VSS}

T {SECOND STAGE} 560 -160 0 0 0.4 0.4 {}
T {Four fingers of the mirror unit, so VDDA minus its VSG sits near the core gate} 560 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=first}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=out}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VDDA}
T {Sink, fifteen unit fingers for 1.5 uA} 560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MN5 L=2 W=30 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l29 lab=out}
C {lab_pin.sym} 580 420 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 620 450 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 420 0 1 {name=l32 lab=VSS}
T {About 2.9 pF as two 27 um units, since the kit draws MIM plates of 30 um at most.
RZ of about 63 kohm, well above 1/gm of MP3, puts a left-half-plane zero near the second pole} 560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 200 0 0 {name=RZ W=0.69 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l33 lab=first}
C {lab_pin.sym} 800 230 0 1 {name=l34 lab=zero}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 200 0 0 {name=CC1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 170 0 1 {name=l36 lab=zero}
C {lab_pin.sym} 950 230 0 1 {name=l37 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1030 200 0 0 {name=CC2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1030 170 0 1 {name=l66 lab=zero}
C {lab_pin.sym} 1030 230 0 1 {name=l67 lab=out}

T {ENABLE} 1100 -160 0 0 0.4 0.4 {}
T {Minimum inverter for the complement of bg_en} 1100 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 1120 0 0 0 {name=l39 lab=bg_en}
C {lab_pin.sym} 1160 30 0 1 {name=l40 lab=bg_en_b}
C {lab_pin.sym} 1160 0 0 1 {name=l41 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 1 {name=l42 lab=bg_en_b}
C {lab_pin.sym} 1120 200 0 0 {name=l43 lab=bg_en}
C {lab_pin.sym} 1160 230 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1160 200 0 1 {name=l45 lab=VSS}
T {Disconnects the current sources from the diode while off} 1100 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 420 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l46 lab=ibias}
C {lab_pin.sym} 1120 420 0 0 {name=l47 lab=bg_en}
C {lab_pin.sym} 1160 450 0 1 {name=l48 lab=nbias}
C {lab_pin.sym} 1160 420 0 1 {name=l49 lab=VSS}
T {Clamps the current sources off} 1100 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 620 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 590 0 1 {name=l50 lab=nbias}
C {lab_pin.sym} 1120 620 0 0 {name=l51 lab=bg_en_b}
C {lab_pin.sym} 1160 650 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1160 620 0 1 {name=l53 lab=VSS}
T {Pull both stages up while off, which parks the mirror gates at VDDA. Both ends
of CC then start each window at VDDA, so the op-amp cannot hold the core off.
L = 0.5 because the leakage of a minimum-length switch into first
is worth 0.5 mV of offset at ff and 70 C} 1400 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MP5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 1420 0 0 0 {name=l55 lab=bg_en}
C {lab_pin.sym} 1460 30 0 1 {name=l56 lab=first}
C {lab_pin.sym} 1460 0 0 1 {name=l57 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MP6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 1620 0 0 0 {name=l59 lab=bg_en}
C {lab_pin.sym} 1660 30 0 1 {name=l60 lab=out}
C {lab_pin.sym} 1660 0 0 1 {name=l61 lab=VDDA}

T {WIRE LOAD} 1400 180 0 0 0.4 0.4 {}
T {Estimated wire loads} 1400 210 0 0 0.2 0.2 {}
C {capa.sym} 1440 300 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 1440 270 0 1 {name=l62 lab=first}
C {lab_pin.sym} 1440 330 0 1 {name=l63 lab=VSS}
C {capa.sym} 1580 300 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 1580 270 0 1 {name=l64 lab=mirror}
C {lab_pin.sym} 1580 330 0 1 {name=l65 lab=VSS}
