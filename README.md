# Riglume: photodiode transimpedance front end on IHP SG13G2

Riglume is a photodiode transimpedance amplifier (TIA) for time-of-flight ranging chips, on IHP
SG13G2. It gives 70 dBOhm and 250 MHz into a 0.8 pF photodiode with a pseudo-differential
output, from a 3.3 V rail shared with logic. Its technique is the common-collector shunt-feedback
front end: an npn13G2 emitter follower holds the gain device's C_pi away from the input and
drives a cascode CE/CB stage; R_f returns from the cascode collector to the input. A matched
replica front end, loaded with a cap_cmim dummy of the photodiode and pad, gives the second
output, so that supply, bias and temperature move both sides alike. An hv PMOS
capacitance-multiplier filter feeds the IP from the shared rail.

```
 VDD (3.0-3.6 V) --1 nH--0.5 Ohm--> vdd --[supply_filter: hv PMOS pass, loop to vdd/13]--> vddf --RC--> pdk
                                                          |
                                 [bias: V_BE/R reference -> vbp; 3-diode chain + npn follower -> vcas]
                                                          |
  photodiode (bench): Ipd pdk->in, 0.8 pF in-pdk, pad 0.3 pF in-vss
  in  --> fe: Q1 (4x CC) -> Q2 (4x CE) / Q3 (2x CB, base vcas) -> cols --> buf (4x EF) --> outn  150 fF
   ^-------------------------- R_f 4.8 kOhm (rf_pair, 4 segments a side) <-- cols
  inr --> fe (replica, no signal) ------------------------------> colr --> buf ----------> outp  150 fF
   ^-------------------------- R_f <-- colr;     pd_dummy: cap_cmim 0.8 pF inr-pdk + 0.3 pF inr-vss
  fe: hv PMOS source (gate vbp) into col; R_L from col to vcas, 0.13-0.16 V below it; Q1 collector on vcas
```

The stage inverts, so the signal side drives outn and the replica outp: v(outp,outn) rises
with light, and every figure is taken on it.

## Results

Every figure below is from the **schematic** (xschem leaves netlisted from source, hand-written
SPICE above them, kit models; no layout is drawn yet), made by the run
`signoff run signoff/tia.toml` of 2026-12-22 (the run `make check` makes; its table is
build/signoff/tia/spec/table.md). "Typical" is the tt corner (3.3 V, 27 C); the corners are tt,
slow (ss, wcs, 3.0 V, -20 C) and fast (ff, bcs, 3.6 V, 85 C); mismatch rows take 30 fixed-seed
samples at each corner.

| row | limit | typical | worst (where) | corners met | bench |
|---|---|---|---|---|---|
| zt: differential transimpedance | >= 70 dBOhm | 72.70 | 71.55 (fast) | tt, slow, fast | ac |
| bw: -3 dB bandwidth | >= 250 MHz | 540.0 | 500.4 (fast) | tt, slow, fast | ac |
| noise: input noise, 1-250 MHz, replica included | <= 85 nA | 55.8 | 62.1 (fast) | tt, slow, fast | noise |
| psr: supply rejection, 100 kHz-50 MHz | >= 35 dB | 103.8 | 53.4 (fast) | tt, slow, fast | psr |
| psr_mismatch: worst of 30 samples | >= 35 dB | 63.1 (tt samples) | 52.3 (fast, sample 21) | tt, slow, fast | psr |
| overshoot, 20 uA 2 ns pulse | <= 15 % | 0.0 | 0.70 (slow) | tt, slow, fast | pulse |
| tail, 5 ns after the falling edge | <= 2 % | 0.016 | 0.125 (fast) | tt, slow, fast | pulse |
| offset: worst of 30 samples | <= 20 mV | 9.75 (tt samples) | 10.34 (fast, sample 18) | tt, slow, fast | offset |
| power, idle after start-up | <= 24 mW | 20.09 | (tt only) | tt | function |
| a0: open-loop gain at 1 MHz, each side | >= 11 | 16.17 | 13.72 (fast) | tt, slow, fast | loop |
| vce: largest HBT V_CE | <= 1.5 V | 1.011 | 1.268 (fast) | tt, slow, fast | op |
| filter_drop: vdd - vddf | <= 0.3 V | 0.244 | 0.261 (fast) | tt, slow, fast | op |
| function_tt: whole circuit from a supply ramp, pulse peak | >= 56.9 mV | 88.1 | (tt only) | tt | function |
| function: the same at every corner | >= 56.9 mV | 88.1 | 77.0 (fast) | tt, slow, fast | function |
| phase_margin: both front ends, supply filter | >= 45 deg | 84.5 / 84.5 / 66.6 | 63.7 (fast, filter) | tt, slow, fast | loop |
| startup: ramp end to settled (vddf, vcas, outputs) | <= 100 us | 9.37 | 15.27 (slow) | tt, slow, fast | function |
| model_bw: model bandwidth against transistors | <= 10 % | not built | | none | (model, pending) |
| bw_stretch (stretch) | >= 350 MHz | 540.0 | 500.4 (fast) | tt, slow, fast | ac |
| sensitivity (stretch) | <= -30 dBm | not built | | none | (model, pending) |
| vce_min (project row): smallest HBT V_CE | >= 0.3 V | 0.627 | 0.328 (slow) | tt, slow, fast | op |
| a0_max (project row): A0 bounded from above | <= 40 | 16.17 | 17.67 (slow) | tt, slow, fast | loop |

![Differential transimpedance at tt, slow and fast](doc/plots/zt.png)
![Response to the 20 uA, 2 ns pulse at tt, slow and fast](doc/plots/pulse.png)

The two curves are from the schematic, made by `make plots` (signoff sim of the ac and pulse
benches at the three corners, 2026-12-22; riglume/plots.py draws them from the benches' data
files). Their figures equal the table's: zt 72.70 / 73.66 / 71.55 dBOhm and bw 540.0 / 532.0 /
500.4 MHz at tt / slow / fast.

What is not built yet stands in signoff/pending, which `make check` prints through signoff:
the Python model (row model_bw, review R3), the drawn and extracted core, and two of the
three planted faults. The rows ask for extracted transistors; until the core is drawn they are
held on the schematic.

## Tools this project needs

- `signoff` (the machine's sign-off command): `make check` runs `signoff run` on every
  configuration in signoff/. Its last line is the verdict, and only **SIGNOFF PASS** is signed
  off; today the run ends SIGNOFF OPEN, because the rows and parts above are pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk), xschem 3.4, GNU make,
  patch, python3 with numpy and pytest. `.ci/run` installs what pip and apt give and checks the rest.

## Use

- `make`: netlists the leaves, runs each bench once at the typical corner (no mismatch) and
  prints one table (build/results_tt.md).
- `make check`: the test command. Builds everything from source, runs the measurement code's
  tests (pytest), then `signoff run signoff/tia.toml` (corners, 30-sample mismatch runs, the
  planted fault). About 4 minutes on 8 cores.
- While designing: `signoff sim signoff/tia.toml BENCH --corner tt`.

## Where things are

| path | what |
|---|---|
| xschem/ | leaf cells: fe, buf, rf_pair, bias, supply_filter, pd_dummy (sizes and reasons beside the devices) |
| spice/ | tia_core (the unit to be drawn), tia_open (three loops open), tia (the product) |
| benches/ | plain ngspice decks: ac, noise, psr, offset, op, pulse, loop, function |
| riglume/measure.py | the figures from the benches' data (bandwidth, noise integration, pulse, settling, power, loop margin); tests in tests/test_measure.py |
| signoff/ | tia.toml (kind models), tia.limits.toml (the specification's locked rows, copied), pending |
| tests/faults/ | planted faults, applied to a copy by signoff's faults check |
| doc/ | failures.md (design failures, cause and fix), review.md (review findings and the runs that show them), design_review.rst (second review of the plan), blocks/ (bias and supply filter design notes) |

## Departures from the plan

- The front end's DC current comes from an hv PMOS source into col, and R_L returns col to
  vcas (second review, case 2); the plan had R_C from vddf. The source's gate line vbp comes
  from the bias block, so fe, bias and tia_core carry a port vbp that the plan's port list lacks.
- vcas is driven by an npn follower whose collector hangs one diode drop below vddf, above a
  three-level diode chain fed from the V_BE/R reference (doc/blocks/bias.md); the plan's
  two-HBT stack has no headroom at slow (second review, case 1).
- R_f is 4.8 kOhm, not 4.4 kOhm: at 4.33 kOhm the fast corner gave 70.7 dBOhm (doc/failures.md, F2).
- Every operating point is a 100 us pseudo-transient from rest (doc/failures.md, F4).
