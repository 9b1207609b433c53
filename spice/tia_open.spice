* tia_open: the whole Riglume IP with its three feedback loops open, for the loop bench.
*   fb/in    signal front end's R_f return      (tia ties fb to in)
*   fbr/inr  replica front end's R_f return     (tia ties fbr to inr)
*   ftap/fset supply filter's DC loop           (tia ties fset to ftap)
* vdd is the supply pin (after the package), pdk the filtered photodiode bias.
.subckt tia_open vdd vss in fb inr fbr ftap fset pdk outp outn
xfilt vdd vddf pdk ftap fset vss supply_filter
xbias vddf vcas vbp vss bias
xcore in fb inr fbr outp outn vddf vcas vbp vss tia_core
xdum inr pdk vss pd_dummy
.ends tia_open
