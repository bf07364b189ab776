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
C {ipin.sym} -440 -80 0 0 {name=p5 lab=gate}
C {iopin.sym} -440 -50 0 0 {name=p6 lab=a}
T {CURRENT SENSE} -40 -150 0 0 0.4 0.4 {}
T {MP6 is one unit of the core's mirror on its gate, so it carries the working unit current. MN2_1 and MN2_2 mirror the op-amp's bias diode at 0.50 to 0.63 of that current over the corners at 0 and 70 C, where a unit carries a quarter to a third of it in the low state. They are short so that their gates add little to the bias line, whose settling paces the op-amp's first pull on the mirror gate at a cold start} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP6 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MN2_1 L=1 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2_2 L=1 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l13 lab=sense}
C {lab_pin.sym} 300 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 340 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l16 lab=VSS}
T {VBE SENSE} -40 270 0 0 0.4 0.4 {}
T {Starved inverter on node a. Two 20 um PMOS in series limit its pull-up to a few hundred nA, and the 0.42/4 NMOS trips near VBE, so kick falls as node a comes up in a rescue. The trip point rises with VDDA and a slow NMOS, above VBE at 1.98 V and 70 C, where kick stays high while the core runs and MP8 alone keeps the injector off} -40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MP1 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 420 0 0 {name=l18 lab=a}
C {lab_pin.sym} 20 450 0 1 {name=l19 lab=load}
C {lab_pin.sym} 20 420 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 160 420 0 0 {name=MP2 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 390 0 1 {name=l21 lab=load}
C {lab_pin.sym} 140 420 0 0 {name=l22 lab=a}
C {lab_pin.sym} 180 450 0 1 {name=l23 lab=kick}
C {lab_pin.sym} 180 420 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 320 420 0 0 {name=MN1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 390 0 1 {name=l25 lab=kick}
C {lab_pin.sym} 300 420 0 0 {name=l26 lab=a}
C {lab_pin.sym} 340 450 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 340 420 0 1 {name=l28 lab=VSS}
T {KICK DELAY} -40 690 0 0 0.4 0.4 {}
T {kick is held low while bg_en is low and then rises through the starved PMOS into about 0.9 pF of gate. At a refresh the core is up before kick reaches the injector's threshold, so the start-up stays quiet, and only a core that stays off is kicked} -40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=kick}
C {lab_pin.sym} -20 840 0 0 {name=l34 lab=bg_en_n}
C {lab_pin.sym} 20 870 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 840 0 0 {name=MN8 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 810 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 140 840 0 0 {name=l38 lab=kick}
C {lab_pin.sym} 180 870 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 180 840 0 1 {name=l40 lab=VSS}
T {INJECTOR} -40 1110 0 0 0.4 0.4 {}
T {While kick is high a current of a few uA lifts node a. The op-amp then sees a above b and drives the mirror gate down itself. MP8 opens the path while the mirror carries more than the reference of MN2_1 and MN2_2, so a short swing of that current at a cold start pauses a rescue without resetting kick's delay} -40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=MP3 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} -20 1260 0 0 {name=l42 lab=kick}
C {lab_pin.sym} 20 1290 0 1 {name=l43 lab=kick_n}
C {lab_pin.sym} 20 1260 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 160 1260 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1230 0 1 {name=l45 lab=kick_n}
C {lab_pin.sym} 140 1260 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 180 1290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 180 1260 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 1260 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 300 1260 0 0 {name=l50 lab=kick_n}
C {lab_pin.sym} 340 1290 0 1 {name=l51 lab=inject}
C {lab_pin.sym} 340 1260 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 480 1260 0 0 {name=MP5 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1230 0 1 {name=l53 lab=gated}
C {lab_pin.sym} 460 1260 0 0 {name=l54 lab=bg_en_n}
C {lab_pin.sym} 500 1290 0 1 {name=l55 lab=a}
C {lab_pin.sym} 500 1260 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 640 1260 0 0 {name=MP8 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1230 0 1 {name=l9 lab=inject}
C {lab_pin.sym} 620 1260 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 660 1290 0 1 {name=l11 lab=gated}
C {lab_pin.sym} 660 1260 0 1 {name=l12 lab=VDDA}
T {ENABLE} -40 1530 0 0 0.4 0.4 {}
T {Complement of bg_en on VDDA; L = 0.25 on the PMOS keeps its leakage low} -40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MP7 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} -20 1680 0 0 {name=l58 lab=bg_en}
C {lab_pin.sym} 20 1710 0 1 {name=l59 lab=bg_en_n}
C {lab_pin.sym} 20 1680 0 1 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 160 1680 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1650 0 1 {name=l61 lab=bg_en_n}
C {lab_pin.sym} 140 1680 0 0 {name=l62 lab=bg_en}
C {lab_pin.sym} 180 1710 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 180 1680 0 1 {name=l64 lab=VSS}
