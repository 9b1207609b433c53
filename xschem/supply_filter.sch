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
C {sg13g2_pr/cap_cmim.sym} -1400 -420 0 0 {name=CG model=cap_cmim w=64.5e-6 l=64.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} -1400 -450 0 1 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} -1400 -390 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {CG 25 pF gate to source (4 x 64.5 um): holds V_SG above the gate pole, C_gd/C_gate about 4%} -1360 -450 0 0 0.2 0.2 {}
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
T {CK 3.5 pF: neutralizes the pass C_gd (about 2 pF)
through MC; larger over-compensates at slow} -1360 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -700 0 0 {name=M1 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.40p ad=1.90p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -730 0 1 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} -480 -670 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} -520 -700 0 0 {name=l25 sig_type=std_logic lab=ref}
C {lab_pin.sym} -480 -700 0 1 {name=l26 sig_type=std_logic lab=vss}
T {M1/M2 10/2 weak inversion, low offset; ref on the mirror side so x rises when vddf falls} -440 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -560 0 0 {name=M2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.40p ad=1.90p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -590 0 1 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} -480 -530 0 1 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} -520 -560 0 0 {name=l29 sig_type=std_logic lab=fset}
C {lab_pin.sym} -480 -560 0 1 {name=l30 sig_type=std_logic lab=vss}
T {M2: fset, the driven side of the loop break} -440 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -420 0 0 {name=M3 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -450 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -390 0 1 {name=l32 sig_type=std_logic lab=d1}
C {lab_pin.sym} -520 -420 0 0 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} -480 -420 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {M3/M4 4/2 mirror load} -440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -280 0 0 {name=M4 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -480 -310 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -250 0 1 {name=l36 sig_type=std_logic lab=x}
C {lab_pin.sym} -520 -280 0 0 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} -480 -280 0 1 {name=l38 sig_type=std_logic lab=vdd}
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
T {CX 5 pF} -460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 420 0 0 {name=CXH model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 390 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} -100 450 0 1 {name=l54 sig_type=std_logic lab=vss}
T {CXH 0.3 pF: holds x against MC C_gs at HF} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -700 0 0 {name=RA1 w=1e-6 l=399e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -730 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -670 0 1 {name=l56 sig_type=std_logic lab=ref}
T {RA1/RA2 7 + 6 units of 1 x 57 um: ref = vdd 6/13 (ratio only)} 440 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -560 0 0 {name=RA2 w=1e-6 l=342e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -590 0 1 {name=l57 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 -530 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=CR model=cap_cmim w=51.6e-6 l=51.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l59 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 -390 0 1 {name=l60 sig_type=std_logic lab=vss}
T {CR 8 pF: ref filter near 75 kHz; the loop rejects vdd above it} 440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -280 0 0 {name=RB1 w=1e-6 l=342e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -310 0 1 {name=l61 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 400 -250 0 1 {name=l62 sig_type=std_logic lab=ftap}
T {RB1/RB2 6 + 6 units: ftap = vddf/2, so drop = vdd/13} 440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -140 0 0 {name=RB2 w=1e-6 l=342e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -170 0 1 {name=l63 sig_type=std_logic lab=ftap}
C {lab_pin.sym} 400 -110 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -280 0 0 {name=CF model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -310 0 1 {name=l65 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 800 -250 0 1 {name=l66 sig_type=std_logic lab=ftap}
T {CF 0.5 pF lead across RB1} 840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RP w=4e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l67 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 400 30 0 1 {name=l68 sig_type=std_logic lab=pdk}
T {RP rppd 4 x 5 um, 0.34 k (heads 5%): the photodiode's DC current drops 34 mV per 100 uA,
so its reverse bias moves < 0.1 V to 100 uA (R14; 8.1 k dropped 0.81 V)} 440 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 140 0 0 {name=CP model=cap_cmim w=70e-6 l=70e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 400 110 0 1 {name=l69 sig_type=std_logic lab=pdk}
C {lab_pin.sym} 400 170 0 1 {name=l70 sig_type=std_logic lab=vss}
T {CP 88 pF (12 x 70 um): holds the 4 pC of a 2 mA, 2 ns pulse to a 0.1 V dip; RP x CP = 30 ns,
as the old 8.1 k x (2.5 pF + 1.6 pF of photodiode and dummy), so pdk/vdd and psr stay as they were} 440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 140 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 110 0 1 {name=l77 sig_type=std_logic lab=pdk}
C {lab_pin.sym} 800 170 0 1 {name=l78 sig_type=std_logic lab=vss}
T {pdk wire} 840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 280 0 0 {name=CO model=cap_cmim w=70e-6 l=70e-6 m=13 spiceprefix=X}
C {lab_pin.sym} 400 250 0 1 {name=l71 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 400 310 0 1 {name=l72 sig_type=std_logic lab=vss}
T {CO 95 pF (13 x 70 um) vddf decap: against C_db + C_gd and g_ds} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 280 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l73 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 800 310 0 1 {name=l74 sig_type=std_logic lab=vss}
T {vddf wire} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 420 0 0 {name=CV model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 390 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 450 0 1 {name=l76 sig_type=std_logic lab=vss}
T {CV 5 pF vdd decap} 440 390 0 0 0.2 0.2 {}
