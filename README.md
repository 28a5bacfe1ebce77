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

## Results

Figures come from one whole `signoff run signoff/sukmatch.toml` on 2026-12-23 (the run recorded below), all on the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

RESULTS_TABLE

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

RUN_TIMES
