v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf: emitter-follower output buffer, one side; drives a 150 fF comparator input.
Collectors on vcas (review R2): V_CE = vcas - out, 0.57-0.71 V over the four corners (op bench, schematic).} -420 -420 0 0 0.25 0.25 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=col}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vcas}
C {iopin.sym} -400 -200 0 0 {name=p4 lab=vss}
T {Four one-emitter instances, 125 uA each: each is a separate mismatch draw (review R1);
gain R_E/(R_E + r_e) about 0.97, and 150 fF at 0.5 mA slews 3 V/ns, ten times the signal's need.} -200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -180 -300 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -160 -330 0 0 {name=l1 lab=vcas}
C {lab_pin.sym} -200 -300 0 0 {name=l2 lab=col}
C {lab_pin.sym} -160 -270 0 0 {name=l3 lab=out}
C {lab_pin.sym} -160 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} -60 -300 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 -330 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} -80 -300 0 0 {name=l6 lab=col}
C {lab_pin.sym} -40 -270 0 0 {name=l7 lab=out}
C {lab_pin.sym} -40 -300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 -300 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 -330 0 0 {name=l9 lab=vcas}
C {lab_pin.sym} 40 -300 0 0 {name=l10 lab=col}
C {lab_pin.sym} 80 -270 0 0 {name=l11 lab=out}
C {lab_pin.sym} 80 -300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 -300 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 -330 0 0 {name=l13 lab=vcas}
C {lab_pin.sym} 160 -300 0 0 {name=l14 lab=col}
C {lab_pin.sym} 200 -270 0 0 {name=l15 lab=out}
C {lab_pin.sym} 200 -300 0 0 {name=l16 lab=vss}
T {RE: 0.5 mA = V_OUT / RE; rppd 1 x 6 um is 1.61 kOhm at tt (1.78 kOhm at fast_wcs); out = col - V_BE, about 0.84 V at tt.} 300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -260 0 0 {name=RE w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -290 0 0 {name=l17 lab=out}
C {lab_pin.sym} 320 -230 0 0 {name=l18 lab=vss}
