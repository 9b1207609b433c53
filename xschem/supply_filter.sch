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
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -700 0 0 {name=MP l=0.7u w=12000u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X as=2460.00p ad=2280.00p ps=13224.60u pd=12022.80u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1380 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 -670 0 1 {name=l2 sig_type=std_logic lab=vddf}
C {lab_pin.sym} -1420 -700 0 0 {name=l3 sig_type=std_logic lab=g}
C {lab_pin.sym} -1380 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MP pass 12000/0.7, drawn as 60 fingers of 200 um (3 groups of 20 between n+ taps): V_ov <= 0.12 V at 6.5 mA (slow),
so the 0.22 V drop keeps >= 50 mV; L 0.7 halves g_ds against L 0.5 (0.55-1.3 mS); drains on shared strips.
Each finger's gate: 200/0.7 squares of salicided GatPoly, about 2.0 k, contacted at both ends: 2.0 k/12 = 0.17 k against its
0.39 pF (C_gg 23.4 pF / 60): 65 ps, a pole near 2.4 GHz, 50 times above the 50 MHz that CG must hold; 60 fingers, not 600 (tool notes)} -1340 -760 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 500 -140 0 0 {name=RK_1 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -170 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -110 0 1 {name=l301 sig_type=std_logic lab=rk_1}
C {sg13g2_pr/rppd.sym} 590 -140 0 0 {name=RK_2 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 590 -170 0 1 {name=l302 sig_type=std_logic lab=rk_1}
C {lab_pin.sym} 590 -110 0 1 {name=l303 sig_type=std_logic lab=rk_2}
C {sg13g2_pr/rppd.sym} 680 -140 0 0 {name=RK_3 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -170 0 1 {name=l304 sig_type=std_logic lab=rk_2}
C {lab_pin.sym} 680 -110 0 1 {name=l305 sig_type=std_logic lab=rk_3}
C {sg13g2_pr/rppd.sym} 770 -140 0 0 {name=RK_4 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 770 -170 0 1 {name=l306 sig_type=std_logic lab=rk_3}
C {lab_pin.sym} 770 -110 0 1 {name=l307 sig_type=std_logic lab=rk_4}
C {sg13g2_pr/rppd.sym} 860 -140 0 0 {name=RK_5 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -170 0 1 {name=l308 sig_type=std_logic lab=rk_4}
C {lab_pin.sym} 860 -110 0 1 {name=l309 sig_type=std_logic lab=rk_5}
C {sg13g2_pr/rppd.sym} 950 -140 0 0 {name=RK_6 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -170 0 1 {name=l310 sig_type=std_logic lab=rk_5}
C {lab_pin.sym} 950 -110 0 1 {name=l311 sig_type=std_logic lab=rk_6}
C {sg13g2_pr/rppd.sym} 1040 -140 0 0 {name=RK_7 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -170 0 1 {name=l312 sig_type=std_logic lab=rk_6}
C {lab_pin.sym} 1040 -110 0 1 {name=l313 sig_type=std_logic lab=rk_7}
C {sg13g2_pr/rppd.sym} 1130 -140 0 0 {name=RK_8 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1130 -170 0 1 {name=l314 sig_type=std_logic lab=rk_7}
C {lab_pin.sym} 1130 -110 0 1 {name=l315 sig_type=std_logic lab=rk_8}
C {sg13g2_pr/rppd.sym} 1220 -140 0 0 {name=RK_9 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -170 0 1 {name=l316 sig_type=std_logic lab=rk_8}
C {lab_pin.sym} 1220 -110 0 1 {name=l317 sig_type=std_logic lab=rk_9}
C {sg13g2_pr/rppd.sym} 1310 -140 0 0 {name=RK_10 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1310 -170 0 1 {name=l318 sig_type=std_logic lab=rk_9}
C {lab_pin.sym} 1310 -110 0 1 {name=l319 sig_type=std_logic lab=sc}
T {RK 155 k from vdd (rppd 1 um, 10 series units of 60 um as drawn): N/RK about pass g_ds,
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
C {sg13g2_pr/rhigh.sym} 900 140 0 0 {name=RB_1 w=1e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 110 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 170 0 1 {name=l321 sig_type=std_logic lab=rb_1}
C {sg13g2_pr/rhigh.sym} 990 140 0 0 {name=RB_2 w=1e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 110 0 1 {name=l322 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 990 170 0 1 {name=l323 sig_type=std_logic lab=rb_2}
C {sg13g2_pr/rhigh.sym} 1080 140 0 0 {name=RB_3 w=1e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 110 0 1 {name=l324 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 1080 170 0 1 {name=l325 sig_type=std_logic lab=rb_3}
C {sg13g2_pr/rhigh.sym} 1170 140 0 0 {name=RB_4 w=1e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1170 110 0 1 {name=l326 sig_type=std_logic lab=rb_3}
C {lab_pin.sym} 1170 170 0 1 {name=l327 sig_type=std_logic lab=rb_4}
C {sg13g2_pr/rhigh.sym} 1260 140 0 0 {name=RB_5 w=1e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 110 0 1 {name=l328 sig_type=std_logic lab=rb_4}
C {lab_pin.sym} 1260 170 0 1 {name=l329 sig_type=std_logic lab=rb_5}
C {sg13g2_pr/rhigh.sym} 1350 140 0 0 {name=RB_6 w=1e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 110 0 1 {name=l330 sig_type=std_logic lab=rb_5}
C {lab_pin.sym} 1350 170 0 1 {name=l331 sig_type=std_logic lab=rb_6}
C {sg13g2_pr/rhigh.sym} 1440 140 0 0 {name=RB_7 w=1e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 110 0 1 {name=l332 sig_type=std_logic lab=rb_6}
C {lab_pin.sym} 1440 170 0 1 {name=l333 sig_type=std_logic lab=nb}
T {RB rhigh 518 k at tt (7 series units of 1 x 50 um as drawn): tail 4.6 uA at tt (2.9-7.8 over the corners)} -460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 280 0 0 {name=RZ_1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 250 0 1 {name=l334 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 310 0 1 {name=l335 sig_type=std_logic lab=rz_1}
C {sg13g2_pr/rppd.sym} 990 280 0 0 {name=RZ_2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 250 0 1 {name=l336 sig_type=std_logic lab=rz_1}
C {lab_pin.sym} 990 310 0 1 {name=l337 sig_type=std_logic lab=xz}
T {RZ 21 k (2 series units of 1 x 40 um as drawn) with CX 5 pF: PI zero near 1.5 MHz, crossover 2-3 MHz} -460 250 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 1800 -700 0 0 {name=RA1_1 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -730 0 1 {name=l338 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -670 0 1 {name=l339 sig_type=std_logic lab=ra1_1}
C {sg13g2_pr/rppd.sym} 1890 -700 0 0 {name=RA1_2 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1890 -730 0 1 {name=l340 sig_type=std_logic lab=ra1_1}
C {lab_pin.sym} 1890 -670 0 1 {name=l341 sig_type=std_logic lab=ra1_2}
C {sg13g2_pr/rppd.sym} 1980 -700 0 0 {name=RA1_3 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -730 0 1 {name=l342 sig_type=std_logic lab=ra1_2}
C {lab_pin.sym} 1980 -670 0 1 {name=l343 sig_type=std_logic lab=ra1_3}
C {sg13g2_pr/rppd.sym} 2070 -700 0 0 {name=RA1_4 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2070 -730 0 1 {name=l344 sig_type=std_logic lab=ra1_3}
C {lab_pin.sym} 2070 -670 0 1 {name=l345 sig_type=std_logic lab=ra1_4}
C {sg13g2_pr/rppd.sym} 2160 -700 0 0 {name=RA1_5 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -730 0 1 {name=l346 sig_type=std_logic lab=ra1_4}
C {lab_pin.sym} 2160 -670 0 1 {name=l347 sig_type=std_logic lab=ra1_5}
C {sg13g2_pr/rppd.sym} 2250 -700 0 0 {name=RA1_6 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 -730 0 1 {name=l348 sig_type=std_logic lab=ra1_5}
C {lab_pin.sym} 2250 -670 0 1 {name=l349 sig_type=std_logic lab=ra1_6}
C {sg13g2_pr/rppd.sym} 2340 -700 0 0 {name=RA1_7 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 -730 0 1 {name=l350 sig_type=std_logic lab=ra1_6}
C {lab_pin.sym} 2340 -670 0 1 {name=l351 sig_type=std_logic lab=rdiv}
T {RA1/RA2 rppd 2 um wide, 7 + 6 series units of 118 um as drawn (15.4 k a unit at tt, 200 k in all, 15 uA): rdiv = vdd 6/13.
Sized for matching, not value: rppd's 1.5 %um against rhigh's 5 %um; 1650 + 1420 um2 give 0.8 mV sigma on vddf
(rhigh 1 x 399/342 um gave about 6 mV: most of the old spread). Drawn interdigitated in one row, A B A B ... A (both centroids on the middle unit)} 440 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -560 0 0 {name=RA2_1 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -590 0 1 {name=l352 sig_type=std_logic lab=rdiv}
C {lab_pin.sym} 1800 -530 0 1 {name=l353 sig_type=std_logic lab=ra2_1}
C {sg13g2_pr/rppd.sym} 1890 -560 0 0 {name=RA2_2 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1890 -590 0 1 {name=l354 sig_type=std_logic lab=ra2_1}
C {lab_pin.sym} 1890 -530 0 1 {name=l355 sig_type=std_logic lab=ra2_2}
C {sg13g2_pr/rppd.sym} 1980 -560 0 0 {name=RA2_3 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -590 0 1 {name=l356 sig_type=std_logic lab=ra2_2}
C {lab_pin.sym} 1980 -530 0 1 {name=l357 sig_type=std_logic lab=ra2_3}
C {sg13g2_pr/rppd.sym} 2070 -560 0 0 {name=RA2_4 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2070 -590 0 1 {name=l358 sig_type=std_logic lab=ra2_3}
C {lab_pin.sym} 2070 -530 0 1 {name=l359 sig_type=std_logic lab=ra2_4}
C {sg13g2_pr/rppd.sym} 2160 -560 0 0 {name=RA2_5 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -590 0 1 {name=l360 sig_type=std_logic lab=ra2_4}
C {lab_pin.sym} 2160 -530 0 1 {name=l361 sig_type=std_logic lab=ra2_5}
C {sg13g2_pr/rppd.sym} 2250 -560 0 0 {name=RA2_6 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 -590 0 1 {name=l362 sig_type=std_logic lab=ra2_5}
C {lab_pin.sym} 2250 -530 0 1 {name=l363 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2200 -560 0 0 {name=RF_1 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -590 0 1 {name=l364 sig_type=std_logic lab=rdiv}
C {lab_pin.sym} 2200 -530 0 1 {name=l365 sig_type=std_logic lab=rf_1}
C {sg13g2_pr/rhigh.sym} 2290 -560 0 0 {name=RF_2 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2290 -590 0 1 {name=l366 sig_type=std_logic lab=rf_1}
C {lab_pin.sym} 2290 -530 0 1 {name=l367 sig_type=std_logic lab=rf_2}
C {sg13g2_pr/rhigh.sym} 2380 -560 0 0 {name=RF_3 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 -590 0 1 {name=l368 sig_type=std_logic lab=rf_2}
C {lab_pin.sym} 2380 -530 0 1 {name=l369 sig_type=std_logic lab=rf_3}
C {sg13g2_pr/rhigh.sym} 2470 -560 0 0 {name=RF_4 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2470 -590 0 1 {name=l370 sig_type=std_logic lab=rf_3}
C {lab_pin.sym} 2470 -530 0 1 {name=l371 sig_type=std_logic lab=rf_4}
C {sg13g2_pr/rhigh.sym} 2560 -560 0 0 {name=RF_5 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 -590 0 1 {name=l372 sig_type=std_logic lab=rf_4}
C {lab_pin.sym} 2560 -530 0 1 {name=l373 sig_type=std_logic lab=rf_5}
C {sg13g2_pr/rhigh.sym} 2650 -560 0 0 {name=RF_6 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2650 -590 0 1 {name=l374 sig_type=std_logic lab=rf_5}
C {lab_pin.sym} 2650 -530 0 1 {name=l375 sig_type=std_logic lab=rf_6}
C {sg13g2_pr/rhigh.sym} 2740 -560 0 0 {name=RF_7 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2740 -590 0 1 {name=l376 sig_type=std_logic lab=rf_6}
C {lab_pin.sym} 2740 -530 0 1 {name=l377 sig_type=std_logic lab=rf_7}
C {sg13g2_pr/rhigh.sym} 2830 -560 0 0 {name=RF_8 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2830 -590 0 1 {name=l378 sig_type=std_logic lab=rf_7}
C {lab_pin.sym} 2830 -530 0 1 {name=l379 sig_type=std_logic lab=rf_8}
C {sg13g2_pr/rhigh.sym} 2920 -560 0 0 {name=RF_9 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2920 -590 0 1 {name=l380 sig_type=std_logic lab=rf_8}
C {lab_pin.sym} 2920 -530 0 1 {name=l381 sig_type=std_logic lab=rf_9}
C {sg13g2_pr/rhigh.sym} 3010 -560 0 0 {name=RF_10 w=1e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3010 -590 0 1 {name=l382 sig_type=std_logic lab=rf_9}
C {lab_pin.sym} 3010 -530 0 1 {name=l383 sig_type=std_logic lab=ref}
T {RF rhigh 1 x 1000 um (1.4 M, 10 series units of 100 um as drawn) into CR: the ref filter's R; it carries no DC, so its mismatch sets nothing} 840 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=CR model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l59 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 -390 0 1 {name=l60 sig_type=std_logic lab=vss}
T {CR 1.5 pF (31.6 um, 1,000 um2) with RF + RA1||RA2 (1.45 M): ref's pole near 75 kHz, as before, so above about
100 kHz the loop holds vddf against a quiet reference; tau 1.5-3 us keeps start-up short} 440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -280 0 0 {name=RB1_1 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -310 0 1 {name=l384 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1800 -250 0 1 {name=l385 sig_type=std_logic lab=rb1_1}
C {sg13g2_pr/rppd.sym} 1890 -280 0 0 {name=RB1_2 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1890 -310 0 1 {name=l386 sig_type=std_logic lab=rb1_1}
C {lab_pin.sym} 1890 -250 0 1 {name=l387 sig_type=std_logic lab=rb1_2}
C {sg13g2_pr/rppd.sym} 1980 -280 0 0 {name=RB1_3 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -310 0 1 {name=l388 sig_type=std_logic lab=rb1_2}
C {lab_pin.sym} 1980 -250 0 1 {name=l389 sig_type=std_logic lab=rb1_3}
C {sg13g2_pr/rppd.sym} 2070 -280 0 0 {name=RB1_4 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2070 -310 0 1 {name=l390 sig_type=std_logic lab=rb1_3}
C {lab_pin.sym} 2070 -250 0 1 {name=l391 sig_type=std_logic lab=rb1_4}
C {sg13g2_pr/rppd.sym} 2160 -280 0 0 {name=RB1_5 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -310 0 1 {name=l392 sig_type=std_logic lab=rb1_4}
C {lab_pin.sym} 2160 -250 0 1 {name=l393 sig_type=std_logic lab=rb1_5}
C {sg13g2_pr/rppd.sym} 2250 -280 0 0 {name=RB1_6 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 -310 0 1 {name=l394 sig_type=std_logic lab=rb1_5}
C {lab_pin.sym} 2250 -250 0 1 {name=l395 sig_type=std_logic lab=ftap}
T {RB1/RB2 rppd 2 x 708 um each (6 + 6 series units of 118 um as drawn, interdigitated A B B A A B B A A B B A): ftap = vddf/2, so drop = vdd/13; 0.7 mV sigma on vddf
(rhigh 1 x 342 gave about 6 mV). The tap stays at 1/2: at 0.6 M2's V_DS runs out at fast (S6)} 440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -140 0 0 {name=RB2_1 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -170 0 1 {name=l396 sig_type=std_logic lab=ftap}
C {lab_pin.sym} 1800 -110 0 1 {name=l397 sig_type=std_logic lab=rb2_1}
C {sg13g2_pr/rppd.sym} 1890 -140 0 0 {name=RB2_2 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1890 -170 0 1 {name=l398 sig_type=std_logic lab=rb2_1}
C {lab_pin.sym} 1890 -110 0 1 {name=l399 sig_type=std_logic lab=rb2_2}
C {sg13g2_pr/rppd.sym} 1980 -140 0 0 {name=RB2_3 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -170 0 1 {name=l400 sig_type=std_logic lab=rb2_2}
C {lab_pin.sym} 1980 -110 0 1 {name=l401 sig_type=std_logic lab=rb2_3}
C {sg13g2_pr/rppd.sym} 2070 -140 0 0 {name=RB2_4 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2070 -170 0 1 {name=l402 sig_type=std_logic lab=rb2_3}
C {lab_pin.sym} 2070 -110 0 1 {name=l403 sig_type=std_logic lab=rb2_4}
C {sg13g2_pr/rppd.sym} 2160 -140 0 0 {name=RB2_5 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -170 0 1 {name=l404 sig_type=std_logic lab=rb2_4}
C {lab_pin.sym} 2160 -110 0 1 {name=l405 sig_type=std_logic lab=rb2_5}
C {sg13g2_pr/rppd.sym} 2250 -140 0 0 {name=RB2_6 w=2e-6 l=118e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 -170 0 1 {name=l406 sig_type=std_logic lab=rb2_5}
C {lab_pin.sym} 2250 -110 0 1 {name=l407 sig_type=std_logic lab=vss}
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
C {sg13g2_pr/cap_cmim.sym} 400 280 0 0 {name=CO model=cap_cmim w=70e-6 l=70e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 250 0 1 {name=l71 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 400 310 0 1 {name=l72 sig_type=std_logic lab=vss}
T {CO 29 pF (4 x 70 um, 19,600 um2) vddf decap: the charge of an overload (2-3 pC with the core's clamp) to <= 100 mV;
at 50 MHz vdd feeds vddf through MP (about 4 mS), so a pF here buys less psr than one in CP (36.7 + 58.7 beat 58.7 + 36.7 by 1.1 dB)} 440 250 0 0 0.2 0.2 {}
