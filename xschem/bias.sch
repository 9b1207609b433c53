v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=vddf}
C {iopin.sym} -1200 -560 0 0 {name=p2 lab=vcas}
C {iopin.sym} -1200 -520 0 0 {name=p3 lab=vbp}
C {iopin.sym} -1200 -480 0 0 {name=p4 lab=vss}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=rtap}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=rset}
C {iopin.sym} -1200 -360 0 0 {name=p7 lab=vfe}
T {loop breaks for the loop bench (tia ties each pair): rtap/rset opens the reference loop, rtap = node a
(MPB, MCA), rset = the gates that sense it (M1, MSO, MCV); vfe/vcas opens the follower, vfe = QF1-8 emitters} -1200 -680 0 0 0.2 0.2 {}
T {bias: V_BE/R reference (vbp, 100 uA in one fe mirror unit) and the vcas rail} -1200 -760 0 0 0.35 0.35 {}
T {vcas = 3 V_BE(50 uA) - V_BE(follower) = col - 0.14 to 0.18 V at every corner (op bench vbc_q3_v); <= 32 Ohm at DC} -1200 -720 0 0 0.25 0.25 {}
T {REFERENCE CORE: I_R = V_BE(QA)/R1 = 50 uA, not following vddf; its loop (rtap/rset) has
87-93 deg of phase margin at 390-540 MHz over the four corners (loop bench, 2026-12-23), so it needs
no compensation capacitor: its pole is the devices' own, and none is drawn} -1060 -450 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -300 0 0 {name=MPA l=1u w=10u ng=2 m=5 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -980 -330 0 1 {name=l1 sig_type=std_logic lab=vddf}
C {lab_pin.sym} -980 -270 0 1 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} -1020 -300 0 0 {name=l3 sig_type=std_logic lab=pg}
C {lab_pin.sym} -980 -300 0 1 {name=l4 sig_type=std_logic lab=vddf}
T {MPA/MPB: 5 units at 10 uA each: low density, V_SG 0.76-0.97 V in the IP,
so MPF (same pg) saturates with 0.25 V at slow} -940 -350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -300 0 0 {name=MPB l=1u w=10u ng=2 m=5 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -330 0 1 {name=l5 sig_type=std_logic lab=vddf}
C {lab_pin.sym} -580 -270 0 1 {name=l6 sig_type=std_logic lab=rtap}
C {lab_pin.sym} -620 -300 0 0 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} -580 -300 0 1 {name=l8 sig_type=std_logic lab=vddf}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -120 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -980 -150 0 1 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} -980 -90 0 1 {name=l10 sig_type=std_logic lab=e}
C {lab_pin.sym} -1020 -120 0 0 {name=l11 sig_type=std_logic lab=rset}
C {lab_pin.sym} -980 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M1: follower closing the loop; its current is V_BE/R1} -940 -160 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} -980 30 0 0 {name=R1 w=2e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -980 0 0 1 {name=l13 sig_type=std_logic lab=e}
C {lab_pin.sym} -980 60 0 1 {name=l14 sig_type=std_logic lab=vss}
T {R1 rppd 60 sq, 15.5 k: rppd moves with corner and
temperature as V_BE does, so I_R stays within 3% at tt, slow, fast
(rhigh would move it by -23%/+38%); at fast_wcs (wcs rppd, 85 C) it is 16% low} -940 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -120 0 0 {name=MCA l=1u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -150 0 1 {name=l15 sig_type=std_logic lab=rtap}
C {lab_pin.sym} -580 -90 0 1 {name=l16 sig_type=std_logic lab=ca}
C {lab_pin.sym} -620 -120 0 0 {name=l17 sig_type=std_logic lab=rtap}
C {lab_pin.sym} -580 -120 0 1 {name=l18 sig_type=std_logic lab=vss}
T {MCA: self-cascode, twice M1 wide: V_CE(QA) = V_BE + 0.07 V, below 0.9 V
at every corner; without it V_CE(QA) = V(a) = 1.72 V at fast} -540 -160 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} -620 30 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -600 0 0 1 {name=l19 sig_type=std_logic lab=ca}
C {lab_pin.sym} -640 30 0 0 {name=l20 sig_type=std_logic lab=e}
C {lab_pin.sym} -600 60 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPV l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 1 {name=l23 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 20 -270 0 1 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -300 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l26 sig_type=std_logic lab=vddf}
T {MPV: the reference unit (each fe mirrors it x19 for 1.9 mA), 100 uA} 60 -350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MCV l=1u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -150 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -90 0 1 {name=l28 sig_type=std_logic lab=cv}
C {lab_pin.sym} -20 -120 0 0 {name=l29 sig_type=std_logic lab=rset}
C {lab_pin.sym} 20 -120 0 1 {name=l30 sig_type=std_logic lab=vss}
T {MCV: cascode, 4 x M1 for 2 x its current: holds V_CE(QV) at 0.78-0.89 V
while vbp sits at 1.27-2.00 V} 60 -160 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} -20 30 0 0 {name=QV1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 0 0 0 1 {name=l31 sig_type=std_logic lab=cv}
C {lab_pin.sym} -40 30 0 0 {name=l32 sig_type=std_logic lab=e}
C {lab_pin.sym} 0 60 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 30 0 0 {name=QV2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 0 0 1 {name=l35 sig_type=std_logic lab=cv}
C {lab_pin.sym} 160 30 0 0 {name=l36 sig_type=std_logic lab=e}
C {lab_pin.sym} 200 60 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 30 0 1 {name=l38 sig_type=std_logic lab=vss}
T {QV1, QV2: two copies of QA: 2 x 50 uA into MPV} 240 0 0 0 0.22 0.22 {}
T {START-UP: switched, releases once node a is up} 540 -450 0 0 0.22 0.22 {}
C {sg13g2_pr/rhigh.sym} 620 -300 0 0 {name=RSa w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -330 0 1 {name=l39 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 620 -270 0 1 {name=l40 sig_type=std_logic lab=rsm}
C {sg13g2_pr/rhigh.sym} 940 -300 0 0 {name=RSb w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -330 0 1 {name=l197 sig_type=std_logic lab=rsm}
C {lab_pin.sym} 940 -270 0 1 {name=l198 sig_type=std_logic lab=s}
T {RSa + RSb: rhigh 2 x 100 sq in series (two straight segments in the layout), 0.30 M at tt:
pulls s up from 0 during the ramp} 660 -380 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=MSO l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -150 0 1 {name=l41 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 -90 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -120 0 0 {name=l43 sig_type=std_logic lab=rset}
C {lab_pin.sym} 620 -120 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MSO: a at 1.7-2.0 V when running holds s below 0.07 V} 660 -160 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 30 0 1 {name=l45 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 90 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 60 0 0 {name=l47 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 60 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MS: pulls pg down while s is high; off when running,
so no start-up current reaches QA or the vbp copy} 660 20 0 0 0.22 0.22 {}
T {VCAS: chain 3 x V_BE at 50 uA per emitter, npn follower, diode drop above it} -1060 250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 400 0 0 {name=MPF l=1u w=10u ng=2 m=10 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -980 370 0 1 {name=l49 sig_type=std_logic lab=vddf}
C {lab_pin.sym} -980 430 0 1 {name=l50 sig_type=std_logic lab=vb}
C {lab_pin.sym} -1020 400 0 0 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} -980 400 0 1 {name=l52 sig_type=std_logic lab=vddf}
T {MPF: 10 units of MPA: 100 uA; V_SD 0.30 V at slow in the IP (saturated above 0.25 V)} -940 350 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} -1020 560 0 0 {name=QD1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1000 530 0 1 {name=l53 sig_type=std_logic lab=vb}
C {lab_pin.sym} -1040 560 0 0 {name=l54 sig_type=std_logic lab=vb}
C {lab_pin.sym} -1000 590 0 1 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} -1000 560 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -820 560 0 0 {name=QD1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -800 530 0 1 {name=l57 sig_type=std_logic lab=vb}
C {lab_pin.sym} -840 560 0 0 {name=l58 sig_type=std_logic lab=vb}
C {lab_pin.sym} -800 590 0 1 {name=l59 sig_type=std_logic lab=n1}
C {lab_pin.sym} -800 560 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -1020 700 0 0 {name=QD2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1000 670 0 1 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} -1040 700 0 0 {name=l62 sig_type=std_logic lab=n1}
C {lab_pin.sym} -1000 730 0 1 {name=l63 sig_type=std_logic lab=n2}
C {lab_pin.sym} -1000 700 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -820 700 0 0 {name=QD2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -800 670 0 1 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} -840 700 0 0 {name=l66 sig_type=std_logic lab=n1}
C {lab_pin.sym} -800 730 0 1 {name=l67 sig_type=std_logic lab=n2}
C {lab_pin.sym} -800 700 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -1020 840 0 0 {name=QD3a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1000 810 0 1 {name=l69 sig_type=std_logic lab=n2}
C {lab_pin.sym} -1040 840 0 0 {name=l70 sig_type=std_logic lab=n2}
C {lab_pin.sym} -1000 870 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 840 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -820 840 0 0 {name=QD3b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -800 810 0 1 {name=l73 sig_type=std_logic lab=n2}
C {lab_pin.sym} -840 840 0 0 {name=l74 sig_type=std_logic lab=n2}
C {lab_pin.sym} -800 870 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -800 840 0 1 {name=l76 sig_type=std_logic lab=vss}
T {QD: 2 per level at 50 uA each; col = V_BE(Q1, 125 uA) + V_BE(Q2, about 395 uA),
so vcas - col = V_T ln of a density ratio: -0.136/-0.147/-0.161/-0.175 V
at slow/tt/fast/fast_wcs (op bench vbc_q3_v); two per level halve the chain impedance behind QF} -600 530 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 1 {name=l77 sig_type=std_logic lab=k}
C {lab_pin.sym} -20 1000 0 0 {name=l78 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 1030 0 1 {name=l79 sig_type=std_logic lab=vfe}
C {lab_pin.sym} 20 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 1000 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 970 0 1 {name=l81 sig_type=std_logic lab=k}
C {lab_pin.sym} 140 1000 0 0 {name=l82 sig_type=std_logic lab=vb}
C {lab_pin.sym} 180 1030 0 1 {name=l83 sig_type=std_logic lab=vfe}
C {lab_pin.sym} 180 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1000 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 970 0 1 {name=l85 sig_type=std_logic lab=k}
C {lab_pin.sym} 300 1000 0 0 {name=l86 sig_type=std_logic lab=vb}
C {lab_pin.sym} 340 1030 0 1 {name=l87 sig_type=std_logic lab=vfe}
C {lab_pin.sym} 340 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1000 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 970 0 1 {name=l89 sig_type=std_logic lab=k}
C {lab_pin.sym} 460 1000 0 0 {name=l90 sig_type=std_logic lab=vb}
C {lab_pin.sym} 500 1030 0 1 {name=l91 sig_type=std_logic lab=vfe}
C {lab_pin.sym} 500 1000 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1000 0 0 {name=QF5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 970 0 1 {name=l93 sig_type=std_logic lab=k}
C {lab_pin.sym} 620 1000 0 0 {name=l94 sig_type=std_logic lab=vb}
C {lab_pin.sym} 660 1030 0 1 {name=l95 sig_type=std_logic lab=vfe}
C {lab_pin.sym} 660 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=QF6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 970 0 1 {name=l97 sig_type=std_logic lab=k}
C {lab_pin.sym} 780 1000 0 0 {name=l98 sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 1030 0 1 {name=l99 sig_type=std_logic lab=vfe}
C {lab_pin.sym} 820 1000 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1000 0 0 {name=QF7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 970 0 1 {name=l101 sig_type=std_logic lab=k}
C {lab_pin.sym} 940 1000 0 0 {name=l102 sig_type=std_logic lab=vb}
C {lab_pin.sym} 980 1030 0 1 {name=l103 sig_type=std_logic lab=vfe}
C {lab_pin.sym} 980 1000 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 1000 0 0 {name=QF8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 970 0 1 {name=l105 sig_type=std_logic lab=k}
C {lab_pin.sym} 1100 1000 0 0 {name=l106 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1140 1030 0 1 {name=l107 sig_type=std_logic lab=vfe}
C {lab_pin.sym} 1140 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
T {QF1-8: follower, 8 emitters at 0.16-0.28 mA (load 0.8-1.8 mA): 1/gm + r_e/8 = 20-25 Ohm at 1.25 mA} 0 920 0 0 0.22 0.22 {}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 1 {name=l109 sig_type=std_logic lab=vddf}
C {lab_pin.sym} -20 700 0 0 {name=l110 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 20 730 0 1 {name=l111 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 700 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 700 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 670 0 1 {name=l113 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 140 700 0 0 {name=l114 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 180 730 0 1 {name=l115 sig_type=std_logic lab=k}
C {lab_pin.sym} 180 700 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 700 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 670 0 1 {name=l117 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 300 700 0 0 {name=l118 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 340 730 0 1 {name=l119 sig_type=std_logic lab=k}
C {lab_pin.sym} 340 700 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 700 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 670 0 1 {name=l121 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 460 700 0 0 {name=l122 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 500 730 0 1 {name=l123 sig_type=std_logic lab=k}
C {lab_pin.sym} 500 700 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 700 0 0 {name=QT5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 670 0 1 {name=l125 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 620 700 0 0 {name=l126 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 660 730 0 1 {name=l127 sig_type=std_logic lab=k}
C {lab_pin.sym} 660 700 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 700 0 0 {name=QT6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 670 0 1 {name=l129 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 780 700 0 0 {name=l130 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 820 730 0 1 {name=l131 sig_type=std_logic lab=k}
C {lab_pin.sym} 820 700 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 700 0 0 {name=QT7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 670 0 1 {name=l133 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 940 700 0 0 {name=l134 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 980 730 0 1 {name=l135 sig_type=std_logic lab=k}
C {lab_pin.sym} 980 700 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 700 0 0 {name=QT8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 670 0 1 {name=l137 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1100 700 0 0 {name=l138 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1140 730 0 1 {name=l139 sig_type=std_logic lab=k}
C {lab_pin.sym} 1140 700 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 700 0 0 {name=QT9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 670 0 1 {name=l141 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1260 700 0 0 {name=l142 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1300 730 0 1 {name=l143 sig_type=std_logic lab=k}
C {lab_pin.sym} 1300 700 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 700 0 0 {name=QT10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 670 0 1 {name=l145 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1420 700 0 0 {name=l146 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1460 730 0 1 {name=l147 sig_type=std_logic lab=k}
C {lab_pin.sym} 1460 700 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 840 0 0 {name=QT11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 810 0 1 {name=l149 sig_type=std_logic lab=vddf}
C {lab_pin.sym} -20 840 0 0 {name=l150 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 20 870 0 1 {name=l151 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 840 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 840 0 0 {name=QT12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 810 0 1 {name=l153 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 140 840 0 0 {name=l154 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 180 870 0 1 {name=l155 sig_type=std_logic lab=k}
C {lab_pin.sym} 180 840 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 840 0 0 {name=QT13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 810 0 1 {name=l157 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 300 840 0 0 {name=l158 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 340 870 0 1 {name=l159 sig_type=std_logic lab=k}
C {lab_pin.sym} 340 840 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 840 0 0 {name=QT14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 810 0 1 {name=l161 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 460 840 0 0 {name=l162 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 500 870 0 1 {name=l163 sig_type=std_logic lab=k}
C {lab_pin.sym} 500 840 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 840 0 0 {name=QT15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 810 0 1 {name=l165 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 620 840 0 0 {name=l166 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 660 870 0 1 {name=l167 sig_type=std_logic lab=k}
C {lab_pin.sym} 660 840 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 840 0 0 {name=QT16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 810 0 1 {name=l169 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 780 840 0 0 {name=l170 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 820 870 0 1 {name=l171 sig_type=std_logic lab=k}
C {lab_pin.sym} 820 840 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 840 0 0 {name=QT17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 810 0 1 {name=l173 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 940 840 0 0 {name=l174 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 980 870 0 1 {name=l175 sig_type=std_logic lab=k}
C {lab_pin.sym} 980 840 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 840 0 0 {name=QT18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 810 0 1 {name=l177 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1100 840 0 0 {name=l178 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1140 870 0 1 {name=l179 sig_type=std_logic lab=k}
C {lab_pin.sym} 1140 840 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 840 0 0 {name=QT19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 810 0 1 {name=l181 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1260 840 0 0 {name=l182 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1300 870 0 1 {name=l183 sig_type=std_logic lab=k}
C {lab_pin.sym} 1300 840 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 840 0 0 {name=QT20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 810 0 1 {name=l185 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1420 840 0 0 {name=l186 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1460 870 0 1 {name=l187 sig_type=std_logic lab=k}
C {lab_pin.sym} 1460 840 0 1 {name=l188 sig_type=std_logic lab=vss}
T {QT1-20: diodes from vddf to k, 20 for a low V_BE at slow:
V_CE(QF) = vddf - V_BE(QT) - vcas = 0.33 V at slow (vddf 2.77 V), 1.27 V at fast (vddf 3.34 V) in the IP (op bench);
a resistor drop would follow the load current and miss one end} 1640 700 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} -980 1200 0 0 {name=RB w=1e-6 l=12.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -980 1170 0 1 {name=l189 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -980 1230 0 1 {name=l190 sig_type=std_logic lab=vss}
T {RB rppd 12.5 sq, 3.3 k: 0.45 mA bleed, so QF never cuts off
and carries >= 1.25 mA at the lightest load (Z <= 32 Ohm)} -940 1170 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} -980 1360 0 0 {name=CD model=cap_cmim w=75e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -980 1330 0 1 {name=l191 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -980 1390 0 1 {name=l192 sig_type=std_logic lab=vss}
T {CD cap_cmim 75 x 40 um (3000 um2, 4.5 pF), drawn over the block's devices; sized from its pole:
the follower's output is 20-25 Ohm (tt, slow) and turns inductive in the GHz, so CD takes the rail over
where the edges of the loads' currents sit: 1/(2 pi 20 Ohm CD) = 1.77 GHz, the band of a 200 ps edge
(0.35/0.2 ns); above it |Z(CD)| < 20 Ohm. Loop vfe/vcas (Z_load/Z_follower): 80-83 deg at 0.87-1.44 GHz
(any CD of 1.5-7.5 pF gives 79-86 deg; the loop sets no lower bound). Charge: the core's overload clamp
keeps a 2 mA, 2 ns pulse's charge off vcas; through it vcas dips 15.6-25.2 mV with 4.5 pF (recovery bench,
four corners, commit 733b2f7); that and a 0.5 mA step (vcas_step) are carried by the follower within
Z_f CD = 0.1-0.2 ns; CD only holds the edge: the step's peak lies 0.8-1.3 mV past its static 8-12 mV
at any CD of 3-21.6 pF. Was 4 x 60 x 60 um (21.6 pF, 14400 um2).} -940 1330 0 0 0.22 0.22 {}
