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
T {MP pass 12000/0.7, 60 x 200 um (drawn as three groups of 20 fingers between n+ well taps, LU.a;
junctions as drawn: 6 outer source strips of 0.34 um, 27 inner of 0.38, 30 drains of 0.38):
V_ov <= 0.12 V at 6.5 mA (slow), so the 0.22 V drop keeps >= 50 mV; L 0.7 halves g_ds against L 0.5 (0.55-1.3 mS);
drain on the shared strips (less C_db). 60 fingers, not 600: the extraction writes each finger as a device;
gate 2.0 k a finger, contacted at both ends (0.17 k x 0.39 pF: pole near 2.4 GHz, far above the 50 MHz it holds)} -1340 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -560 0 0 {name=MD l=0.7u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X as=28.80p ad=22.80p ps=162.88u pd=122.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -1380 -590 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 -530 0 1 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} -1420 -560 0 0 {name=l7 sig_type=std_logic lab=g}
C {lab_pin.sym} -1380 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MD mirror diode 120/0.7, 6 x 20 um: N = 100 by width (MP's fingers are 200 um; no narrow-width effect at either); 50-70 uA; gate held 1/gm_d from vdd} -1340 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1400 -420 0 0 {name=CG model=cap_cmim w=64.5e-6 l=64.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} -1400 -450 0 1 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} -1400 -390 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {CG 25 pF gate to source (4 x 64.5 um): holds V_SG above the gate pole, C_gd/C_gate about 4%} -1360 -450 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} -500 420 0 0 {name=CX model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 390 0 1 {name=l51 sig_type=std_logic lab=xz}
C {lab_pin.sym} -500 450 0 1 {name=l52 sig_type=std_logic lab=vss}
T {CX 5 pF} -460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 420 0 0 {name=CXH model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 390 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} -100 450 0 1 {name=l54 sig_type=std_logic lab=vss}
T {CXH 0.3 pF: holds x against MC C_gs at HF} -60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=CR model=cap_cmim w=51.6e-6 l=51.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l59 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 -390 0 1 {name=l60 sig_type=std_logic lab=vss}
T {CR 8 pF: ref filter near 75 kHz; the loop rejects vdd above it} 440 -450 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 400 280 0 0 {name=CO model=cap_cmim w=70e-6 l=70e-6 m=13 spiceprefix=X}
C {lab_pin.sym} 400 250 0 1 {name=l71 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 400 310 0 1 {name=l72 sig_type=std_logic lab=vss}
T {CO 95 pF (13 x 70 um) vddf decap: against C_db + C_gd and g_ds} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 420 0 0 {name=CV model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 390 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 450 0 1 {name=l76 sig_type=std_logic lab=vss}
T {CV 5 pF vdd decap} 440 390 0 0 0.2 0.2 {}
T {RA1/RA2 7 + 6 series units of 1 x 57 um, as drawn: ref = vdd 6/13 (ratio only; the units' heads cancel in it)} 1300 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 -700 0 0 {name=RA1_1 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -730 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -670 0 1 {name=l201 sig_type=std_logic lab=ra1_1}
C {sg13g2_pr/rhigh.sym} 1390 -700 0 0 {name=RA1_2 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1390 -730 0 1 {name=l202 sig_type=std_logic lab=ra1_1}
C {lab_pin.sym} 1390 -670 0 1 {name=l203 sig_type=std_logic lab=ra1_2}
C {sg13g2_pr/rhigh.sym} 1480 -700 0 0 {name=RA1_3 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -730 0 1 {name=l204 sig_type=std_logic lab=ra1_2}
C {lab_pin.sym} 1480 -670 0 1 {name=l205 sig_type=std_logic lab=ra1_3}
C {sg13g2_pr/rhigh.sym} 1570 -700 0 0 {name=RA1_4 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1570 -730 0 1 {name=l206 sig_type=std_logic lab=ra1_3}
C {lab_pin.sym} 1570 -670 0 1 {name=l207 sig_type=std_logic lab=ra1_4}
C {sg13g2_pr/rhigh.sym} 1660 -700 0 0 {name=RA1_5 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 -730 0 1 {name=l208 sig_type=std_logic lab=ra1_4}
C {lab_pin.sym} 1660 -670 0 1 {name=l209 sig_type=std_logic lab=ra1_5}
C {sg13g2_pr/rhigh.sym} 1750 -700 0 0 {name=RA1_6 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -730 0 1 {name=l210 sig_type=std_logic lab=ra1_5}
C {lab_pin.sym} 1750 -670 0 1 {name=l211 sig_type=std_logic lab=ra1_6}
C {sg13g2_pr/rhigh.sym} 1840 -700 0 0 {name=RA1_7 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -730 0 1 {name=l212 sig_type=std_logic lab=ra1_6}
C {lab_pin.sym} 1840 -670 0 1 {name=l213 sig_type=std_logic lab=ref}
C {sg13g2_pr/rhigh.sym} 1300 -560 0 0 {name=RA2_1 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -590 0 1 {name=l214 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1300 -530 0 1 {name=l215 sig_type=std_logic lab=ra2_1}
C {sg13g2_pr/rhigh.sym} 1390 -560 0 0 {name=RA2_2 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1390 -590 0 1 {name=l216 sig_type=std_logic lab=ra2_1}
C {lab_pin.sym} 1390 -530 0 1 {name=l217 sig_type=std_logic lab=ra2_2}
C {sg13g2_pr/rhigh.sym} 1480 -560 0 0 {name=RA2_3 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -590 0 1 {name=l218 sig_type=std_logic lab=ra2_2}
C {lab_pin.sym} 1480 -530 0 1 {name=l219 sig_type=std_logic lab=ra2_3}
C {sg13g2_pr/rhigh.sym} 1570 -560 0 0 {name=RA2_4 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1570 -590 0 1 {name=l220 sig_type=std_logic lab=ra2_3}
C {lab_pin.sym} 1570 -530 0 1 {name=l221 sig_type=std_logic lab=ra2_4}
C {sg13g2_pr/rhigh.sym} 1660 -560 0 0 {name=RA2_5 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 -590 0 1 {name=l222 sig_type=std_logic lab=ra2_4}
C {lab_pin.sym} 1660 -530 0 1 {name=l223 sig_type=std_logic lab=ra2_5}
C {sg13g2_pr/rhigh.sym} 1750 -560 0 0 {name=RA2_6 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -590 0 1 {name=l224 sig_type=std_logic lab=ra2_5}
C {lab_pin.sym} 1750 -530 0 1 {name=l225 sig_type=std_logic lab=vss}
T {RB1/RB2 6 + 6 units of 1 x 57 um: ftap = vddf/2, so drop = vdd/13} 1300 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 -420 0 0 {name=RB1_1 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -450 0 1 {name=l226 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 1300 -390 0 1 {name=l227 sig_type=std_logic lab=rb1_1}
C {sg13g2_pr/rhigh.sym} 1390 -420 0 0 {name=RB1_2 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1390 -450 0 1 {name=l228 sig_type=std_logic lab=rb1_1}
C {lab_pin.sym} 1390 -390 0 1 {name=l229 sig_type=std_logic lab=rb1_2}
C {sg13g2_pr/rhigh.sym} 1480 -420 0 0 {name=RB1_3 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -450 0 1 {name=l230 sig_type=std_logic lab=rb1_2}
C {lab_pin.sym} 1480 -390 0 1 {name=l231 sig_type=std_logic lab=rb1_3}
C {sg13g2_pr/rhigh.sym} 1570 -420 0 0 {name=RB1_4 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1570 -450 0 1 {name=l232 sig_type=std_logic lab=rb1_3}
C {lab_pin.sym} 1570 -390 0 1 {name=l233 sig_type=std_logic lab=rb1_4}
C {sg13g2_pr/rhigh.sym} 1660 -420 0 0 {name=RB1_5 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 -450 0 1 {name=l234 sig_type=std_logic lab=rb1_4}
C {lab_pin.sym} 1660 -390 0 1 {name=l235 sig_type=std_logic lab=rb1_5}
C {sg13g2_pr/rhigh.sym} 1750 -420 0 0 {name=RB1_6 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -450 0 1 {name=l236 sig_type=std_logic lab=rb1_5}
C {lab_pin.sym} 1750 -390 0 1 {name=l237 sig_type=std_logic lab=ftap}
C {sg13g2_pr/rhigh.sym} 1300 -280 0 0 {name=RB2_1 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -310 0 1 {name=l238 sig_type=std_logic lab=ftap}
C {lab_pin.sym} 1300 -250 0 1 {name=l239 sig_type=std_logic lab=rb2_1}
C {sg13g2_pr/rhigh.sym} 1390 -280 0 0 {name=RB2_2 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1390 -310 0 1 {name=l240 sig_type=std_logic lab=rb2_1}
C {lab_pin.sym} 1390 -250 0 1 {name=l241 sig_type=std_logic lab=rb2_2}
C {sg13g2_pr/rhigh.sym} 1480 -280 0 0 {name=RB2_3 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -310 0 1 {name=l242 sig_type=std_logic lab=rb2_2}
C {lab_pin.sym} 1480 -250 0 1 {name=l243 sig_type=std_logic lab=rb2_3}
C {sg13g2_pr/rhigh.sym} 1570 -280 0 0 {name=RB2_4 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1570 -310 0 1 {name=l244 sig_type=std_logic lab=rb2_3}
C {lab_pin.sym} 1570 -250 0 1 {name=l245 sig_type=std_logic lab=rb2_4}
C {sg13g2_pr/rhigh.sym} 1660 -280 0 0 {name=RB2_5 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 -310 0 1 {name=l246 sig_type=std_logic lab=rb2_4}
C {lab_pin.sym} 1660 -250 0 1 {name=l247 sig_type=std_logic lab=rb2_5}
C {sg13g2_pr/rhigh.sym} 1750 -280 0 0 {name=RB2_6 w=1e-6 l=57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -310 0 1 {name=l248 sig_type=std_logic lab=rb2_5}
C {lab_pin.sym} 1750 -250 0 1 {name=l249 sig_type=std_logic lab=vss}
T {RB rhigh 8 x 43.75 um in series (350 um, as drawn), 518 k at tt: tail 4.6 uA at tt (2.9-7.8 over the corners)} 1300 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 -140 0 0 {name=RB_1 w=1e-6 l=43.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -170 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -110 0 1 {name=l251 sig_type=std_logic lab=rb_1}
C {sg13g2_pr/rhigh.sym} 1390 -140 0 0 {name=RB_2 w=1e-6 l=43.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1390 -170 0 1 {name=l252 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 1390 -110 0 1 {name=l253 sig_type=std_logic lab=rb_2}
C {sg13g2_pr/rhigh.sym} 1480 -140 0 0 {name=RB_3 w=1e-6 l=43.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -170 0 1 {name=l254 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 1480 -110 0 1 {name=l255 sig_type=std_logic lab=rb_3}
C {sg13g2_pr/rhigh.sym} 1570 -140 0 0 {name=RB_4 w=1e-6 l=43.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1570 -170 0 1 {name=l256 sig_type=std_logic lab=rb_3}
C {lab_pin.sym} 1570 -110 0 1 {name=l257 sig_type=std_logic lab=rb_4}
C {sg13g2_pr/rhigh.sym} 1660 -140 0 0 {name=RB_5 w=1e-6 l=43.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 -170 0 1 {name=l258 sig_type=std_logic lab=rb_4}
C {lab_pin.sym} 1660 -110 0 1 {name=l259 sig_type=std_logic lab=rb_5}
C {sg13g2_pr/rhigh.sym} 1750 -140 0 0 {name=RB_6 w=1e-6 l=43.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -170 0 1 {name=l260 sig_type=std_logic lab=rb_5}
C {lab_pin.sym} 1750 -110 0 1 {name=l261 sig_type=std_logic lab=rb_6}
C {sg13g2_pr/rhigh.sym} 1840 -140 0 0 {name=RB_7 w=1e-6 l=43.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -170 0 1 {name=l262 sig_type=std_logic lab=rb_6}
C {lab_pin.sym} 1840 -110 0 1 {name=l263 sig_type=std_logic lab=rb_7}
C {sg13g2_pr/rhigh.sym} 1930 -140 0 0 {name=RB_8 w=1e-6 l=43.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1930 -170 0 1 {name=l264 sig_type=std_logic lab=rb_7}
C {lab_pin.sym} 1930 -110 0 1 {name=l265 sig_type=std_logic lab=nb}
T {RK 10 x 60 um in series (600 um, as drawn), 155 k from vdd: N/RK about pass g_ds, cancels its vdd feed below the gate pole} 1300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RK_1 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=l267 sig_type=std_logic lab=rk_1}
C {sg13g2_pr/rppd.sym} 1390 0 0 0 {name=RK_2 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1390 -30 0 1 {name=l268 sig_type=std_logic lab=rk_1}
C {lab_pin.sym} 1390 30 0 1 {name=l269 sig_type=std_logic lab=rk_2}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=RK_3 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -30 0 1 {name=l270 sig_type=std_logic lab=rk_2}
C {lab_pin.sym} 1480 30 0 1 {name=l271 sig_type=std_logic lab=rk_3}
C {sg13g2_pr/rppd.sym} 1570 0 0 0 {name=RK_4 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1570 -30 0 1 {name=l272 sig_type=std_logic lab=rk_3}
C {lab_pin.sym} 1570 30 0 1 {name=l273 sig_type=std_logic lab=rk_4}
C {sg13g2_pr/rppd.sym} 1660 0 0 0 {name=RK_5 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 -30 0 1 {name=l274 sig_type=std_logic lab=rk_4}
C {lab_pin.sym} 1660 30 0 1 {name=l275 sig_type=std_logic lab=rk_5}
C {sg13g2_pr/rppd.sym} 1750 0 0 0 {name=RK_6 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -30 0 1 {name=l276 sig_type=std_logic lab=rk_5}
C {lab_pin.sym} 1750 30 0 1 {name=l277 sig_type=std_logic lab=rk_6}
C {sg13g2_pr/rppd.sym} 1840 0 0 0 {name=RK_7 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -30 0 1 {name=l278 sig_type=std_logic lab=rk_6}
C {lab_pin.sym} 1840 30 0 1 {name=l279 sig_type=std_logic lab=rk_7}
C {sg13g2_pr/rppd.sym} 1930 0 0 0 {name=RK_8 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1930 -30 0 1 {name=l280 sig_type=std_logic lab=rk_7}
C {lab_pin.sym} 1930 30 0 1 {name=l281 sig_type=std_logic lab=rk_8}
C {sg13g2_pr/rppd.sym} 2020 0 0 0 {name=RK_9 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l282 sig_type=std_logic lab=rk_8}
C {lab_pin.sym} 2020 30 0 1 {name=l283 sig_type=std_logic lab=rk_9}
C {sg13g2_pr/rppd.sym} 2110 0 0 0 {name=RK_10 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2110 -30 0 1 {name=l284 sig_type=std_logic lab=rk_9}
C {lab_pin.sym} 2110 30 0 1 {name=l285 sig_type=std_logic lab=sc}
T {RZ 2 x 40 um in series (80 um, as drawn), 21 k with CX 5 pF: PI zero near 1.5 MHz, crossover 2-3 MHz} 1300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 140 0 0 {name=RZ_1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 110 0 1 {name=l286 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 170 0 1 {name=l287 sig_type=std_logic lab=rz_1}
C {sg13g2_pr/rppd.sym} 1390 140 0 0 {name=RZ_2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1390 110 0 1 {name=l288 sig_type=std_logic lab=rz_1}
C {lab_pin.sym} 1390 170 0 1 {name=l289 sig_type=std_logic lab=xz}
