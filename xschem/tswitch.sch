v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=phi_fast}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=phi_out}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=phi_in}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=phi_tie}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vbg}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=mid}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=hold}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vref}
T {Every driver is an inverter followed by an inverter for the NMOS gate and by an always-on pass gate
for the PMOS gate, so both gates of a switch move within 60 ps of each other at tt and their overlap charges cancel.
A sample starts on the fast path, S1f and S2 in series (8 kohm at tt, 30 kohm at ss, 0 C, well below the 200 kohm
of the bandgap), and ends on S1 through Rf, which narrows the noise bandwidth of the held value to about 1/(4 Rf Cs).
S2 and S3 are minimum size. Each 0.42 um junction on hold leaks below 0.1 pA at 70 C.
S2 has no dummy, because its pedestal on 4 pF is 0.01 to 0.06 mV and a dummy would add junctions on hold.} -40 -520 0 0 0.2 0.2 {}
T {S1 OUTER SWITCH, FILTERED} -40 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MD1 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=phi_out}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=out_inv}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDA}
T {input inverter; PMOS at L=0.25
leaks 1 pA at ff, 70 C,
not 21 nA as at L=0.15} -40 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=out_inv}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=phi_out}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {minimum} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MD3 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=out_inv}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=out_gate}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=VDDA}
T {NMOS gate driver} 160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=out_gate}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=out_inv}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MD6 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=out_inv}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 420 -270 0 1 {name=l19 lab=out_gate_n}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=VDDA}
T {always-on pass gate; this
size puts its edge within
60 ps of MD3 and MD4 at tt} 360 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MD5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=out_gate_n}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=out_inv}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MS1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=filt}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=out_gate_n}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=mid}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=VDDA}
T {minimum; in series with
Rf, so its resistance
does not matter} 560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=filt}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=out_gate}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=mid}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
T {minimum} 560 50 0 0 0.15 0.15 {}
T {S2 INNER SWITCH} 960 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MD7 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 980 -300 0 0 {name=l34 lab=phi_in}
C {lab_pin.sym} 1020 -270 0 1 {name=l35 lab=in_inv}
C {lab_pin.sym} 1020 -300 0 1 {name=l36 lab=VDDA}
T {as MD1} 960 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MD8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=in_inv}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=phi_in}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MD9 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=l42 lab=in_inv}
C {lab_pin.sym} 1220 -270 0 1 {name=l43 lab=in_gate}
C {lab_pin.sym} 1220 -300 0 1 {name=l44 lab=VDDA}
T {as MD3} 1160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MD10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 lab=in_gate}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=in_inv}
C {lab_pin.sym} 1220 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MD12 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l49 lab=in_inv}
C {lab_pin.sym} 1380 -300 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1420 -270 0 1 {name=l51 lab=in_gate_n}
C {lab_pin.sym} 1420 -300 0 1 {name=l52 lab=VDDA}
T {as MD6} 1360 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MD11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l53 lab=in_gate_n}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 1420 30 0 1 {name=l55 lab=in_inv}
C {lab_pin.sym} 1420 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MS2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l57 lab=hold}
C {lab_pin.sym} 1580 -300 0 0 {name=l58 lab=in_gate_n}
C {lab_pin.sym} 1620 -270 0 1 {name=l59 lab=mid}
C {lab_pin.sym} 1620 -300 0 1 {name=l60 lab=VDDA}
T {minimum; its p+ junction on
hold leaks in and MS2N leaks
out, so the two nearly cancel} 1560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MS2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l61 lab=hold}
C {lab_pin.sym} 1580 0 0 0 {name=l62 lab=in_gate}
C {lab_pin.sym} 1620 30 0 1 {name=l63 lab=mid}
C {lab_pin.sym} 1620 0 0 1 {name=l64 lab=VSS}
T {minimum, so about 0.2 fC
of channel charge reaches
the 4 pF hold capacitor} 1560 50 0 0 0.15 0.15 {}
T {S3 TIE SWITCH} 1960 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MD13 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1980 -300 0 0 {name=l66 lab=phi_tie}
C {lab_pin.sym} 2020 -270 0 1 {name=l67 lab=tie_inv}
C {lab_pin.sym} 2020 -300 0 1 {name=l68 lab=VDDA}
T {as MD1} 1960 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MD14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l69 lab=tie_inv}
C {lab_pin.sym} 1980 0 0 0 {name=l70 lab=phi_tie}
C {lab_pin.sym} 2020 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MD15 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 2180 -300 0 0 {name=l74 lab=tie_inv}
C {lab_pin.sym} 2220 -270 0 1 {name=l75 lab=tie_gate}
C {lab_pin.sym} 2220 -300 0 1 {name=l76 lab=VDDA}
T {as MD3} 2160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MD16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l77 lab=tie_gate}
C {lab_pin.sym} 2180 0 0 0 {name=l78 lab=tie_inv}
C {lab_pin.sym} 2220 30 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MD18 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l81 lab=tie_inv}
C {lab_pin.sym} 2380 -300 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2420 -270 0 1 {name=l83 lab=tie_gate_n}
C {lab_pin.sym} 2420 -300 0 1 {name=l84 lab=VDDA}
T {as MD6} 2360 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MD17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l85 lab=tie_gate_n}
C {lab_pin.sym} 2380 0 0 0 {name=l86 lab=VDDA}
C {lab_pin.sym} 2420 30 0 1 {name=l87 lab=tie_inv}
C {lab_pin.sym} 2420 0 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MS3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l89 lab=vref}
C {lab_pin.sym} 2580 -300 0 0 {name=l90 lab=tie_gate_n}
C {lab_pin.sym} 2620 -270 0 1 {name=l91 lab=mid}
C {lab_pin.sym} 2620 -300 0 1 {name=l92 lab=VDDA}
T {minimum} 2560 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MS3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l93 lab=vref}
C {lab_pin.sym} 2580 0 0 0 {name=l94 lab=tie_gate}
C {lab_pin.sym} 2620 30 0 1 {name=l95 lab=mid}
C {lab_pin.sym} 2620 0 0 1 {name=l96 lab=VSS}
T {minimum; only has to hold
mid at vref within the
buffer's offset} 2560 50 0 0 0.15 0.15 {}
T {S1f FAST BYPASS} 2760 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=MD19 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=lf1 lab=VDDA}
C {lab_pin.sym} 2780 -300 0 0 {name=lf2 lab=phi_fast}
C {lab_pin.sym} 2820 -270 0 1 {name=lf3 lab=fast_inv}
C {lab_pin.sym} 2820 -300 0 1 {name=lf4 lab=VDDA}
T {as MD1} 2760 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MD20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lf5 lab=fast_inv}
C {lab_pin.sym} 2780 0 0 0 {name=lf6 lab=phi_fast}
C {lab_pin.sym} 2820 30 0 1 {name=lf7 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=lf8 lab=VSS}
T {as MD2} 2760 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=MD21 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=lf9 lab=VDDA}
C {lab_pin.sym} 2980 -300 0 0 {name=lf10 lab=fast_inv}
C {lab_pin.sym} 3020 -270 0 1 {name=lf11 lab=fast_gate}
C {lab_pin.sym} 3020 -300 0 1 {name=lf12 lab=VDDA}
T {as MD3} 2960 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MD22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=lf13 lab=fast_gate}
C {lab_pin.sym} 2980 0 0 0 {name=lf14 lab=fast_inv}
C {lab_pin.sym} 3020 30 0 1 {name=lf15 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=lf16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=MD24 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=lf17 lab=fast_inv}
C {lab_pin.sym} 3180 -300 0 0 {name=lf18 lab=VSS}
C {lab_pin.sym} 3220 -270 0 1 {name=lf19 lab=fast_gate_n}
C {lab_pin.sym} 3220 -300 0 1 {name=lf20 lab=VDDA}
T {as MD6} 3160 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MD23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=lf21 lab=fast_gate_n}
C {lab_pin.sym} 3180 0 0 0 {name=lf22 lab=VDDA}
C {lab_pin.sym} 3220 30 0 1 {name=lf23 lab=fast_inv}
C {lab_pin.sym} 3220 0 0 1 {name=lf24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=MS1FP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=lf25 lab=vbg}
C {lab_pin.sym} 3380 -300 0 0 {name=lf26 lab=fast_gate_n}
C {lab_pin.sym} 3420 -270 0 1 {name=lf27 lab=mid}
C {lab_pin.sym} 3420 -300 0 1 {name=lf28 lab=VDDA}
T {width equal to MS1FN to
cancel overlap charge} 3360 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MS1FN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=lf29 lab=vbg}
C {lab_pin.sym} 3380 0 0 0 {name=lf30 lab=fast_gate}
C {lab_pin.sym} 3420 30 0 1 {name=lf31 lab=mid}
C {lab_pin.sym} 3420 0 0 1 {name=lf32 lab=VSS}
T {carries 0.6 V alone; twice
minimum width because at ss,
0 C its overdrive is 0.3 V.
S1f is not on hold, so the
width costs no pedestal} 3360 50 0 0 0.15 0.15 {}
T {Rf FILTER} 3760 -400 0 0 0.4 0.4 {}
T {Seven units of res_xhigh_po, 442 kohm at tt. The held noise stays under 240 uV rms at the
low-resistor corner, and at ss the tail's time constant, with the bandgap's own output resistance
added, is fitted at 3.5 us on the extracted core, so the ten-cycle tail holds 2.8 of them. Drawn away from the phase lines.} 3760 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3800 -200 0 0 {name=RF1 W=0.69 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -230 0 1 {name=lr1 lab=vbg}
C {lab_pin.sym} 3800 -170 0 1 {name=lr2 lab=rf_1}
C {lab_pin.sym} 3780 -200 0 0 {name=lr3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 3960 -200 0 0 {name=RF2 W=0.69 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 3960 -230 0 1 {name=lr4 lab=rf_1}
C {lab_pin.sym} 3960 -170 0 1 {name=lr5 lab=rf_2}
C {lab_pin.sym} 3940 -200 0 0 {name=lr6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 4120 -200 0 0 {name=RF3 W=0.69 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 4120 -230 0 1 {name=lr7 lab=rf_2}
C {lab_pin.sym} 4120 -170 0 1 {name=lr8 lab=rf_3}
C {lab_pin.sym} 4100 -200 0 0 {name=lr9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 4280 -200 0 0 {name=RF4 W=0.69 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 4280 -230 0 1 {name=lr10 lab=rf_3}
C {lab_pin.sym} 4280 -170 0 1 {name=lr11 lab=rf_4}
C {lab_pin.sym} 4260 -200 0 0 {name=lr12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 4440 -200 0 0 {name=RF5 W=0.69 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 4440 -230 0 1 {name=lr13 lab=rf_4}
C {lab_pin.sym} 4440 -170 0 1 {name=lr14 lab=rf_5}
C {lab_pin.sym} 4420 -200 0 0 {name=lr15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 4600 -200 0 0 {name=RF6 W=0.69 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 -230 0 1 {name=lr16 lab=rf_5}
C {lab_pin.sym} 4600 -170 0 1 {name=lr17 lab=rf_6}
C {lab_pin.sym} 4580 -200 0 0 {name=lr18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 4760 -200 0 0 {name=RF7 W=0.69 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 4760 -230 0 1 {name=lr19 lab=rf_6}
C {lab_pin.sym} 4760 -170 0 1 {name=lr20 lab=filt}
C {lab_pin.sym} 4740 -200 0 0 {name=lr21 lab=VSS}
