# sukmatch

sukmatch is a 16-word by 8-bit content-addressable and reentrant memory (CARM) hard macro on SKY130 1.8 V devices (nfet_01v8 and pfet_01v8). It is the token-matching unit of a dataflow accelerator: a token's key is searched against every stored word in one cycle, every matching address is reported in priority order, and a matched word is removed by the delayed write, which copies the top word N-1 into the matched word X within one cycle without passing through the I/O. A SystemVerilog controller on sky130_fd_sc_hd turns commands (WRITE, READ, SEARCH, TOKEN, CLEAR) into macro cycles.

The design carries the published 5 V CARM architecture ("A Study on the Design of Content Addressable and Reentrant Memory (CARM)", Korea University, 1991, translated from Korean; sections II.1 memory cell and II.8 reentrant operation) to 1.8 V. The changes are a 10 ns cycle with precharge in the high phase and evaluation in the low phase, shared bit and search lines with a guarded hand-over between phases, a replica bit line instead of a fixed delay for the delayed write, and priority resolution moved into the controller.

## Block diagram

```
                 CLK  OP_RD OP_WR OP_SR OP_CP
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
| carm_prewr | D and M latches, precharge and equaliser, grounding for mask and search hand-over, predrivers and line drivers, write-back select |
| carm_sense | two NMOS-input current-mirror preamplifiers, a latch on their outputs strobed at D1, SR hold latch, Q and write-back drivers |
| carm_predec | address latches, two 2-to-4 predecoders |
| carm_wldrv | XSEL latch, WL = WLEN·DEC + DW·XSEL, driver |
| carm_replica | replica word line and bit line with their detectors |
| carm_timing | op latches, phase gating of CLK, enables, D2 chain |

Leaf blocks are xschem schematics in `xschem/`, and the row, core, column and macro levels are SPICE in `spice/`. The core is drawn, and every macro bench simulates its capacitance-only extraction. The levels that are not drawn carry estimated wire loads (`spice/carm_macro_loads.sp`). The controller is `rtl/sukmatch_ctrl.sv`. `tb/carm_macro_beh.sv` is a cycle-level behavioural model of carm_macro with the same pins; the logic bench and the reset test run the controller around it, since the real-number model of the macro is not written yet.

## Operation

| op | P (CLK high, after the replica word line is low) | E (CLK low) |
|---|---|---|
| READ | bit lines precharged | WL(A) rises, preamplifiers on, latch strobed from the replica bit line |
| WRITE | bit lines precharged | drivers drive D, WL(A) rises |
| SEARCH | lines grounded, match lines precharged, flag latches opened | key released onto the lines, masked columns stay grounded |
| COMPACT | bit lines precharged | WL(N-1) rises, the sensed value drives the lines, DW raises WL(X) |

The controller launches each operation on the rising edge of CLK, and the macro latches its inputs until the falling edge. The falling edge starts E, so search time and read access are measured from CLK fall: search time to the falling 50% crossing of MATCH of a word that misses in one bit, read access to the slowest Q bit at 50%. MATCH and Q are captured on the next rising edge, the sense instant.

| carm_macro pin | dir | function |
|---|---|---|
| CLK | in | 100 MHz clock, 50% duty |
| OP_RD, OP_WR, OP_SR, OP_CP | in | one-hot operation, latched in P |
| A[3:0] | in | word address (READ, WRITE, the source N-1 of COMPACT) |
| XSEL[15:0] | in | one-hot target X of COMPACT |
| D[7:0], M[7:0] | in | write data or search key, and the search mask (1 masks a bit) |
| Q[7:0] | out | read data, held through the next P |
| MATCH[15:0] | out | match flags, valid at the next rising edge |
| VDD, VSS | | 1.62 to 1.98 V supply |

## Results

Figures come from the whole CI run (`.ci/run`, both configurations) on commit a3c51d2, 2026-12-23. The core is its extraction in every macro figure, and the rest of the macro is its schematic with estimated wire loads. The mismatch figures come from the cell and the sense stage on their schematics. The model does not exist yet.

| corner | process | supply | temperature |
|---|---|---|---|
| tt | typical | 1.80 V | 27 C |
| ss_cold | slow NMOS and PMOS | 1.62 V | -40 C |
| ff_hot | fast NMOS and PMOS | 1.98 V | 85 C |
| sf_cold | fast NMOS, slow PMOS (the kit's "sf" files) | 1.62 V | -40 C |
| fs_hot | slow NMOS, fast PMOS (the kit's "fs" files) | 1.62 V | 85 C |

Rows of the specification:

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| search_time (ns) | at most 3.0 | 1.02 | 1.60 | 0.763 | 1.33 | 1.27 | met |
| miss_level (VDD) | at most 0.3 | 2.8e-06 | 2.3e-06 | 1.0e-04 | 1.8e-06 | 6.5e-05 | met |
| match_level (VDD) | at least 0.8 | 1.04 | 1.04 | 1.04 | 1.05 | 1.04 | met |
| read_access (ns) | at most 4.0 | 1.22 | 1.82 | 0.935 | 1.54 | 1.51 | met |
| compact_copy (bits) | at most 0 | 0 | 0 | 0 | 0 | 0 | met |
| read_snm (mV, mean minus 3 sigma of 30) | at least 120 | | 378 | | 299 | 374 | met |
| search_energy (pJ) | at most 6.0 | 5.74 | | | | | met |
| agreement (%) | at most 15 | | | | | | not built, pending |
| function_tt (errors) | at most 0 | 0 | | | | | met |
| function (errors) | at most 0 | 0 | 0 | 0 | 0 | 0 | met |
| logic_bench (failures) | at most 0 | 0 | | | | | met |
| logic_reset (outputs) | at most 0 | 0 | | | | | met |
| route_violations | at most 0 | 0 | | | | | met |
| setup_slack (ns) | at least 0 | 0.951 | | | | | met |
| hold_slack (ns) | at least 0 | 0.167 | | | | | met |
| compact_200mhz (bits, stretch) | at most 0 | 0 | 38 | 0 | 24 | 12 | missed at ss_cold, sf_cold and fs_hot, gates nothing |
| search_time_2ns (ns, stretch) | at most 2.0 | 1.02 | 1.60 | 0.763 | 1.33 | 1.27 | met |

The logic rows come from the controller's benches and the stock flow, which run at no transistor corner.

Rows of the project:

| row | what it holds | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|---|
| handover (bits) | READ, WRITE and COMPACT each followed by SEARCH, then read-back | at most 0 | 0 | 0 | 0 | 0 | 0 | met |
| sense_latch (bits, worst of 30) | 100 mV split latched in both polarities | at most 0 | 0 | 0 | 0 | 0 | 0 | met |
| sense_latch_ss_hot (bits, worst of 30) | the same at ss, 1.62 V, 85 C | at most 0 | | 0 | | | | met |
| write_margin (VDD, mean minus 3 sigma of 30) | bit-line write margin of one cell | at least 0.1 | | | | | 0.123 | met |
| read_snm_sf_hot (mV, mean minus 3 sigma of 30) | read margin at sf, 1.62 V, 85 C | at least 120 | | | | 267 | | met |
| search_flags (flags) | wrong or dipping MATCH flags in the search bench | at most 0 | 0 | 0 | 0 | 0 | 0 | met |
| search_energy_masked (pJ) | energy per search with four columns masked | at most 6.0 | 4.92 | | | | | met |
| search_history (%) | search time after a write and a read against after a matched search | at most 10 | 0.20 | 0.20 | 0.19 | 0.24 | 0.11 | met |
| read_values (bits) | wrong Q bits of the read bench | at most 0 | 0 | 0 | 0 | 0 | 0 | met |
| compact_d1_margin (ns) | latch strobe after the 100 mV split of the source word | at least 0 | 0.433 | 0.635 | 0.344 | 0.528 | 0.517 | met |

sense_latch_ss_hot sits in the ss_cold column and read_snm_sf_hot in the sf_cold column, each run at 85 C.

The core alone is signed off by `signoff/carm_core.toml`: zero DRC errors in KLayout and Magic, an LVS match of 1488 devices, and the row core_search_time, a one-bit miss in the farthest word and bit from the search enable at the line drivers to MATCH at 50% (at most 2.5 ns): 0.607 ns at tt, 0.970 ns at ss_cold and 0.441 ns at ff_hot on the extraction. Its bench also prints the extracted q/qb capacitance ratio of one cell (1.004) and the BL/BLB ratio (1.003).

The match line of a full match ends above the supply. The core bench at tt shows why: the line sits at 0.999 VDD at the end of precharge, rises to 1.028 VDD as PCHML_B turns the precharge device off and couples through its gate-drain overlap, and stands at 1.072 VDD at the sense instant after the eight search lines that cross it on met2 have risen during evaluation.

The crossings of the ranges (slow and hot, fast and hot at low supply, fast and cold at high supply, and the two wire crossings) are run outside CI by `make crossings`, which writes `doc/crossings.md`. Every block bench and every mismatch row holds there. Failures met on the way are in `doc/design_notes.md`, and the design review with its tests is in `doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. `signoff run` judges every row of a configuration at every corner, and only SIGNOFF PASS, its last line, is signed off. CI runs it on `signoff/sukmatch.toml` (the macro, kind models) and `signoff/carm_core.toml` (the drawn core, kind analog). Each run writes `build/signoff/NAME/report.json` and `build/signoff/NAME/spec/table.md` with every figure. The core ends SIGNOFF PASS. The macro ends SIGNOFF OPEN, because the agreement row and the parts listed in `signoff/pending` are not built, and CI prints that list before and after the runs. `.ci/run` exits 0 on SIGNOFF PASS or OPEN and 1 on FAIL.

## Running

Set up and run the whole circuit with the controller at tt, then run the tests:

```
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/sukmatch.toml system --corner tt
make test
```

`make all` builds the netlists, the core's layout, the bench stimuli and the controller. `make blocks` runs the block benches in `benches/blocks/` at the five corners, `make energy` splits the search energy by block, and `make crossings` runs the crossings. The stored words and operation sequences of the macro benches are in `tests/cases/`.

CI runs `bash .ci/run` in a clone with an empty HOME. It installs the Python packages of `requirements.txt` and checks for xschem, ngspice, iverilog, vvp, verilator, yosys, openroad, magic, netgen, klayout and signoff, with $PDK_ROOT holding sky130A. A macro run holds about 2.5 GB of memory, so `.ci/run` runs `signoff run -j N` with N the free memory divided by 3 GB, at most the number of cores. A machine needs about 3 GB free for each parallel run and 3 GB at the least, which runs the benches one at a time.

## Run times

The last whole CI run (commit a3c51d2) took 156 CPU minutes and 24 min 11 s of wall time on 8 cores with `-j 7`. CPU time of one run of each macro bench at its slowest corner, from that run:

| bench | content | slowest corner | CPU | time-out |
|---|---|---|---|---|
| search | 15 cycles: write, read, searches with and without the MSB masked, eight alternating searches, three with four columns masked | ss_cold | 317 s | 30 min |
| read | 4 cycles | sf_cold | 158 s | 20 min |
| compact | two runs of 8 cycles, at 100 MHz and at 200 MHz | sf_cold | 249 s | 30 min |
| handover | 10 cycles | sf_cold | 269 s | 30 min |
| system | 36 cycles with the controller in co-simulation | sf_cold | 758 s | 60 min |

The mismatch benches (sense, snm, write) take about a second a sample, and the core bench about 40 s a corner.
