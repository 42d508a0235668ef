# tuplatch

tuplatch is a self-calibrating SRAM read path on IHP SG13G2 (sg13_lv devices, 1.2 V, specified from 1.08 to
1.32 V and -40 to 125 C). It holds 64 bits as a 16 by 4 array of 6T cells and reads one bit a cycle through a 4:1
transmission-gate column mux into a decap-assisted latch sense amplifier. The amplifier's decaps are charged while
sense enable is low and dumped onto the latch when it rises, and its latch has parallel pull paths. A 6-bit
sign-magnitude capacitive trim cancels the amplifier's offset. A SystemVerilog successive-approximation block
sets the trim after every reset and then freezes it. The search runs with the bitlines shorted and stepped down to
a read's common mode, and a half-size trim unit against the trim during the search makes it round to the nearest
code.

```
 CLK ──► timing ──PREB, EQB──────────► precharge x4 ──┐
          │  ├─WLENB (off in CAL)─────► wl_driver x16 ─┼─ WL[15:0] ─► array 16x4 (sram_cell)
          │  ├─SE, SEB (every mode) ─┐                 │  BL[3:0], BLB[3:0]
          │  └─WEP ──► write_driver ─┼─► BLM, BLBM ◄── colmux 4:1 ◄── CS[3:0]
          CAL, WE ▲        cm_step ──┤ (PREB, CAL)
                                     ▼
 RST_N ─► tuplatch_ctrl (SV) ─TRIM[5:0], TRIMH─► sense_amp (decaps, trim) ──► DOUT (10 fF)
 A_ROW, A_COL, WE, DIN ─►  ROW[15:0], CS[3:0], CAL, WR_EN, WR_DATA, READY, Q ◄── DOUT
```

The clock is 200 MHz from the bench. CLK high is the precharge phase, CLK low the access phase. Sense enable
rises a fixed delay after the CLK fall, in every mode. DOUT is pulled low as SE rises and high once the latch
decides 1, and holds the decision through the next precharge. The logic registers the requests on the rising edge and ignores them until READY.

A real-number SystemVerilog model of the read path (model/), fitted to transistor runs at each corner, stands in
for the transistors in the logic's own testbench and in the records too long for CI, and its sense delay is held
within 15% of the transistors' at every corner.

## Results

Figures from the whole `signoff run signoff/tuplatch.toml` of the `.ci/run` of 26 December 2026 (commit 735b863,
five corners; 16 fixed-seed mismatch samples for the residual offset and the cell's rows), with the sense amplifier
extracted from its layout and every other block on the schematic with the kit's junctions and estimated wire
loads.

| Row | Limit | Worst figure | Where | State |
|---|---|---|---|---|
| function at tt: reset, calibration, 64 writes and 64 reads | 0 errors | 0 errors | tt | met |
| checkerboard at every corner | 0 errors | 0 errors | all five | met |
| bitline split at BLM/BLBM when SE rises | at least 80 mV | 96.7 mV | sf_cold | met |
| residual offset after the start-up trim | at most 5 mV | 2.19 mV | fs_hot, worst of 16 | met, extracted amplifier |
| residual offset, stretch | at most 3 mV | 2.19 mV | fs_hot, worst of 16 | met at the residual bench's common mode (about 60 mV below VDD); 2.34 mV at fs_hot bisected 33 mV below VDD, above an 80 mV read's common mode (outside CI); extracted amplifier |
| residual offset with the logic's outputs at their 1.2 ns budget, parts needing codes near -8 and +8 | at most 5 mV | 0.38 mV | sf_cold; codes -8 and +8 at ss_cold and sf_cold | met, extracted amplifier |
| trim range (either sign), stiff inputs | at least 30 mV | 40.8 mV | ss_cold | met, extracted amplifier |
| sense enable to data out, 80 mV, 10 fF | at most 1.0 ns | 0.548 ns | ss_cold | met, extracted amplifier |
| calibration cycles from reset release to READY | at most 64 | 7 | tt | met |
| read energy per cycle | at most 600 fJ | 476.5 fJ (timing 209.8, column 78.5, amplifier 188.2 fJ) | tt | met |
| read energy, the project's own reserve | at most 480 fJ | 476.5 fJ | tt | met |
| model's SE to DOUT against the transistors | at most 15% | 4.46% | ss_cold | met, extracted amplifier |
| bit cell read SNM, mean less 5.7 sigma | at least 0 | 111.7 mV | fs_hot, 16 samples | met, schematic cell |
| bit cell write, pulse left at the mean less 5.7 sigma | at least 30% | 54.0% | sf_cold, 16 samples | met, schematic cell |
| bit cell read disturb: flips, margin at the mean less 5.7 sigma | 0, at least 0 | 0, 289.2 mV | fs_hot, 16 samples | met, schematic cell |
| logic's bench around the model | 0 failures | 0 of 6974 checks | once | met |
| logic's reset test | 0 unknown outputs | 0 | once | met |
| logic's flow: violations | 0 | 0 | routed | met |
| logic's flow: setup, hold slack (5% derate), outputs due 1.2 ns after the rising edge | at least 0 | 0.19, 0.17 ns | slow, fast | met |

That `.ci/run` printed 12,888 s of CPU time (user and system, measured by its shell), over the 10,000 s budget,
which the list of open items (signoff/pending) carries. Its machine runs the same simulations 35 to 60% slower
than the one on which the previous design measured 9,350 to 9,784 s, and would have put that design at about
13,100 s; the datasheet gives each bench's share and the comparison.

The sense amplifier alone (`signoff run signoff/sense_amp.toml`) passes the kit's DRC, LVS and extraction, and
SE to DOUT at 80 mV on its extracted netlist. The datasheet (doc/datasheet.rst) gives the per-corner tables, the
rows of the project's own, the crossings of the specification's ranges and the CPU time of each bench.

## Getting started

The project needs the tools of the `chip` machine image on PATH: ngspice 45, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module (`klayout`) for the layout script, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` is a tool that the
project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off; a run with rows
in the pending list (signoff/pending) ends `SIGNOFF OPEN`. Both configurations ended `SIGNOFF PASS` in the
`.ci/run` of 26 December 2026. The one open item is that run's CPU time, a row of the project's own that no check
of `signoff` reads.

Run the main job, the whole read path at the typical corner (reset, calibration, checkerboard write and read of
all 64 cells):

    make tt

Run the tests (Python measurements and stimulus, the layout rule measurement and its run on the drawn sense
amplifier, the logic's Icarus unit test):

    make test

`make signoff` runs `signoff run` on every configuration, as CI does (`.ci/run`). One bench at one corner while
working: `signoff sim signoff/tuplatch.toml BENCH --corner tt`. Records that CI does not make: `make crossings`
(each block's shortest bench at the crossings of the specification's ranges), `make railfed` (the amplifier fed
from the rail), `make model-params` (the read model's parameters at every corner, and SE to DOUT against the
split beside the transistors), `make records` (the model's calibration over 2,000 offsets a corner),
`make trim-transfer` (the trip point at every trim code), `make flow` (the logic's flow alone), `make plots`
and `make layout-png` (the datasheet's pictures).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one hand-written SPICE subcircuit a file |
| netlist/ | levels above the leaves: the read path top, the column used by the calibration benches, the array (generated by gen_array.py) and the co-simulated logic with its output buffers |
| rtl/ | tuplatch_ctrl and its co-simulation wrapper |
| model/ | the read path's real-number SystemVerilog model, its delay bench and calibration record, and its parameters at each corner (generated by `make model-params`) |
| benches/ | ngspice decks, one a bench, the stimulus and measurement that the sense-delay decks and the model's characterisation include, the script with which every deck prints its CPU time, and the logic's Icarus benches (benches/logic/) |
| flow/ | the logic's stock OpenROAD flow: its configuration, constraints and tracks, the script that runs it, and the OpenROAD scripts that check and time its result |
| tuplatch/ | Python: the request sequences and waveform measurements of the whole-circuit benches, the model's characterisation and fit, the runners of the logic's benches and the model's calibration record, and the report of each bench's CPU time |
| layout/ | the sense amplifier's klayout.db script and the project's own measurement of two layout rules |
| tests/ | pytest tests, the logic's Icarus unit test, test inputs (tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | the sign-off configurations (the read path, and the drawn sense amplifier), the locked limits, the pending list and the crossings' configuration |
| doc/ | datasheet, design notes and the design review |
