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
| carm_cell | 6T latch with a 4T XOR pull-down onto the match line |
| carm_mlsense | match-line precharge, clocked sense inverter, flag latch, MATCH driver |
| carm_prewr | D and M latches, precharge and equaliser, grounding for mask and search hand-over, predrivers and line drivers, write-back select |
| carm_sense | two NMOS-input current-mirror preamplifiers, a latch on their outputs strobed at D1, SR hold latch, Q and write-back drivers |
| carm_predec | address latches, two 2-to-4 predecoders |
| carm_wldrv | XSEL latch, WL = WLEN·DEC + DW·XSEL, driver |
| carm_replica | replica word line and bit line with their detectors |
| carm_timing | op latches, phase gating of CLK, enables, D2 chain |

Leaf blocks are xschem schematics in `xschem/`, and the row, core, column and macro levels are SPICE in `spice/` with estimated wire loads. The controller is `rtl/sukmatch_ctrl.sv`.

## Operation

| op | P (CLK high, after the replica word line is low) | E (CLK low) |
|---|---|---|
| READ | bit lines precharged | WL(A) rises, preamplifiers on, latch strobed from the replica bit line |
| WRITE | bit lines precharged | drivers drive D, WL(A) rises |
| SEARCH | lines grounded, match lines precharged, flag latches opened | key released onto the lines, masked columns stay grounded |
| COMPACT | bit lines precharged | WL(N-1) rises, the sensed value drives the lines, DW raises WL(X) |

The controller launches each operation on the rising edge. MATCH and Q are captured on the next rising edge.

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

Figures come from one whole `signoff run signoff/sukmatch.toml` on 2026-12-23 (16 min 4 s on 8 cores), all on the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | from | status |
|---|---|---|---|---|---|---|---|---|
| search_time | at most 3.0 ns | 0.912 | 1.4 | 0.688 | 1.17 | 1.12 | schematic | met |
| miss_level | at most 0.3 VDD | 3.2e-06 | 2.6e-06 | 1.2e-04 | 2.0e-06 | 7.3e-05 | schematic | met |
| match_level | at least 0.8 VDD | 1.02 | 1.01 | 1.02 | 1.02 | 1.02 | schematic | met |
| read_access | at most 4.0 ns | 1.23 | 1.84 | 0.941 | 1.55 | 1.53 | schematic | met |
| compact_copy | at most 0 bits | 0 | 0 | 0 | 0 | 0 | schematic | met |
| read_snm | at least 120 mV |  | 349 (3σ) |  | 126 (3σ) | 348 (3σ) | schematic | met |
| search_energy | at most 6.0 pJ | 5.52 |  |  |  |  | schematic | met |
| agreement | at most 15 % | | | | | | model | pending: the model is not built |
| function_tt | at most 0 errors | 0 |  |  |  |  | schematic | met |
| function | at most 0 errors | 0 | 0 | 0 | 0 | 0 | schematic | met |
| logic_bench | at most 0 failures | 0 |  |  |  |  | logic and flow | met |
| logic_reset | at most 0 outputs | 0 |  |  |  |  | logic and flow | met |
| route_violations | at most 0 violations | 0 |  |  |  |  | logic and flow | met |
| setup_slack | at least 0 ns | 0.951 |  |  |  |  | logic and flow | met |
| hold_slack | at least 0 ns | 0.167 |  |  |  |  | logic and flow | met |
| compact_200mhz | at most 0 bits (stretch) | 0 | 32.0 | 0 | 20.0 | 0 | schematic | missed at ss_cold and sf_cold (stretch, gates nothing) |
| search_time_2ns | at most 2.0 ns (stretch) | 0.912 | 1.4 | 0.688 | 1.17 | 1.12 | schematic | met |
| handover | at most 0 bits | 0 | 0 | 0 | 0 | 0 | schematic | met |
| sense_latch | at most 0 bits | 0 (worst of 30) | 0 (worst of 30) | 0 (worst of 30) | 1 in 28 of 30 | 0 (worst of 30) | schematic | missed at sf_cold, listed |
| read_snm_sf_hot | at least 120 mV |  |  |  | 231 (3σ, at 85 C) |  | schematic | met |
| search_flags | at most 0 flags | 0 | 0 | 0 | 0 | 0 | schematic | met |
| search_history | at most 10 % | 0.337 | 0.396 | 0.224 | 0.347 | 0.207 | schematic | met |
| read_values | at most 0 bits | 0 | 0 | 0 | 0 | 0 | schematic | met |
| compact_d1_margin | at least 0 ns | 0.466 | 0.686 | 0.367 | 0.569 | 0.563 | schematic | met |

The rows handover, sense_latch, read_snm_sf_hot, search_flags, search_history, read_values and compact_d1_margin are the project's own, and every other limit is the specification's. Mismatch rows show the mean minus 3 sigma (3σ) or the worst of their 30 fixed-seed samples. The match level of a full match reads 1.01 to 1.02 VDD, so the match line ends slightly above the supply at the sense instant.

The stretch row compact_200mhz misses at ss_cold and sf_cold (32 wrong bits) and gates nothing. Every unmet item, and every part not built yet, is listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. `signoff run` judges every row of `signoff/sukmatch.toml` at every corner, and only SIGNOFF PASS, its last line, is signed off. The current verdict is not a pass, because of the items in `signoff/pending`.

## Running

Set up and run the whole circuit with the controller at tt, then run the tests:

```
python3 -m pip install -r requirements.txt && make all && signoff sim signoff/sukmatch.toml system --corner tt
make test
```

CI runs `bash .ci/run`, which installs what it uses, builds every view, runs the tests and runs `signoff run` on each configuration in `signoff/`.

## Run times

CPU time of each bench at tt, one `signoff sim` process each (2026-12-23), and of the whole sign-off run:

| bench | CPU at tt | content |
|---|---|---|
| search | 206 s | 12 cycles: write, read, searches with and without the MSB masked, eight alternating searches |
| read | 101 s | 4 cycles |
| compact | 274 s | two runs of 8 cycles, at 100 MHz and at 200 MHz |
| handover | 182 s | 10 cycles |
| system | 560 s | 36 cycles with the controller in co-simulation |
| snm | 1.3 s | one mismatch sample |
| sense | 2.0 s | one mismatch sample |
| flow | 398 s | stock OpenROAD flow and timing at both corners, 2 min 42 s wall |
| whole `signoff run` | 114.6 min | 16 min 4 s wall on 8 cores |
