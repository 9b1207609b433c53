* harness: the lines that every Riglume bench shares, included once by each deck, so that the
* package, the photodiode model and the output loads change in one place (plan, section 5).
* The deck itself keeps its stimuli and the device under test:
*   Vsup vsup 0 ...   the supply source ({vdd}), ahead of the package
*   Ipd pdk in ...    the photocurrent, from the cathode (pdk) into the anode (in)
*   xdut ...          tia (or tia_open), with vdd, in, pdk, outp and outn on these nets
* package between the supply source and the IP's supply pin: 1 nH, 0.5 Ohm
Lpkg vsup vpk 1n
Rpkg vpk vdd 0.5
* photodiode (bench model): 0.8 pF from anode to cathode, 1 GOhm of shunt leakage; pad 0.3 pF
Cpd in pdk 0.8p
Rsh in pdk 1g
Cpad in 0 0.3p
* next stage: a comparator input of 150 fF on each output
Clp outp 0 150f
Cln outn 0 150f
