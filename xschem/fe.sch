v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fe: common-collector shunt-feedback front end (one side).
Q1 follower keeps C_pi2 off the input; Q2/Q3 cascode CE/CB of open-loop gain A0 = gm2 R_L, about 16;
R_f (in rf_pair) returns from col to the input, so in = col = V_BE1 + V_BE2 (about 1.64 V at tt).
Collectors of Q1 sit on vcas, a ground-referred rail: V_CE1 = vcas - V_BE2, never vddf (review R2).
MS, a bias-referenced hv PMOS source, carries the cascode's DC current into col; R_L returns col to vcas,
0.1-0.2 V below it, so A0 does not follow vddf (review R6; second review, case 2).
QC, MR, RR: the overload clamp (review R22, S4; doc/blocks/clamp.md), which carries a large photocurrent from in to col.} -420 -620 0 0 0.25 0.25 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=col}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vddf}
C {iopin.sym} -400 -200 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=vss}
T {Q1: four one-emitter instances, 125 uA each: r_bb/4 for input noise (review R9),
four mismatch draws for offset (review R1); never Nx or m.} -200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -180 -300 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -160 -330 0 0 {name=l1 lab=vcas}
C {lab_pin.sym} -200 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} -160 -270 0 0 {name=l3 lab=e1}
C {lab_pin.sym} -160 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} -60 -300 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 -330 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} -80 -300 0 0 {name=l6 lab=in}
C {lab_pin.sym} -40 -270 0 0 {name=l7 lab=e1}
C {lab_pin.sym} -40 -300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 -300 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 -330 0 0 {name=l9 lab=vcas}
C {lab_pin.sym} 40 -300 0 0 {name=l10 lab=in}
C {lab_pin.sym} 80 -270 0 0 {name=l11 lab=e1}
C {lab_pin.sym} 80 -300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 -300 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 -330 0 0 {name=l13 lab=vcas}
C {lab_pin.sym} 160 -300 0 0 {name=l14 lab=in}
C {lab_pin.sym} 200 -270 0 0 {name=l15 lab=e1}
C {lab_pin.sym} 200 -300 0 0 {name=l16 lab=vss}
T {RE1: 0.5 mA for Q1 = V_BE2 / RE1; rppd 1 x 6 um is 1.61 kOhm at tt (1.78 kOhm at fast_wcs);
its current is I_B2-free bias, so Q1's r_e (52 Ohm) is small
against C_in's reactance at 250 MHz.} 300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -260 0 0 {name=RE1 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -290 0 0 {name=l17 lab=e1}
C {lab_pin.sym} 320 -230 0 0 {name=l18 lab=vss}
T {Q2: four one-emitter instances at about 395 uA each (1.6 mA): gm2 = 61 mS,
below the high-injection knee (about 1 mA per emitter) at fast.} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -180 -40 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -160 -70 0 0 {name=l19 lab=x}
C {lab_pin.sym} -200 -40 0 0 {name=l20 lab=e1}
C {lab_pin.sym} -160 -10 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -160 -40 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} -60 -40 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 -70 0 0 {name=l23 lab=x}
C {lab_pin.sym} -80 -40 0 0 {name=l24 lab=e1}
C {lab_pin.sym} -40 -10 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -40 -40 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 -40 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 -70 0 0 {name=l27 lab=x}
C {lab_pin.sym} 40 -40 0 0 {name=l28 lab=e1}
C {lab_pin.sym} 80 -10 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 80 -40 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 -40 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 -70 0 0 {name=l31 lab=x}
C {lab_pin.sym} 160 -40 0 0 {name=l32 lab=e1}
C {lab_pin.sym} 200 -10 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 200 -40 0 0 {name=l34 lab=vss}
T {Q3: common-base cascode, base on vcas: x sits at vcas - V_BE3 (V_CE2 about 0.6 V),
so Q2's C_mu sees no Miller gain. Two instances keep it under 1 mA per emitter.} -200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -180 180 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -160 150 0 0 {name=l35 lab=col}
C {lab_pin.sym} -200 180 0 0 {name=l36 lab=vcas}
C {lab_pin.sym} -160 210 0 0 {name=l37 lab=x}
C {lab_pin.sym} -160 180 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} -60 180 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 150 0 0 {name=l39 lab=col}
C {lab_pin.sym} -80 180 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} -40 210 0 0 {name=l41 lab=x}
C {lab_pin.sym} -40 180 0 0 {name=l42 lab=vss}
T {MS: 19 copies of the bias block's reference unit (w=10u l=1u ng=2 at 100 uA): 1.9 mA,
about 1.6 mA for the cascode and 0.3 mA for R_L at tt (1.60 mA in all at fast_wcs, where the reference runs 16% low). L = 1 um for output resistance and matching;
5 um fingers (junctions as drawn: 20 source, 19 drain strips). V_SD = vddf - col >= 1.0 V at slow against a V_ov of about 0.6 V.} 100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 180 0 0 {name=MS l=1u w=190u ng=38 m=1 model=sg13_hv_pmos spiceprefix=X
as=37.6p ad=36.1p ps=215u pd=204u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 150 0 0 {name=l43 lab=vddf}
C {lab_pin.sym} 100 180 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 140 210 0 0 {name=l45 lab=col}
C {lab_pin.sym} 140 180 0 0 {name=l46 lab=vddf}
T {R_L: A0 = gm2 R_L; rppd about 460 Ohm: A0 about 16 at tt,
and with about 0.2 pF on col its pole stays near 2 GHz. 4 um wide, 6.85 um long (1.71 squares):
the two contact heads are 17.5 Ohm, under 4% of it, so A0 follows the sheet's corner (review R16).} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 180 0 0 {name=RL w=4e-6 l=6.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 150 0 0 {name=l47 lab=col}
C {lab_pin.sym} 320 210 0 0 {name=l48 lab=vcas}
T {OVERLOAD CLAMP (review R22, S4; doc/blocks/clamp.md). QCA, QCB: collector on in, emitter on col, base on vr,
0.27-0.36 V above col in the dark. They stay off for the signal, and conduct once col falls about 0.3 V.
Then the photocurrent runs from in to col and on through Q3 and Q2 to vss, so Q3 and Q1 never saturate and
in rises less than 0.1 V through a 2 mA pulse. There are two one-emitter instances, so that at 2 mA each carries
about 0.9 mA, under the high-injection knee. Off in the dark: V_CE = in - col = 0 and both junctions
about 0.3 V forward, at picoamps. They add about 7 fF of C_bc + C_cs at in. The replica's fe carries
the same devices, so inr matches in.} -420 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -180 560 0 0 {name=QCA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -160 530 0 0 {name=l49 lab=in}
C {lab_pin.sym} -200 560 0 0 {name=l50 lab=vr}
C {lab_pin.sym} -160 590 0 0 {name=l51 lab=col}
C {lab_pin.sym} -160 560 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} -60 560 0 0 {name=QCB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 530 0 0 {name=l53 lab=in}
C {lab_pin.sym} -80 560 0 0 {name=l54 lab=vr}
C {lab_pin.sym} -40 590 0 0 {name=l55 lab=col}
C {lab_pin.sym} -40 560 0 0 {name=l56 lab=vss}
T {MR: one copy of the bias block's reference unit (w=10u l=1u ng=2), gate on vbp, 100 uA into vr.
It is drawn as the two outer fingers of MS's row. The current is V_BE/R in rppd (bias block),
so I_MR x RR tracks V_BE over the corners. V_SD = vddf - vr >= 0.68 V at slow.} 100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 560 0 0 {name=MR l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 530 0 0 {name=l57 lab=vddf}
C {lab_pin.sym} 100 560 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 140 590 0 0 {name=l59 lab=vr}
C {lab_pin.sym} 140 560 0 0 {name=l60 lab=vddf}
T {RR: the clamp's level. vr = vcas + I_MR RR, and vcas = col - 0.13 to 0.17 V, so vr - col = 0.27-0.36 V.
rppd 1 x 18 um (18 sq, about 4.7 kOhm at tt): 2 ns pulses compress at most 0.07 dB at 60 uA and 0.65 dB at
80 uA over the corners. At 2 mA col falls 0.66-0.76 V. With 21 sq the 80 uA pulse compresses 1.16 dB at tt,
and with 15 sq col falls 0.78 V at tt (schematic runs).} 300 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 560 0 0 {name=RR w=1e-6 l=18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 530 0 0 {name=l61 lab=vr}
C {lab_pin.sym} 320 590 0 0 {name=l62 lab=vcas}
