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
C {ipin.sym} -440 -110 0 0 {name=p4 lab=gate}
C {iopin.sym} -440 -80 0 0 {name=p5 lab=a}
C {iopin.sym} -440 -50 0 0 {name=p6 lab=b}
C {opin.sym} -440 -20 0 0 {name=p7 lab=vbg}

T {MIRROR LEGS} -40 -120 0 0 0.4 0.4 {}
T {3 uA a leg in weak inversion, gate near 0.62 V at tt and 0.41 V at ss.
Long L for matching and output resistance} -40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=4 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=4 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=4 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vbg}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDA}

T {POWER GATE} 860 -120 0 0 0.4 0.4 {}
T {Holds the mirror gates at VDDA while bg_en is low.
Then vbg, a and b drain to VSS through R4, R1a and R1b} 860 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=bg_en}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDDA}

T {LEG A} -40 180 0 0 0.4 0.4 {}
T {Unit pnp, the centre of the 3 by 3 array} -40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=a}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
T {R1a, four pieces of about 98 kohm. R1/R0 sets the slope of VBG over temperature} -40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 500 0 0 {name=R1A1 W=0.69 L=31.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 1 {name=l20 lab=a}
C {lab_pin.sym} 0 530 0 1 {name=l21 lab=r1a_1}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 150 500 0 0 {name=R1A2 W=0.69 L=31.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 470 0 1 {name=l23 lab=r1a_1}
C {lab_pin.sym} 150 530 0 1 {name=l24 lab=r1a_2}
C {lab_pin.sym} 130 500 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 500 0 0 {name=R1A3 W=0.69 L=31.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 1 {name=l26 lab=r1a_2}
C {lab_pin.sym} 300 530 0 1 {name=l27 lab=r1a_3}
C {lab_pin.sym} 280 500 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 450 500 0 0 {name=R1A4 W=0.69 L=31.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 470 0 1 {name=l29 lab=r1a_3}
C {lab_pin.sym} 450 530 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 430 500 0 0 {name=l31 lab=VSS}

T {LEG B} -40 640 0 0 0.4 0.4 {}
T {R0 carries VT ln 8, so it sets the PTAT current} -40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 760 0 0 {name=R0 W=0.69 L=13 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 730 0 1 {name=l32 lab=b}
C {lab_pin.sym} 0 790 0 1 {name=l33 lab=q2_emitter}
C {lab_pin.sym} -20 760 0 0 {name=l34 lab=VSS}
T {Q2 to Q9 form the 8x device, drawn as separate unit instances around Q1 so each has its own mismatch draw} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 960 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l35 lab=q2_emitter}
C {lab_pin.sym} -20 960 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 20 990 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 150 960 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 170 930 0 1 {name=l38 lab=q2_emitter}
C {lab_pin.sym} 130 960 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 170 990 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 960 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l41 lab=q2_emitter}
C {lab_pin.sym} 280 960 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 320 990 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 450 960 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 470 930 0 1 {name=l44 lab=q2_emitter}
C {lab_pin.sym} 430 960 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 470 990 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 600 960 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l47 lab=q2_emitter}
C {lab_pin.sym} 580 960 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 620 990 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 750 960 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 770 930 0 1 {name=l50 lab=q2_emitter}
C {lab_pin.sym} 730 960 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 770 990 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 900 960 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l53 lab=q2_emitter}
C {lab_pin.sym} 880 960 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 920 990 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1050 960 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1070 930 0 1 {name=l56 lab=q2_emitter}
C {lab_pin.sym} 1030 960 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1070 990 0 1 {name=l58 lab=VSS}
T {R1b, four pieces equal to those of R1a} -40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1160 0 0 {name=R1B1 W=0.69 L=31.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1130 0 1 {name=l59 lab=b}
C {lab_pin.sym} 0 1190 0 1 {name=l60 lab=r1b_1}
C {lab_pin.sym} -20 1160 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 150 1160 0 0 {name=R1B2 W=0.69 L=31.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 1130 0 1 {name=l62 lab=r1b_1}
C {lab_pin.sym} 150 1190 0 1 {name=l63 lab=r1b_2}
C {lab_pin.sym} 130 1160 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1160 0 0 {name=R1B3 W=0.69 L=31.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1130 0 1 {name=l65 lab=r1b_2}
C {lab_pin.sym} 300 1190 0 1 {name=l66 lab=r1b_3}
C {lab_pin.sym} 280 1160 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 450 1160 0 0 {name=R1B4 W=0.69 L=31.35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 1130 0 1 {name=l68 lab=r1b_3}
C {lab_pin.sym} 450 1190 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 430 1160 0 0 {name=l70 lab=VSS}

T {OUTPUT LEG} 560 180 0 0 0.4 0.4 {}
T {R4, two pieces of about 97 kohm. R4/R0 sets the level of VBG} 560 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 300 0 0 {name=R4A W=0.69 L=31.02 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l71 lab=vbg}
C {lab_pin.sym} 600 330 0 1 {name=l72 lab=r4_1}
C {lab_pin.sym} 580 300 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 750 300 0 0 {name=R4B W=0.69 L=31.02 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 270 0 1 {name=l74 lab=r4_1}
C {lab_pin.sym} 750 330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 730 300 0 0 {name=l76 lab=VSS}

T {WIRE LOAD} 1040 180 0 0 0.4 0.4 {}
T {Estimated wire load of the route around the pnp array} 1040 210 0 0 0.2 0.2 {}
C {capa.sym} 1080 300 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 1080 270 0 1 {name=l77 lab=q2_emitter}
C {lab_pin.sym} 1080 330 0 1 {name=l78 lab=VSS}
