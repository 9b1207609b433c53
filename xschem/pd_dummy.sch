v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_dummy: the replica front end's stand-in for the photodiode and its pad, so that the replica's
input pole and its photodiode-bias path match the signal side's (both return to pdk).} -420 -420 0 0 0.25 0.25 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=inr}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=pdk}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vss}
T {C_D: 0.8 pF from inr to pdk, like the photodiode: 24.7 um x 21.5 um of cap_cmim (0.820 pF at 25.3 um in a tt .ac run, scaled).} -200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -180 -260 0 0 {name=CD model=cap_cmim w=21.5e-6 l=24.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -290 0 0 {name=l1 lab=inr}
C {lab_pin.sym} -180 -230 0 0 {name=l2 lab=pdk}
T {C_PAD: 0.3 pF from inr to vss, like the pad.} 60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 -260 0 0 {name=CPAD model=cap_cmim w=13.5e-6 l=14.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -290 0 0 {name=l3 lab=inr}
C {lab_pin.sym} 80 -230 0 0 {name=l4 lab=vss}
