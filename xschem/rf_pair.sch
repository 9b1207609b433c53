v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_pair: the feedback resistors of both front ends, R_f = 4.8 kOhm each, in rppd
(the specification puts R_f near 4.4 kOhm; at 4.33 kOhm the fast corner (bcs rppd, 85 C)
gave 70.7 dBOhm in the ac bench, too thin a margin, so 4.8 kOhm: about 1.6 dB at fast).
Each is four equal segments in series (w = 2 um, l = 9.0 um: 35 Ohm of heads + 1164 Ohm of body each),
so that the drawn core can place them ABBA, common-centroid along the axis between the two front ends.
2 um width: lower 1/f noise and a tighter match than the 0.5 um minimum, at about 6 fF to substrate each.} -420 -520 0 0 0.25 0.25 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=cols}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=fb}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=colr}
C {iopin.sym} -400 -200 0 0 {name=p4 lab=fbr}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} -180 -300 0 0 {name=RS1 w=2e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -330 0 0 {name=l1 lab=cols}
C {lab_pin.sym} -180 -270 0 0 {name=l2 lab=s1}
C {sg13g2_pr/rppd.sym} -60 -300 0 0 {name=RS2 w=2e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -330 0 0 {name=l3 lab=s1}
C {lab_pin.sym} -60 -270 0 0 {name=l4 lab=s2}
C {sg13g2_pr/rppd.sym} 60 -300 0 0 {name=RS3 w=2e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -330 0 0 {name=l5 lab=s2}
C {lab_pin.sym} 60 -270 0 0 {name=l6 lab=s3}
C {sg13g2_pr/rppd.sym} 180 -300 0 0 {name=RS4 w=2e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -330 0 0 {name=l7 lab=s3}
C {lab_pin.sym} 180 -270 0 0 {name=l8 lab=fb}
C {sg13g2_pr/rppd.sym} -180 -100 0 0 {name=RR1 w=2e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 -130 0 0 {name=l9 lab=colr}
C {lab_pin.sym} -180 -70 0 0 {name=l10 lab=r1}
C {sg13g2_pr/rppd.sym} -60 -100 0 0 {name=RR2 w=2e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -130 0 0 {name=l11 lab=r1}
C {lab_pin.sym} -60 -70 0 0 {name=l12 lab=r2}
C {sg13g2_pr/rppd.sym} 60 -100 0 0 {name=RR3 w=2e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -130 0 0 {name=l13 lab=r2}
C {lab_pin.sym} 60 -70 0 0 {name=l14 lab=r3}
C {sg13g2_pr/rppd.sym} 180 -100 0 0 {name=RR4 w=2e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -130 0 0 {name=l15 lab=r3}
C {lab_pin.sym} 180 -70 0 0 {name=l16 lab=fbr}
