# sukmatch

sukmatch is a 16-word by 8-bit content-addressable and reentrant memory (CARM) hard macro on SKY130 1.8 V devices (nfet_01v8 and pfet_01v8). It is the token-matching unit of a dataflow accelerator: a token's key is searched against every stored word in one cycle, every matching address is reported in priority order, and a matched word is removed by the delayed write, which copies the top word N-1 into the matched word X within one cycle without passing through the I/O. A SystemVerilog controller on sky130_fd_sc_hd turns commands (WRITE, READ, SEARCH, TOKEN, CLEAR) into macro cycles.

The design carries the published 5 V CARM architecture ("A Study on the Design of Content Addressable and Reentrant Memory (CARM)", Korea University, 1991, translated from Korean; sections II.1 memory cell and II.8 reentrant operation) to 1.8 V. The changes are a 10 ns cycle with precharge in the high phase and evaluation in the low phase, shared bit and search lines with a guarded hand-over between phases, a replica bit line instead of a fixed delay for the delayed write, and priority resolution moved into the controller.

## Tools

The runs recorded here used the tools below, as installed on the build machine. `.ci/run` checks that each is on the PATH and installs the Python packages of `requirements.txt` itself.

| tool | version | used for |
|---|---|---|
| signoff | 1.6c | sign-off: the project's checks, installed on the build machine (`signoff help`) |
| ngspice | 45 | every circuit bench |
| xschem | 3.4.7 | leaf-cell netlists, with the kit's xschemrc |
| KLayout | 0.30.8, Python module 0.30.12 | layout scripts and DRC; `make all` runs `layout/carm_core.py` with `$(PYTHON_EXE)`, which must import `klayout.db` |
| Magic, Netgen | 8.3.629, 1.5.321 | extraction and LVS, through signoff |
| Icarus Verilog | 13.0 | logic bench, reset test, co-simulation, model |
| Verilator, Yosys | 5.046, 0.69 | lint and synthesis check of the controller |
| OpenROAD and OpenROAD-flow-scripts | 26Q2, in `$FLOW_HOME` | the controller's flow |
| Python | 3.11, with numpy, pytest and cocotb 2.1.0 | measurements, model parameters, traffic |
| sky130A | under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells |

Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

## Block diagram

```
             CLK RST_B  OP_RD OP_WR OP_SR OP_CP
                  |        |
          +-------v--------v------+      +--------------+
          | carm_timing           |<---->| carm_replica |  replica word line (P start)
          | op latches, phases,   |      | replica bit  |  replica bit line (D1)
          | D2 chain              |      +--------------+
          +--+--------+--------+--+
             |        |        | WLEN DW            PCHML_B FLAGEN
 A[3:0] -> carm_predec -> carm_wldrv x16 --WL--> +----------------------+
 XSEL[15:0] ------------------^                  | carm_core            |
                                                 | 16 x 8 carm_cell     |==> MATCH[15:0]
 D[7:0] M[7:0] -> carm_prewr x8 <==BL BLB==>     | 16 carm_mlsense      |
                  carm_sense x8 -------> Q[7:0]  +----------------------+
                  (write-back to carm_prewr for the delayed write)
                         ^ Q, MATCH        | OP, A, XSEL, D, M
                         +-- sukmatch_ctrl (sky130_fd_sc_hd) --+
```

| block | content |
|---|---|
| carm_cell | 6T latch with a 4T XOR pull-down onto the match line, drawn point-symmetric at 5.2 by 3.0 um |
| carm_mlsense | match-line precharge, clocked sense inverter, flag latch, MATCH driver, drawn to the row height |
| carm_core | 16 rows of 8 carm_cell with one carm_mlsense each, drawn by `layout/carm_core.py` (picture in `doc/carm_core.png`) |
| carm_prewr | D and M latches, precharge and equaliser, grounding for mask and search hand-over, predrivers and line drivers, write-back select, drawn at the 5.2 um column pitch by `layout/carm_prewr.py` |
| carm_sense | two NMOS-input current-mirror preamplifiers, a latch on their outputs strobed at D1, SR hold latch, Q and write-back drivers, drawn at the column pitch by `layout/carm_sense.py` with matched rows and the two preamplifiers mirrored about the column's centre |
| carm_predec | address latches, two 2-to-4 predecoders |
| carm_wldrv | XSEL latch, WL = WLEN·DEC + DW·XSEL, driver |
| carm_replica | replica word line, which falls after the later of WLEN and DW, and replica bit line, with their detectors |
| carm_timing | op latches cleared by RST_B, phase gating of CLK, enables, D2 chain |

Leaf blocks are xschem schematics in `xschem/`, and the row, core, column and macro levels are SPICE in `spice/`. The core and the column (carm_prewr stacked on carm_sense under each bit-line pair) are drawn, and every macro bench simulates their capacitance-only extractions. The three layout scripts share their layer table and rectangle helpers in `layout/drawing.py`. `layout/carm_column.py` stacks the two column blocks and puts eight columns under the core for the pictures (`doc/carm_column.png`, `doc/carm_core_column.png`); nothing signs off that assembly yet. carm_timing, carm_replica, carm_predec and carm_wldrv are schematics with estimated wire loads (`spice/carm_macro_loads.sp`).

The controller is `rtl/sukmatch_ctrl.sv`, with its command and response codes in the package `rtl/sukmatch_pkg.sv`, which the RTL and every testbench import. A command code that it does not know is answered RSP_ERROR and changes nothing. `model/carm_macro_model.sv` is the real-number model of carm_macro, with the macro's pins and timing, and `tb/carm_macro_beh.sv` a cycle-level behavioural model with the same pins. The logic bench and the reset test run the controller around the behavioural model, because it has no analog parameters, so a failure there is always the controller's. The controller runs around the real-number model in the cocotb traffic of the model bench, at every corner with that corner's parameters. The datasheet is `doc/datasheet.md`.

## Operation

| op | P (CLK high, after the replica word line is low) | E (CLK low) |
|---|---|---|
| READ | bit lines precharged | WL(A) rises, preamplifiers on, latch strobed from the replica bit line |
| WRITE | bit lines precharged | drivers drive D, WL(A) rises |
| SEARCH | lines grounded, match lines precharged, flag latches open, and they stay open from one search to the next | key released onto the lines once their ground lets go, masked columns stay grounded |
| COMPACT | bit lines precharged | WL(N-1) rises, the sensed value drives the lines, DW raises WL(X) |

In an operation that follows a search, the bit-line precharge waits for the flag latches to close, so MATCH holds through it. The controller launches each operation on the rising edge of CLK, and the macro latches its inputs until the falling edge. The falling edge starts E, so search time and read access are measured from CLK fall: search time to the falling 50% crossing of MATCH of a word that misses in one bit, read access to the slowest Q bit at 50%. MATCH and Q are captured on the next rising edge, the sense instant.

At power-up the op latches can hold any state, and with CLK low they stay closed. RST_B, held low by the system reset while the supply ramps, clears them whether or not the clock runs, so no word line, driver or search line is enabled until the first P after its release loads an operation. The read bench powers the macro up this way with CLK held low for 20 ns and every op latch and XSEL latch set, and holds the supply current there to at most twice that of the idle macro (row powerup_current).

| carm_macro pin | dir | function |
|---|---|---|
| CLK | in | 100 MHz clock, 50% duty |
| RST_B | in | reset, active low, asynchronous: clears the op latches, so the macro is idle whatever it powered up with; driven by the controller from the system reset |
| OP_RD, OP_WR, OP_SR, OP_CP | in | one-hot operation, latched in P |
| A[3:0] | in | word address (READ, WRITE, the source N-1 of COMPACT) |
| XSEL[15:0] | in | one-hot target X of COMPACT |
| D[7:0], M[7:0] | in | write data or search key, and the search mask (1 masks a bit) |
| Q[7:0] | out | read data, held through the next P |
| MATCH[15:0] | out | match flags, valid at the next rising edge |
| VDD, VSS | | 1.62 to 1.98 V supply |

## Results

The figures of every row at every corner, with their limits, where each comes from and the bench that made it, are in the electrical tables of `doc/datasheet.md`, from the whole CI run on 943b7e4. In short, every binding row of the specification is met at the five corners with the core and the column drawn and extracted, and every row of the project but one: search_energy_margin, which keeps 10% of the 6 pJ for the periphery still to be drawn, gives 5.73 pJ against 5.4 pJ for one search in a run of back-to-back searches and stands in `signoff/pending` with its three attempts (the locked search_energy holds). The search time is at most 2.15 ns and read access 1.97 ns (ss_cold), the power-up with CLK held low at most 1.02 times the idle current (ff_hot), the WL(X) hand-over at least 0.35 ns (ff_hot), the split at STROBE at least 0.977 V (fs_hot), the drawn sense stage's offset sigma at most 23.4 mV (sf_cold), the column's BL and BLB wire 0.26% apart, the model within 7.8% of the transistors on four figures (the read split at fs_hot), and the random traffic on the model gives no wrong response at any corner. The stretch rows are missed: compact_200mhz at ss_cold (150 bits), sf_cold (38) and fs_hot (32), and search_time_2ns at ss_cold (2.15 ns); they gate nothing.

| corner | process | supply | temperature |
|---|---|---|---|
| tt | typical | 1.80 V | 27 C |
| ss_cold | slow NMOS and PMOS | 1.62 V | -40 C |
| ff_hot | fast NMOS and PMOS | 1.98 V | 85 C |
| sf_cold | fast NMOS, slow PMOS (the kit's "sf" files) | 1.62 V | -40 C |
| fs_hot | slow NMOS, fast PMOS (the kit's "fs" files) | 1.62 V | 85 C |

| row | limit | worst | where |
|---|---|---|---|
| search_time | at most 3.0 ns | 2.15 ns | ss_cold |
| match_level | at least 0.8 VDD | 1.05 VDD | ss_cold |
| read_access | at most 4.0 ns | 1.97 ns | ss_cold |
| read_snm, mean minus 3 sigma | at least 120 mV | 299 mV | sf_cold |
| search_energy, one search in a run of back-to-back searches | at most 6.0 pJ | 5.73 pJ | tt |
| agreement | at most 15% | 3.76% | sf_cold |

The match line of a full match ends above the supply. The core bench at tt shows why: the line sits at 0.999 VDD at the end of precharge, rises to 1.028 VDD as PCHML_B turns the precharge device off and couples through its gate-drain overlap, and stands at 1.072 VDD at the sense instant after the eight search lines that cross it on met2 have risen during evaluation.

The crossings of the ranges (slow and hot, fast and hot at low supply, fast and cold at high supply, and the two wire crossings) are run outside CI by `make crossings`, which writes `doc/crossings.md`. Every block bench and every mismatch row holds there. Failures met on the way are in `doc/design_notes.md`, and the design review with its tests is in `doc/design_review.rst`.

## Model

The model bench (`benches/model.py`, command bench `model`) runs at every corner. It takes the model's parameters from two block runs through the corner's netlist (`model/extract.py`), each a measurement of its own quantity: line capacitances from a known charging current with the extracted core's wire on each line, the XOR stack and cell read currents, the open flag's trip level, the match line's kick above VDD and the onset of its fall, and the delays of carm_timing, the column drivers, the match sense and the sense stage. No parameter is solved from a time that the model is compared on (doc/design_notes.md lists the measurement behind each). It then runs the model in Icarus and the transistors of the whole macro through the same netlist on one search cycle with four columns masked and one read cycle, and prints the model's and the transistors' MATCH fall of a word missing in one, two and four unmasked bits and the time to a 100 mV bit-line split in the read, with their differences (rows agreement, model_miss2, model_miss4 and model_split, each at most 15%). Last, it runs 5,000 random commands of match and compact traffic on sukmatch_ctrl around the model with those parameters (`tb/traffic.py`, cocotb 2.1.0 from PyPI on Icarus Verilog 13.0), each response checked against the Python reference of the CARM in `tb/carm_reference.py` (project row model_traffic). `make traffic-long` runs 25,000 commands for each of four seeds at the model's default parameters.

## Planted faults

Each is a patch that signoff applies to a copy, and each turns a passing item into a failing one.

| patch | slip | caught by |
|---|---|---|
| tests/faults/ml_gap.patch | the ML segment of the drawn cell stops 0.15 um short | lvs of signoff/carm_core.toml |
| tests/faults/stack_length.patch | the four XOR stack devices of the carm_cell schematic at L 0.5 um, the drawn core unchanged | row agreement_tt (agreement at tt): the model's block runs see the schematic, the macro the drawn core |
| tests/faults/mirror_length.patch | the mirror PMOS of the carm_sense schematic back at L 0.3 um, the drawing unchanged | lvs of signoff/carm_sense.toml |
| tests/faults/driver_width.patch | both line-driver pull-ups of carm_prewr at half width, drawn and in the schematic alike | row prewr_line_rise at ss_cold and sf_cold, signoff/carm_prewr.toml |
| tests/faults/priority_high.patch | the controller reports the highest matching address first | row logic_bench |

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. `signoff run` judges every row of a configuration at every corner, and only SIGNOFF PASS, its last line, is signed off. CI runs it on `signoff/sukmatch.toml` (the macro, kind models) and on one configuration of kind analog for each drawn block: `signoff/carm_core.toml` (the core, with its search time), `signoff/carm_prewr.toml` (the column driver, with the search-line rise at the far end of a 50 fF line) and `signoff/carm_sense.toml` (the sense stage, with its offset over 30 samples). Each of these needs zero DRC errors in KLayout and Magic and an LVS match. In the macro's configuration every row's status reads "met on the schematic", because the macro's top is the hand-written SPICE of `spice/` and the other leaf blocks are schematics. The macro benches nevertheless simulate the drawn core's and column's capacitance-only extractions, which the run's `cells.spice` shows for carm_core, carm_prewr and carm_sense, so the search, read, compact, handover, system and model figures are of the extracted core and column, and the tables say so. Each run writes `build/signoff/NAME/report.json` and `build/signoff/NAME/spec/table.md` with every figure. carm_core, carm_prewr and carm_sense end SIGNOFF PASS, and sukmatch ends SIGNOFF OPEN: its one failing item, search_energy_margin, is listed in `signoff/pending`, which CI prints before and after the runs. `.ci/run` exits 0 on SIGNOFF PASS or OPEN and 1 on FAIL.

## Running

Set up and run the whole circuit with the controller at tt, then run the tests:

```
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/sukmatch.toml system --corner tt
make test
```

`make all` builds the netlists, the layouts of the core and the column, the bench stimuli and the controller. `make test` runs the Python tests in `tests/`: the waveform measurements, the case files and the stimulus generator, the model's parameter extraction and the model in Icarus, the Python reference of the CARM, the energy split, the core bench helpers, the column's bit-line balance, the read-margin measurement, the crossings and the figures. They run no circuit simulation. The logic has its own targets: `make logic-bench` runs the self-checking bench of the controller around the behavioural macro, `make logic-reset` the reset test in Icarus, which fails on any unknown output, `make logic-system` the system scenario in Icarus alone (once with the behavioural macro and once with a constant one), and `make cosim` builds the controller image that the system bench runs in ngspice's d_cosim. `make blocks` runs the block benches in `benches/blocks/` at the five corners, `make energy` splits the search energy by block, and `make crossings` runs the crossings. `make traffic` and `make traffic-long` run the cocotb traffic on the model at its default parameters, `make noise` the noise estimate of the sense preamplifier, and `make figures` the runs and plots of the datasheet (matplotlib must be installed, `python3 -m pip install matplotlib`). The stored words and operation sequences of the macro benches are in `tests/cases/`.

CI runs `bash .ci/run` in a clone with an empty HOME. It installs the Python packages of `requirements.txt` (numpy, pytest and cocotb 2.1.0) and checks for xschem, ngspice, iverilog, vvp, verilator, yosys, openroad, magic, netgen, klayout and signoff, with $PDK_ROOT holding sky130A. A macro run holds about 2.5 GB of memory, so `.ci/run` runs `signoff run -j N` with N the free memory divided by 3 GB, at most the number of cores. A machine needs about 3 GB free for each parallel run and 3 GB at the least, which runs the benches one at a time.

## Run times

The last whole CI run (commit 943b7e4, on a clean clone with an empty HOME) took 205.7 CPU minutes (12,142 s user and 199 s system) and 34 min 16 s of wall time on 8 cores with `-j 7`, with 2.73 GB of peak memory in one run. That is 3% over the budget of 200 CPU minutes: the drawn column's extractions made every macro run 25 to 45% slower than on b1df091 (design notes, CI run time). On a 2-core machine the run would take about 103 minutes of wall time at this CPU, against CI's limit of 120. Each run is one thread, so its time from its first to its last file is about its CPU time. Seconds a run by bench and corner in that run, with the mismatch benches summed over their 30 samples:

| bench | content | tt | ss_cold | ff_hot | sf_cold | fs_hot | other | CI minutes | time-out |
|---|---|---|---|---|---|---|---|---|---|
| search | 11 cycles: write, read, searches with and without the MSB masked, four alternating searches, three with four columns masked | 341 | 354 | 339 | 352 | 350 | | 28.9 | 30 min |
| read | power-up with CLK held low for 20 ns, two writes, three reads, a search, the clock stopped low | 270 | 267 | 293 | 297 | 283 | | 23.5 | 20 min |
| compact | 8 cycles at 100 MHz, and again at 200 MHz | 286 + 202 | 308 + 194 | 306 + 202 | 303 + 203 | 293 + 163 | | 41.0 | 30 min |
| handover | 10 cycles | 309 | 321 | 320 | 326 | 307 | | 26.4 | 30 min |
| system | 36 cycles with the controller in co-simulation | 485 | 531 | 462 | 515 | 465 | | 41.0 | 60 min |
| model | two block runs, the model in Icarus, one masked search and one read of the macro, 5,000 commands of traffic | 208 | 238 | 226 | 256 | 226 | | 19.2 | 15 min |
| snm | 30 samples | | 30 | | 31 | 30 | 30 (sf, 85 C) | 2.0 | |
| write | 30 samples | | | | | 19 | | 0.3 | |
| flow | the controller through the stock flow | 277 | | | | | | 4.6 | |
| fault stack_length | the model bench on a patched copy, agreement_tt | 166 | | | | | | 2.8 | |
| sense (signoff/carm_sense.toml) | 30 samples of the drawn stage: two DC sweeps and a 7.5 ns transient each | 113 | 112 | 103 | 110 | 105 | 102 (ss, 85 C) | 10.8 | |
| prewr_drive (signoff/carm_prewr.toml) | the drawn line driver on a 50 fF line, and again for its fault driver_width | 4 | 4 | 4 | 4 | 4 | | 0.3 | |
| core (signoff/carm_core.toml) | the extracted core's search | 60 | 61 | 56 | | | | 3.0 | |

The time-outs are per run, and read's 20 minutes and model's 15 minutes still hold each run at least three times over. The logic bench, the reset test, the logic fault, the column bench and the DRC, LVS and extraction of the three drawn blocks take seconds each, and the layout faults (ml_gap, mirror_length) a few seconds. The run before, on 8c66d91, took 205.1 CPU minutes with the sense rows at tt alone and the model's fault at all five corners.

### CPU budget of the drawn column

Before the layout keys of carm_prewr and carm_sense were committed, one search run at ss_cold with both extractions took 337 s of user and 5 s of system CPU and 2.56 GB (working tree before the commit, with three other runs on the machine), against 270 s in the whole run on b1df091, 27% more. Single runs with the first drawn column gave 25 to 40% more at the other macro benches. The budget below scales every macro bench and the model's fault by 1.27, and adds the two block configurations:

| item | runs in CI | CPU minutes on b1df091 | CPU minutes budgeted |
|---|---|---|---|
| search, read, compact, handover, system, model, fault stack_length | 60 | 144.9 | 184 |
| sense bench, now only in signoff/carm_sense.toml | 180 samples | 6.3 | 6.3 |
| fault mirror_length, now caught by LVS | 1 | 5.4 | under 0.5 |
| signoff/carm_prewr.toml: DRC, LVS, prewr_drive at five corners, fault driver_width | 11 | none | under 1 |
| the rest: snm, write, flow, logic, signoff/carm_core.toml | | 8.5 | 8.5 |
| whole run | | 165.3 | about 200 |

That puts the whole run at the budget of 200 CPU minutes before it was run.

### CPU budget of the power-up, offset and model changes

Before the power-up case, the offset sweeps and the model's comparisons were added, each was budgeted from single runs on the working tree, with the whole run of 1c1b956 as the base:

| bench | change | runs in CI | CPU a run before, s | CPU a run after, s (run) | CPU minutes added |
|---|---|---|---|---|---|
| read | power-up hold of 20 ns, two writes, a search and an idle window | 5 | 197 (sf_cold, slowest) | 223 (tt), 196 (fs_hot), 194 (sf_cold) | about 1 |
| sense | two DC sweeps a sample for the offset | 180 samples, and 150 more for its fault | about 1.3 | 1.9 (tt, one sample) | about 3.5 |
| model | masked search of four miss counts, a read cycle, all sixteen word-line drivers and match senses in the path run | 10 (5 corners and the fault) | 132 (ss_cold, slowest) | 133 (tt) | under 5 |
| compact | two saved lines more | 10 | 311 | 204 (fs_hot), 192 (ss_cold) | none |

That put the whole run at about 175 CPU minutes before it was run.
