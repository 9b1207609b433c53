* em: the branch currents that the drawn straps and via arrays carry, at the operating point,
* for the current-density table (riglume/em.py, doc/em.md; review R20).
*   ipd   the DC photocurrent (parameter; `make em` runs it at 0 and 100u at every corner)
* Each figure is the current, in A, through the straps marked with its name in the drawn
* blocks (layout/kitdraw.py: text "em NAME LAYER CURRENT" on 63/0); where one routine draws a
* strap for several devices, the figure is the largest of them, both sides included. A strap
* that gathers several devices' currents (a track, a port) is given the whole sum, so every
* figure bounds the current in every piece of its strap.
* The core's figures are below; the other blocks' (bias, supply_filter: xfilt) come from their layout
* scripts' marks (make em).
* Currents come from the schematic (`signoff sim ... --schematic`): the sign-off extracts
* capacitance only, so the extracted netlists carry the same DC currents, and the schematic's
* device names are the ones that a probe can reach.
* The deck places the IP's four blocks itself, wired as spice/tia_open.spice wires them with
* the loops closed, as benches/op.sp does (tests/test_op_wiring.py).
.include $ROOT/benches/harness.sp
.param ipd=0

Vsup vsup 0 {vdd}
Ipd pdk in dc {ipd}
* tia_open's four blocks, the loops closed
xfilt vdd vddf pdk ftap ftap 0 supply_filter
xbias vddf vcas vbp 0 rtap rtap vcas bias
xcore in in inr inr outp outn vddf vcas vbp 0 tia_core
xdum inr pdk 0 pd_dummy

.control
op
* ---- tia_core (layout/tia_core.py): both front ends (xfes signal, xfer replica), both buffers
let q1c = vector(8)
let q1e = vector(8)
let q2c = vector(8)
let q2e = vector(8)
let q3c = vector(4)
let q3e = vector(4)
let bc = vector(8)
let be = vector(8)
* index 0-3 the signal side's devices a-d (0-1 for Q3), then the replica's
let q1c[0] = @q.xcore.xfes.xq1a.qnpn13g2[ic]
let q1e[0] = q1c[0] + @q.xcore.xfes.xq1a.qnpn13g2[ib]
let q1c[1] = @q.xcore.xfes.xq1b.qnpn13g2[ic]
let q1e[1] = q1c[1] + @q.xcore.xfes.xq1b.qnpn13g2[ib]
let q1c[2] = @q.xcore.xfes.xq1c.qnpn13g2[ic]
let q1e[2] = q1c[2] + @q.xcore.xfes.xq1c.qnpn13g2[ib]
let q1c[3] = @q.xcore.xfes.xq1d.qnpn13g2[ic]
let q1e[3] = q1c[3] + @q.xcore.xfes.xq1d.qnpn13g2[ib]
let q1c[4] = @q.xcore.xfer.xq1a.qnpn13g2[ic]
let q1e[4] = q1c[4] + @q.xcore.xfer.xq1a.qnpn13g2[ib]
let q1c[5] = @q.xcore.xfer.xq1b.qnpn13g2[ic]
let q1e[5] = q1c[5] + @q.xcore.xfer.xq1b.qnpn13g2[ib]
let q1c[6] = @q.xcore.xfer.xq1c.qnpn13g2[ic]
let q1e[6] = q1c[6] + @q.xcore.xfer.xq1c.qnpn13g2[ib]
let q1c[7] = @q.xcore.xfer.xq1d.qnpn13g2[ic]
let q1e[7] = q1c[7] + @q.xcore.xfer.xq1d.qnpn13g2[ib]
let q2c[0] = @q.xcore.xfes.xq2a.qnpn13g2[ic]
let q2e[0] = q2c[0] + @q.xcore.xfes.xq2a.qnpn13g2[ib]
let q2c[1] = @q.xcore.xfes.xq2b.qnpn13g2[ic]
let q2e[1] = q2c[1] + @q.xcore.xfes.xq2b.qnpn13g2[ib]
let q2c[2] = @q.xcore.xfes.xq2c.qnpn13g2[ic]
let q2e[2] = q2c[2] + @q.xcore.xfes.xq2c.qnpn13g2[ib]
let q2c[3] = @q.xcore.xfes.xq2d.qnpn13g2[ic]
let q2e[3] = q2c[3] + @q.xcore.xfes.xq2d.qnpn13g2[ib]
let q2c[4] = @q.xcore.xfer.xq2a.qnpn13g2[ic]
let q2e[4] = q2c[4] + @q.xcore.xfer.xq2a.qnpn13g2[ib]
let q2c[5] = @q.xcore.xfer.xq2b.qnpn13g2[ic]
let q2e[5] = q2c[5] + @q.xcore.xfer.xq2b.qnpn13g2[ib]
let q2c[6] = @q.xcore.xfer.xq2c.qnpn13g2[ic]
let q2e[6] = q2c[6] + @q.xcore.xfer.xq2c.qnpn13g2[ib]
let q2c[7] = @q.xcore.xfer.xq2d.qnpn13g2[ic]
let q2e[7] = q2c[7] + @q.xcore.xfer.xq2d.qnpn13g2[ib]
let q3c[0] = @q.xcore.xfes.xq3a.qnpn13g2[ic]
let q3e[0] = q3c[0] + @q.xcore.xfes.xq3a.qnpn13g2[ib]
let q3c[1] = @q.xcore.xfes.xq3b.qnpn13g2[ic]
let q3e[1] = q3c[1] + @q.xcore.xfes.xq3b.qnpn13g2[ib]
let q3c[2] = @q.xcore.xfer.xq3a.qnpn13g2[ic]
let q3e[2] = q3c[2] + @q.xcore.xfer.xq3a.qnpn13g2[ib]
let q3c[3] = @q.xcore.xfer.xq3b.qnpn13g2[ic]
let q3e[3] = q3c[3] + @q.xcore.xfer.xq3b.qnpn13g2[ib]
let bc[0] = @q.xcore.xbufs.xqa.qnpn13g2[ic]
let be[0] = bc[0] + @q.xcore.xbufs.xqa.qnpn13g2[ib]
let bc[1] = @q.xcore.xbufs.xqb.qnpn13g2[ic]
let be[1] = bc[1] + @q.xcore.xbufs.xqb.qnpn13g2[ib]
let bc[2] = @q.xcore.xbufs.xqc.qnpn13g2[ic]
let be[2] = bc[2] + @q.xcore.xbufs.xqc.qnpn13g2[ib]
let bc[3] = @q.xcore.xbufs.xqd.qnpn13g2[ic]
let be[3] = bc[3] + @q.xcore.xbufs.xqd.qnpn13g2[ib]
let bc[4] = @q.xcore.xbufr.xqa.qnpn13g2[ic]
let be[4] = bc[4] + @q.xcore.xbufr.xqa.qnpn13g2[ib]
let bc[5] = @q.xcore.xbufr.xqb.qnpn13g2[ic]
let be[5] = bc[5] + @q.xcore.xbufr.xqb.qnpn13g2[ib]
let bc[6] = @q.xcore.xbufr.xqc.qnpn13g2[ic]
let be[6] = bc[6] + @q.xcore.xbufr.xqc.qnpn13g2[ib]
let bc[7] = @q.xcore.xbufr.xqd.qnpn13g2[ic]
let be[7] = bc[7] + @q.xcore.xbufr.xqd.qnpn13g2[ib]
* the overload clamp (fe QCA, QCB; MR, RR): index 0-1 the signal side's, 2-3 the replica's
let qcc = vector(4)
let qce = vector(4)
let qcc[0] = @q.xcore.xfes.xqca.qnpn13g2[ic]
let qce[0] = qcc[0] + @q.xcore.xfes.xqca.qnpn13g2[ib]
let qcc[1] = @q.xcore.xfes.xqcb.qnpn13g2[ic]
let qce[1] = qcc[1] + @q.xcore.xfes.xqcb.qnpn13g2[ib]
let qcc[2] = @q.xcore.xfer.xqca.qnpn13g2[ic]
let qce[2] = qcc[2] + @q.xcore.xfer.xqca.qnpn13g2[ib]
let qcc[3] = @q.xcore.xfer.xqcb.qnpn13g2[ic]
let qce[3] = qcc[3] + @q.xcore.xfer.xqcb.qnpn13g2[ib]
let mr_s = abs(@n.xcore.xfes.xmr.nsg13_hv_pmos[ids])
let mr_r = abs(@n.xcore.xfer.xmr.nsg13_hv_pmos[ids])
* per side: s = signal (xfes, xbufs), r = replica (xfer, xbufr)
let ms_s = abs(@n.xcore.xfes.xms.nsg13_hv_pmos[ids])
let ms_r = abs(@n.xcore.xfer.xms.nsg13_hv_pmos[ids])
let q1b_s = @q.xcore.xfes.xq1a.qnpn13g2[ib] + @q.xcore.xfes.xq1b.qnpn13g2[ib] + @q.xcore.xfes.xq1c.qnpn13g2[ib] + @q.xcore.xfes.xq1d.qnpn13g2[ib]
let q1b_r = @q.xcore.xfer.xq1a.qnpn13g2[ib] + @q.xcore.xfer.xq1b.qnpn13g2[ib] + @q.xcore.xfer.xq1c.qnpn13g2[ib] + @q.xcore.xfer.xq1d.qnpn13g2[ib]
let q3b_s = @q.xcore.xfes.xq3a.qnpn13g2[ib] + @q.xcore.xfes.xq3b.qnpn13g2[ib]
let q3b_r = @q.xcore.xfer.xq3a.qnpn13g2[ib] + @q.xcore.xfer.xq3b.qnpn13g2[ib]
let bb_s = @q.xcore.xbufs.xqa.qnpn13g2[ib] + @q.xcore.xbufs.xqb.qnpn13g2[ib] + @q.xcore.xbufs.xqc.qnpn13g2[ib] + @q.xcore.xbufs.xqd.qnpn13g2[ib]
let bb_r = @q.xcore.xbufr.xqa.qnpn13g2[ib] + @q.xcore.xbufr.xqb.qnpn13g2[ib] + @q.xcore.xbufr.xqc.qnpn13g2[ib] + @q.xcore.xbufr.xqd.qnpn13g2[ib]
* R_f carries the photocurrent less Q1's base currents and the clamp's collector currents from in
* to col (the replica: its bases' only)
let rf_s = @ipd[dc] - q1b_s - qcc[0] - qcc[1]
let rf_r = 0 - q1b_r - qcc[2] - qcc[3]
* KCL at col: source + R_f + R_L (from vcas) + clamp emitters = Q3 collectors + buffer bases
let rl_s = q3c[0] + q3c[1] + bb_s - ms_s - rf_s - qce[0] - qce[1]
let rl_r = q3c[2] + q3c[3] + bb_r - ms_r - rf_r - qce[2] - qce[3]
let core_q1_c = vecmax(abs(q1c))
let core_q1_e = vecmax(abs(q1e))
let core_q2_c = vecmax(abs(q2c))
let core_q2_e = vecmax(abs(q2e))
let core_q3_c = vecmax(abs(q3c))
let core_q3_e = vecmax(abs(q3e))
let core_buf_c = vecmax(abs(bc))
let core_buf_e = vecmax(abs(be))
* RE1 and the e1 track: a side's four Q1 emitters; the buffer's RE and out track: its four emitters
let core_e1 = max(abs(q1e[0] + q1e[1] + q1e[2] + q1e[3]), abs(q1e[4] + q1e[5] + q1e[6] + q1e[7]))
let core_out = max(abs(be[0] + be[1] + be[2] + be[3]), abs(be[4] + be[5] + be[6] + be[7]))
* the x track: a side's two Q3 emitters into its four Q2 collectors
let core_x = max(abs(q3e[0] + q3e[1]), abs(q3e[2] + q3e[3]))
let core_rl = max(abs(rl_s), abs(rl_r))
* the clamp: a collector strap; the emitter bar and its cuts to the col lane carry a side's two
* emitters; MR's drain, the vr line and RR's heads carry MR's current
let core_qc_c = vecmax(abs(qcc))
let core_qc = max(abs(qce[0] + qce[1]), abs(qce[2] + qce[3]))
let core_mr = max(mr_s, mr_r)
let core_ms = max(ms_s, ms_r)
* one drain or source strip of the source's 38 fingers serves two fingers
let core_ms_strip = core_ms / 19
* the col track: every current into col, whichever way R_L's flows
let core_col = max(ms_s + abs(rl_s) + abs(rf_s) + abs(qce[0] + qce[1]), ms_r + abs(rl_r) + abs(rf_r) + abs(qce[2] + qce[3]))
* vcas: the Q1 collectors, the Q3 bases and R_L on vcas.2, the buffer collectors on vcas.t
let vc2_s = q1c[0] + q1c[1] + q1c[2] + q1c[3] + q3b_s + rl_s
let vc2_r = q1c[4] + q1c[5] + q1c[6] + q1c[7] + q3b_r + rl_r
let vct_s = bc[0] + bc[1] + bc[2] + bc[3]
let vct_r = bc[4] + bc[5] + bc[6] + bc[7]
* both vcas tracks and lanes are given the whole port current
let core_vcas = abs(vc2_s + vc2_r + vct_s + vct_r)
let core_vddf = ms_s + ms_r + mr_s + mr_r
* vss: everything that enters the core leaves by vss (vddf, vcas, and the photocurrent by in)
let core_vss = core_vddf + vc2_s + vc2_r + vct_s + vct_r + @ipd[dc]
print core_q1_c core_q1_e core_q2_c core_q2_e core_q3_c core_q3_e core_buf_c core_buf_e
print core_e1 core_out core_x core_rl core_ms core_ms_strip core_col
print core_vcas core_vddf core_vss
print core_qc_c core_qc core_mr
* ---- the other drawn blocks: each layout script lists its marks with the ngspice expression of
* their currents (-rd emlist=...); `make em` turns the lists into these lines (riglume.em figures)
.include $ROOT/build/em/figures.inc
.endc
.end
