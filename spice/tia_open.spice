* tia_open: the whole Riglume IP with its five feedback loops open, for the loop bench.
* Each loop is broken at a pair of ports; tia ties each pair:
*   fb/in      signal front end's R_f return       (tia ties fb to in)
*   fbr/inr    replica front end's R_f return      (tia ties fbr to inr)
*   ftap/fset  supply filter's DC loop             (tia ties fset to ftap)
*   rtap/rset  bias block's V_BE/R reference loop: rtap is node a (MPB and the self-cascode
*              MCA on QA's collector), rset the gates that sense it (M1, which closes the
*              loop; MSO of the start-up branch; MCV)   (tia ties rset to rtap)
*   vfe/vcas   bias block's vcas follower: vfe is the emitters of QF1-8, vcas the rail with
*              the decap CD, the bleed RB and the front ends and buffers   (tia ties vfe to vcas)
* vdd is the supply pin (after the package), pdk the filtered photodiode bias.
.subckt tia_open vdd vss in fb inr fbr ftap fset rtap rset vfe vcas pdk outp outn
xfilt vdd vddf pdk ftap fset vss supply_filter
xbias vddf vcas vbp vss rtap rset vfe bias
xcore in fb inr fbr outp outn vddf vcas vbp vss tia_core
xdum inr pdk vss pd_dummy
.ends tia_open
