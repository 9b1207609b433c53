v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -860 0 0 {name=p2 lab=vddf}
C {iopin.sym} -1400 -820 0 0 {name=p3 lab=pdk}
C {iopin.sym} -1400 -780 0 0 {name=p4 lab=ftap}
C {iopin.sym} -1400 -740 0 0 {name=p5 lab=fset}
C {iopin.sym} -1400 -700 0 0 {name=p6 lab=vss}
T {supply_filter: hv PMOS capacitance multiplier, vddf = vdd - vdd/13, DC loop broken at ftap/fset} -1400 -1000 0 0 0.35 0.35 {}
T {loop: vddf -> ftap (vddf/2) -> fset: OTA vs ref (vdd 6/13, filtered) -> x (PI) -> MC current -> MD diode -> MP (N = 100)} -1400 -960 0 0 0.25 0.25 {}
T {ports in order: vdd vddf pdk ftap fset vss; the level above ties fset to ftap} -1400 -1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -700 0 0 {name=MP l=0.7u w=12000u ng=600 m=1 model=sg13_hv_pmos spiceprefix=X as=2286.00p ad=2280.00p ps=12268.60u pd=12228.00u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1380 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 -670 0 1 {name=l2 sig_type=std_logic lab=vddf}
C {lab_pin.sym} -1420 -700 0 0 {name=l3 sig_type=std_logic lab=g}
C {lab_pin.sym} -1380 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MP pass 12000/0.7, 600 x 20 um: V_ov <= 0.12 V at 6.5 mA (slow), so the 0.22 V drop keeps >= 50 mV;
L 0.7 halves g_ds against L 0.5 (0.55-1.3 mS); drain on the shared strips (less C_db)} -1340 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -560 0 0 {name=MD l=0.7u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X as=28.80p ad=22.80p ps=162.88u pd=122.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1380 -590 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 -530 0 1 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} -1420 -560 0 0 {name=l7 sig_type=std_logic lab=g}
C {lab_pin.sym} -1380 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MD mirror diode 120/0.7, same 20 um fingers: N = 100, 35-65 uA; gate held 1/gm_d from vdd} -1340 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1400 -420 0 0 {name=CG model=cap_cmim w=64.5e-6 l=64.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -1400 -450 0 1 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} -1400 -390 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {CG 12.5 pF gate to source (2 x 64.5 um, 8,320 um2): holds V_SG above the gate pole (about 10 MHz);
C_gd/C_gate about 7%: 25 pF bought 0.8 dB of psr at 50 MHz, 6,250 um2 of CP buys more} -1360 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -900 -420 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -900 -450 0 1 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} -900 -390 0 1 {name=l12 sig_type=std_logic lab=vss}
T {gate wire} -860 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1400 -280 0 0 {name=MC l=0.5u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=13.60p ad=7.60p ps=81.36u pd=40.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1380 -310 0 1 {name=l13 sig_type=std_logic lab=g}
C {lab_pin.sym} -1380 -250 0 1 {name=l14 sig_type=std_logic lab=sc}
C {lab_pin.sym} -1420 -280 0 0 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} -1380 -280 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MC 40/0.5 low density: i_ctrl = (v_x - V_GS)/RC;
common gate for the RK/CK injection at sc} -1340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1400 -140 0 0 {name=RC w=1e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 -170 0 1 {name=l17 sig_type=std_logic lab=sc}
C {lab_pin.sym} -1400 -110 0 1 {name=l18 sig_type=std_logic lab=vss}
T {RC 7 k: 0.5-0.6 V at sc, gm_c about 0.12 mS} -1360 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -140 0 0 {name=RK w=1e-6 l=600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 -110 0 1 {name=l20 sig_type=std_logic lab=sc}
T {RK 155 k from vdd: N/RK about pass g_ds,
cancels its vdd feed below the gate pole} -860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1400 0 0 0 {name=CK model=cap_cmim w=48.3e-6 l=48.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1400 30 0 1 {name=l22 sig_type=std_logic lab=sc}
T {CK 3.5 pF (48.3 um, 2,333 um2): neutralizes the pass C_gd (about 2 pF)
through MC; larger over-compensates at slow} -1360 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -700 0 0 {name=M1A l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.80p ad=3.80p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -730 0 1 {name=l_M1Ad sig_type=std_logic lab=d1}
C {lab_pin.sym} -480 -670 0 1 {name=l_M1As sig_type=std_logic lab=tail}
C {lab_pin.sym} -520 -700 0 0 {name=l_M1Ag sig_type=std_logic lab=ref}
C {lab_pin.sym} -480 -700 0 1 {name=l_M1Ab sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -700 0 0 {name=M2A l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.80p ad=3.80p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -730 0 1 {name=l_M2Ad sig_type=std_logic lab=x}
C {lab_pin.sym} -280 -670 0 1 {name=l_M2As sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 -700 0 0 {name=l_M2Ag sig_type=std_logic lab=fset}
C {lab_pin.sym} -280 -700 0 1 {name=l_M2Ab sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -560 0 0 {name=M2B l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.80p ad=3.80p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -590 0 1 {name=l_M2Bd sig_type=std_logic lab=x}
C {lab_pin.sym} -480 -530 0 1 {name=l_M2Bs sig_type=std_logic lab=tail}
C {lab_pin.sym} -520 -560 0 0 {name=l_M2Bg sig_type=std_logic lab=fset}
C {lab_pin.sym} -480 -560 0 1 {name=l_M2Bb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -560 0 0 {name=M1B l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=6.80p ad=3.80p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -590 0 1 {name=l_M1Bd sig_type=std_logic lab=d1}
C {lab_pin.sym} -280 -530 0 1 {name=l_M1Bs sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 -560 0 0 {name=l_M1Bg sig_type=std_logic lab=ref}
C {lab_pin.sym} -280 -560 0 1 {name=l_M1Bb sig_type=std_logic lab=vss}
T {Error-amplifier pair M1A/M1B (ref, mirror side) and M2A/M2B (fset), 4 x 20/4, common centroid A B B A:
160 um2 a side, sigma dV_T = 7 mV um / sqrt(160 um2) x sqrt 2 = 0.78 mV (10/2 gave 2.2 mV); weak inversion;
ref on the mirror side so x rises when vddf falls; separate instances, each its own mismatch draw} -440 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -420 0 0 {name=M3A l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -450 0 1 {name=l_M3Ad sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -390 0 1 {name=l_M3As sig_type=std_logic lab=d1}
C {lab_pin.sym} -520 -420 0 0 {name=l_M3Ag sig_type=std_logic lab=d1}
C {lab_pin.sym} -480 -420 0 1 {name=l_M3Ab sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -420 0 0 {name=M4A l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -450 0 1 {name=l_M4Ad sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -390 0 1 {name=l_M4As sig_type=std_logic lab=x}
C {lab_pin.sym} -320 -420 0 0 {name=l_M4Ag sig_type=std_logic lab=d1}
C {lab_pin.sym} -280 -420 0 1 {name=l_M4Ab sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -280 0 0 {name=M4B l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -310 0 1 {name=l_M4Bd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -250 0 1 {name=l_M4Bs sig_type=std_logic lab=x}
C {lab_pin.sym} -520 -280 0 0 {name=l_M4Bg sig_type=std_logic lab=d1}
C {lab_pin.sym} -480 -280 0 1 {name=l_M4Bb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -280 0 0 {name=M3B l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -310 0 1 {name=l_M3Bd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -250 0 1 {name=l_M3Bs sig_type=std_logic lab=d1}
C {lab_pin.sym} -320 -280 0 0 {name=l_M3Bg sig_type=std_logic lab=d1}
C {lab_pin.sym} -280 -280 0 1 {name=l_M3Bb sig_type=std_logic lab=vdd}
T {Mirror M3A/M3B (diode) and M4A/M4B, 4 x 4/8, common centroid: 64 um2 a side, sigma dV_T = 0.8 mV,
referred to the input by gm_p/gm_n (about 0.4); L 8 also cuts the systematic offset from V_DS(d1) against V_DS(x)} -440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -140 0 0 {name=M5 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -170 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} -480 -110 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -140 0 0 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} -480 -140 0 1 {name=l42 sig_type=std_logic lab=vss}
T {M5 tail, 1:1 from MB: 3-8 uA over the corners} -440 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 0 0 0 {name=MB l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -30 0 1 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} -480 30 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 0 0 0 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} -480 0 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -500 140 0 0 {name=RB w=1e-6 l=350e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 110 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 170 0 1 {name=l48 sig_type=std_logic lab=nb}
T {RB rhigh 518 k at tt: tail 4.6 uA at tt (2.9-7.8 over the corners)} -460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 280 0 0 {name=RZ w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 250 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} -500 310 0 1 {name=l50 sig_type=std_logic lab=xz}
T {RZ 21 k with CX 5 pF: PI zero near 1.5 MHz, crossover 2-3 MHz} -460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 420 0 0 {name=CX model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 390 0 1 {name=l51 sig_type=std_logic lab=xz}
C {lab_pin.sym} -500 450 0 1 {name=l52 sig_type=std_logic lab=vss}
T {CX 5 pF (57.7 um, 3,329 um2): the OTA output's integrator; with RZ the PI zero near 1.5 MHz,
below the 2-3 MHz crossover (less C moves the zero up into it and costs margin)} -460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 420 0 0 {name=CXH model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 390 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} -100 450 0 1 {name=l54 sig_type=std_logic lab=vss}
T {CXH 0.3 pF (14.1 um, 199 um2): holds x against MC's C_gs above the zero (HF pole past crossover);
1 pF costs 7 degrees of margin} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -700 0 0 {name=RA1 w=2e-6 l=826e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -730 0 1 {name=l_RA1a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -670 0 1 {name=l_RA1b sig_type=std_logic lab=rdiv}
T {RA1/RA2 rppd 2 um wide, 7 + 6 units of 118 um (15.4 k a unit at tt, 200 k in all, 15 uA): rdiv = vdd 6/13.
Sized for matching, not value: rppd's 1.5 %um against rhigh's 5 %um; 1650 + 1420 um2 give 0.8 mV sigma on vddf
(rhigh 1 x 399/342 um gave about 6 mV: most of the old spread). Drawn interdigitated, common centroid} 440 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -560 0 0 {name=RA2 w=2e-6 l=708e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -590 0 1 {name=l_RA2a sig_type=std_logic lab=rdiv}
C {lab_pin.sym} 400 -530 0 1 {name=l_RA2b sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 800 -560 0 0 {name=RF w=1e-6 l=1000e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -590 0 1 {name=l_RFa sig_type=std_logic lab=rdiv}
C {lab_pin.sym} 800 -530 0 1 {name=l_RFb sig_type=std_logic lab=ref}
T {RF rhigh 1 x 1000 um (1.4 M) into CR: the ref filter's R; it carries no DC, so its mismatch sets nothing} 840 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=CR model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l59 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 -390 0 1 {name=l60 sig_type=std_logic lab=vss}
T {CR 1.5 pF (31.6 um, 1,000 um2) with RF + RA1||RA2 (1.45 M): ref's pole near 75 kHz, as before, so above about
100 kHz the loop holds vddf against a quiet reference; tau 1.5-3 us keeps start-up short} 440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -280 0 0 {name=RB1 w=2e-6 l=708e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -310 0 1 {name=l_RB1a sig_type=std_logic lab=vddf}
C {lab_pin.sym} 400 -250 0 1 {name=l_RB1b sig_type=std_logic lab=ftap}
T {RB1/RB2 rppd 2 x 708 um each (6 + 6 units): ftap = vddf/2, so drop = vdd/13; 0.7 mV sigma on vddf
(rhigh 1 x 342 gave about 6 mV). The tap stays at 1/2: at 0.6 M2's V_DS runs out at fast (S6)} 440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -140 0 0 {name=RB2 w=2e-6 l=708e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -170 0 1 {name=l_RB2a sig_type=std_logic lab=ftap}
C {lab_pin.sym} 400 -110 0 1 {name=l_RB2b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -280 0 0 {name=CF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -310 0 1 {name=l65 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 800 -250 0 1 {name=l66 sig_type=std_logic lab=ftap}
T {CF 1.35 pF (30 um, 900 um2) lead across RB1: zero near 1.3 MHz (RB1 92 k), pole near 2.6 MHz (RB1 || RB2); the larger pair's C_gs on ftap
with RB1||RB2 put a pole near the crossover; without it the margin was 44 deg at fast} 840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RP w=4e-6 l=7.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l67 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 400 30 0 1 {name=l68 sig_type=std_logic lab=pdk}
T {RP rppd 4 x 7.8 um, 0.52 k (0.57 k at wcs): pdk's feed, no junction in it (S1), pdk within 0.1 V of vddf;
the photodiode's 100 uA drops 52-57 mV, with the front end's own 25-35 mV pd_bias_shift <= 0.091 V (fast_wcs)} 440 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 140 0 0 {name=CP model=cap_cmim w=70e-6 l=70e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 400 110 0 1 {name=l69 sig_type=std_logic lab=pdk}
C {lab_pin.sym} 400 170 0 1 {name=l70 sig_type=std_logic lab=vss}
T {CP 59 pF (8 x 70 um, 39,200 um2): with RP the pdk pole at 5 MHz, 16-18 dB below vddf at 50 MHz; psr is about
|pdk/vdd| + 20 dB there (the dummy's cap corner), so CO x CP is sized together: 26.5 dB at fast, psr 46.8 dB;
holds the pulse's 4 pC to about 70 mV} 440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 140 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 110 0 1 {name=l77 sig_type=std_logic lab=pdk}
C {lab_pin.sym} 800 170 0 1 {name=l78 sig_type=std_logic lab=vss}
T {pdk wire} 840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 280 0 0 {name=CO model=cap_cmim w=70e-6 l=70e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 250 0 1 {name=l71 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 400 310 0 1 {name=l72 sig_type=std_logic lab=vss}
T {CO 29 pF (4 x 70 um, 19,600 um2) vddf decap: the charge of an overload (2-3 pC with the core's clamp) to <= 100 mV;
at 50 MHz vdd feeds vddf through MP (about 4 mS), so a pF here buys less psr than one in CP (36.7 + 58.7 beat 58.7 + 36.7 by 1.1 dB)} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 280 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l73 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 800 310 0 1 {name=l74 sig_type=std_logic lab=vss}
T {vddf wire} 840 250 0 0 0.2 0.2 {}
