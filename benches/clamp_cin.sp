* clamp_cin: the capacitance that the overload clamp's two devices (fe QCA, QCB) add at the input,
* at the operating point. The whole IP runs to its dark operating point (the configuration's
* own). Then a copy of the two devices stands apart, with collector, base and emitter held at
* that point's v(in), v(vr) and v(col) of the signal side. An AC source on the copy's collector
* gives C = |Im(I)| / (2 pi f), the devices' C_bc + C_cs + C_ce as in sees them. Their base (vr)
* and emitter (col) are AC ground here. The base is quiet, and col moves against in, but a
* VBIC device has no collector-emitter capacitance. It prints
*   qc_cin_ff    the two devices' capacitance at in, fF, at 100 MHz
*   qc_ic_pa     their collector current in the dark, pA (positive into the collector)
*   clamp_v      v(vr) - v(col): how far the clamp's base sits above col in the dark
* Run on the schematic (`signoff sim datasheet/datasheet.toml clamp_cin --schematic`): the
* extraction has no node vr. The wiring's share at in comes from the extracted netlist
* (doc/blocks/clamp.md).
.include $ROOT/spice/tia.spice
.include $ROOT/benches/harness.sp
.option method=gear

Vsup vsup 0 {vdd}
Ipd pdk in dc 0
xdut vdd 0 in pdk outp outn tia
* the copy
Vtc tc 0 dc 1.6 ac 1
Vtb tb 0 dc 1.9
Vte te 0 dc 1.6
xtca tc tb te 0 npn13G2 Nx=1
xtcb tc tb te 0 npn13G2 Nx=1

.control
op
let b_in = v(in)
let b_vr = v(xdut.xopen.xcore.xfes.vr)
let b_col = v(xdut.xopen.xcore.cols)
let clamp_v = b_vr - b_col
* each figure printed while its analysis is the current plot
print clamp_v
alter vtc dc = $&b_in
alter vtb dc = $&b_vr
alter vte dc = $&b_col
op
let qc_ic_pa = -1e12 * i(vtc)
print qc_ic_pa
ac lin 1 100meg 100meg
* one frequency point: ngspice takes the vectors as scalars, which cannot be indexed
let cin = abs(imag(i(vtc))) / (2 * pi * real(frequency))
let qc_cin_ff = 1e15 * cin
print qc_cin_ff
.endc
.end
