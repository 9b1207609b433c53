* ac: differential transimpedance of the Riglume TIA, v(outp,outn) per ampere of photocurrent
* Figures (riglume.measure ac): zt_dbohm at 10 MHz, bw_mhz (-3 dB from it), peaking_db.
.include $ROOT/spice/tia.spice

* supply {vdd} through the package: 1 nH, 0.5 Ohm
Vsup vsup 0 {vdd}
Lpkg vsup vpk 1n
Rpkg vpk vdd 0.5
* photodiode (bench model): photocurrent from cathode (pdk) into anode (in), 0.8 pF,
* 1 GOhm of shunt leakage; pad 0.3 pF to ground
Ipd pdk in dc 0 ac 1
Cpd in pdk 0.8p
Rsh in pdk 1g
Cpad in 0 0.3p
xdut vdd 0 in pdk outp outn tia
* next stage: a comparator input on each output
Clp outp 0 150f
Cln outn 0 150f

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 10g
let zmag = mag(v(outp,outn))
let zph = ph(v(outp,outn))
wrdata ac.txt zmag zph
.endc
.end
