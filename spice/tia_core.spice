* tia_core: the unit that is drawn by script (layout/tia_core.py, `make gds`). Two matched
* front ends (signal and replica), their emitter-follower buffers, and the feedback resistors
* of both (rf_pair, ABBA). Its leaves hold kit devices only; the wiring's capacitance comes
* from the extracted layout (review R15), which signoff simulates in place of this netlist.
* The stage inverts: photocurrent into `in` makes cols and outn fall, so the signal side
* drives outn and the replica outp, and v(outp,outn) rises with light (review R4).
* Ports: in   - signal input (photodiode anode)     fb   - signal R_f end, tied to in by tia
*        inr  - replica input (pd_dummy)             fbr  - replica R_f end, tied to inr by tia
*        outp - replica buffer output                outn - signal buffer output
*        vddf - filtered rail   vcas - cascode bias rail   vbp - PMOS source gate line   vss
.subckt tia_core in fb inr fbr outp outn vddf vcas vbp vss
* signal side
xfes in cols vddf vcas vbp vss fe
xbufs cols outn vcas vss buf
* replica side: same cells, no signal
xfer inr colr vddf vcas vbp vss fe
xbufr colr outp vcas vss buf
* both feedback resistors, common-centroid when drawn
xrf cols fb colr fbr vss rf_pair
.ends tia_core
