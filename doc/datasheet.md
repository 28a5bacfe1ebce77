# sukmatch datasheet

sukmatch is a 16-word by 8-bit content-addressable and reentrant memory (CARM) hard macro on the SKY130 1.8 V devices (nfet_01v8 and pfet_01v8), with its controller sukmatch_ctrl on sky130_fd_sc_hd. It is the token-matching unit of a dataflow accelerator. A token's key is searched against every valid word in one cycle, every match is reported in priority order, a matched word is removed by the delayed write, which copies the top word N-1 into it within the same cycle, and a token that finds no partner is pushed at N.

These notes are for an integrator. Every figure names the run that made it. Where a figure comes from the whole CI run, that is `.ci/run` on commit 943b7e4 (2026-12-24), whose tables are `build/signoff/NAME/spec/table.md` and `values.csv` for each configuration (sukmatch, carm_core, carm_prewr, carm_sense).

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
 XSEL[15:0] ------------------^                  | carm_core (drawn)    |
                                                 | 16 x 8 carm_cell     |==> MATCH[15:0]
 D[7:0] M[7:0] -> carm_prewr x8 <==BL BLB==>     | 16 carm_mlsense      |
                  carm_sense x8 -------> Q[7:0]  +----------------------+
                  (column drawn)
                  (write-back to carm_prewr for the delayed write)
                         ^ Q, MATCH        | OP, A, XSEL, D, M
                         +-- sukmatch_ctrl (sky130_fd_sc_hd) --+
                                 ^ cmd_*        | rsp_*, count
```

The cell is a 6T latch with a 4T XOR pull-down onto a precharged, wired-AND match line. Bit lines double as search lines. The sense stage is a pair of current-mirror preamplifiers with a strobed latch and a hold latch. The drawn core (doc/carm_core.png) is 50.9 by 50.1 um, with cells of 5.2 by 3.0 um.

![drawn core](carm_core.png)

The column under each bit-line pair is drawn too: carm_prewr (18.8 um high) over carm_sense (25.0 um), 5.2 um wide at the cell pitch, with BL and BLB running straight through on met2 (doc/carm_column.png). In the sense stage the input pair, the mirror pair and the latch cross-couple are matched rows with a dummy at each end, and the two preamplifiers are mirror images about the column's centre, so BL and BLB see the same load: 8.24 and 8.26 fF of wire through the column. doc/carm_core_column.png shows eight columns 1 um under the core, an assembly for the picture only. Every macro figure below simulates the capacitance-only extractions of the core and the column; carm_timing, carm_replica, carm_predec and carm_wldrv are schematics with estimated wire loads.

![core over eight columns](carm_core_column.png)

## Pins of carm_macro

Pin loads are the block inputs that each pin drives, with its input latch open, from AC at 10 MHz with the pin held low and high (pin_loads block run at tt on the tree of b1df091). The wire from the pin to its block is not included. Every macro bench drives each input through 1 kOhm with 100 ps edges and loads every output with 10 fF.

| pin | dir | function | load, fF (low / high) |
|---|---|---|---|
| CLK | in | 100 MHz clock, 50% duty, through 500 Ohm in the benches | 3.39 / 3.07 |
| RST_B | in | reset, active low and asynchronous: clears the op latches; held low by the system reset at power-up | 7.38 / 7.40 |
| OP_RD, OP_WR, OP_SR, OP_CP | in | one-hot operation | 0.90 / 0.89 |
| A[3:0] | in | word address (READ, WRITE, the source N-1 of COMPACT) | 5.50 / 5.79 |
| XSEL[15:0] | in | one-hot target X of COMPACT | 5.85 / 5.71 |
| D[7:0] | in | write data or search key | 8.32 / 7.72 |
| M[7:0] | in | search mask, 1 masks a bit | 4.79 / 4.54 |
| Q[7:0] | out | read data, held through the next P | drives 10 fF |
| MATCH[15:0] | out | match flags, held through an operation that is not a search; in the P of a search they are reset high, after a dip low when that search follows another operation | drives 10 fF |
| VDD, VSS | | 1.62 to 1.98 V | |

## Operation

The cycle is 10 ns. P (precharge) is the high phase and E (evaluate) the low phase. The controller changes the inputs just after the rising edge, the macro's input latches stay open through P, and they close at the falling edge, where E starts. MATCH and Q are captured on the next rising edge.

| op | P | E |
|---|---|---|
| READ | bit lines precharged | WL(A) rises, preamplifiers on, latch strobed at D1 from the replica bit line |
| WRITE | bit lines precharged | the drivers drive D, WL(A) rises |
| SEARCH | lines grounded, match lines precharged, flag latches open (they stay open from one search to the next) | key released onto the lines once their ground lets go, masked columns stay grounded, missing words pull MATCH low |
| COMPACT | bit lines precharged | WL(N-1) rises, the latched value drives the lines full swing, DW raises WL(X) at D2 |

Timing against CLK at tt and at the slowest corner. The block delays come from the block runs of the model bench, and the search time and read access from the search and read benches, all in the whole CI run.

```
           P (high)                    E (low)                         next P
CLK   ____/''''''''''''''''''''''''''''\_______________________________/''''''
                                        |
SEARCH  OP_SR,D,M ==X== (after the rise, latched at the fall)
        MATCH ______/''''' t_flag_open ''''''''''''''\__ miss: search time
        SL    ________________________________/''''''' t_search_enable + t_search_line
READ    WL(A) _________________________________/''''''''''''''''''\____
        STROBE ___________________________________________/'''\_______ D1
        Q     ==============================================X========== D1 + t_sense
WRITE   WL(A) _________________________________/''''''''''''''''''\____
COMPACT WL(N-1) ______________________________/''''''''''''''''''''''\__
        STROBE ___________________________________________/'''\______ D1
        WL(X) ______________________________________________/'''''''''\_ D2 to after the next rise
```

| interval, after CLK fall unless named | tt, ns | slowest, ns (corner) |
|---|---|---|
| CLK rise to MATCH high in a search's P after a read (t_flag_open) | 2.29 | 3.44 (ss_cold) |
| SEN at the line drivers (t_search_enable) | 0.621 | 0.937 (ss_cold) |
| search line at 50% after SEN (t_search_line) | 0.332 | 0.514 (ss_cold) |
| MATCH of a one-bit miss at 50% (search time) | 1.38 | 2.15 (ss_cold) |
| the same from the launching rising edge | 6.38 | 7.15 (ss_cold) |
| WL(A) at 50% (t_word_line) | 0.476 | 0.708 (ss_cold) |
| STROBE, D1 (t_strobe) | 0.911 | 1.37 (ss_cold) |
| Q at 50% (read access) | 1.30 | 1.97 (ss_cold) |
| the same from the launching rising edge | 6.30 | 6.97 (ss_cold) |
| DW, D2 (t_delayed_write) | 1.65 | 2.52 (ss_cold) |

The controller launches each operation on the rising edge, and the macro samples it at the falling edge 5.0 ns later, where E starts, so search time and read access are specified from CLK fall and given here from the launching rising edge as well, 5.0 ns more at 100 MHz. SEN now waits for the bit-line ground to let go, which put t_search_enable at 0.621 ns against 0.304 ns in the run on b1df091, and the drawn column's extraction slows the search line and the sense stage, so the search time went from 1.02 to 1.38 ns at tt and from 1.60 to 2.15 ns at ss_cold, and read access from 1.22 to 1.30 ns and from 1.83 to 1.97 ns.

WL(X) of a compact closes after the next rising edge. P starts only when the replica word line is low, and that line now falls after the later of WLEN and DW, so the lines are neither grounded nor precharged under an open word line: the first line edge of the next P follows WL(X) below 0.1 VDD by at least 0.33 ns (row wlx_guard, ff_hot).

### Power-up and reset

The op latches of carm_timing are closed while CLK is low, so a macro that powers up with a stopped or gated clock may hold several operations, with word lines open against the write drivers. RST_B clears the four op latches whether or not the clock runs, and every word line, driver, search line and sense enable is gated by a latched operation, so the macro is idle while RST_B is low and after its release until the first P loads an operation. The other input latches (A, XSEL, D, M) are not reset; the first P loads them. sukmatch_ctrl drives RST_B straight from its rst_n, not through a flop, so the system reset reaches the macro before the clock runs. The array's contents are unknown after power-up, and a word must be written before it is read or searched, which the controller's N = 0 after reset already ensures.

The read bench powers the macro up with CLK held low for 20 ns, every op latch and XSEL latch set (the worst latched state) and RST_B asserted, releases RST_B 1 ns before the first rising edge, and then writes, reads and searches. The rows powerup_current (the supply current held low against the idle macro's, at most 2) and powerup_cycles (errors after the hold, 0) hold at every corner. With RST_B held high instead, the same case draws 112 uA at tt, 166 times the idle macro, with the read bench's preloaded words and its A, D, M and sense hold latches at zero (one run at tt on a copy of the read bench with the extracted core, made in the work that landed as b1df091). That figure holds for that state alone. With RST_B held high the current depends on the stored words as well as on every latch, and it can be far higher: the latched read keeps SAE and STROBE on, the open word lines can set a column's sense hold latch against the key, and the write-back drive then fights the search driver on that column's bit lines, in every column at once.

### Setup and hold

The inputs are taken by latches that are open in P and close at the falling edge. Every macro bench switches its inputs 0.3 ns after the rise with 100 ps edges, and the handover bench switches them 0.05 ns after the rise at every corner, which the row handover holds. The system bench drives the macro through bridges with the controller's clock-to-output at the corner (0.17 ns at ff to 0.61 ns at ss cold, dfxtp_1), and the row function holds at every corner. Inputs that change from 0.05 to about 0.7 ns after the rise have therefore been run. A minimum setup before the falling edge and a minimum hold after it were not characterised.

### Output valid times

MATCH is valid by the search time after the falling edge, at most 2.15 ns (ss_cold), and Q by the read access, at most 1.97 ns. Both hold until the next rising edge, the sense instant, 5 ns after the fall, and Q holds through the next P. MATCH holds through a following operation that is not a search, because that operation's bit-line precharge waits for the flag latches to close (the handover bench counts a flag that moves there as an error). In the P of a search MATCH is reset high, and where the search follows another operation every MATCH first dips low, from about 1.45 to 2.3 ns after the rising edge at tt, since the flags read match lines that the other operation discharged. Nothing should sample MATCH in P.

## Supply, temperature and simulation resources

| item | value |
|---|---|
| supply | 1.62 to 1.98 V, one rail for core and periphery |
| temperature | -40 to 85 C |
| clock | 100 MHz from the bench |
| corners | tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C), sf_cold (1.62 V, -40 C), fs_hot (1.62 V, 85 C) |
| memory of one macro simulation | about 2.5 GB |
| CPU of the slowest macro run | 531 s for the system bench at ss_cold |
| whole CI run | 205.7 CPU minutes and 34 min 16 s of wall time on 8 cores |

Nothing is trimmed, so every margin below is untrimmed.

## Controller interface

sukmatch_ctrl takes one command at a time on a valid-ready handshake and answers in order on rsp_*. The codes are defined once in rtl/sukmatch_pkg.sv.

| port | dir | width | function |
|---|---|---|---|
| clk, rst_n | in | 1 | clock (the macro's CLK), synchronous reset, active low; also passed straight to the macro's RST_B as rst_b |
| cmd_valid, cmd_ready | in, out | 1 | handshake; a command is taken on a rising edge with both high |
| cmd_op | in | 3 | command code |
| cmd_addr | in | 4 | word address |
| cmd_data, cmd_mask | in | 8 | data or key, and the mask (1 masks a bit) |
| rsp_valid | out | 1 | a response this cycle |
| rsp_kind | out | 3 | response code |
| rsp_addr, rsp_data | out | 4, 8 | address and data of the response |
| rsp_last | out | 1 | last response of its command |
| count | out | 5 | N, the number of valid words (0 to 16) |

| command | code | action | responses |
|---|---|---|---|
| WRITE | 0 | store cmd_data at cmd_addr, N = max(N, cmd_addr + 1) | DONE |
| READ | 1 | read cmd_addr | DATA with the word |
| SEARCH | 2 | search cmd_data under cmd_mask among words 0 to N-1 | one MATCH a matching address, lowest first, rsp_last on the last, or one MISS |
| TOKEN | 3 | search, then compact the lowest match X (N-1 copied into X unless X is N-1, N decremented), or push the key at N if no word matches, or nothing if N is 16 | COMPACTED with X, PUSHED with N, or FULL |
| CLEAR | 4 | N = 0 | DONE |
| any other | 5 to 7 | nothing; no word and not N changes | ERROR with cmd_addr |

| response | code |
|---|---|
| DATA | 0 |
| MATCH | 1 |
| MISS | 2 |
| PUSHED | 3 |
| COMPACTED | 4 |
| FULL | 5 |
| DONE | 6 |
| ERROR | 7 |

Responses come in command order. A command's first response comes two rising edges after it is taken. cmd_ready stays low from a SEARCH or TOKEN until its last response, so no write or compact can come between a search and its answers. A push stores the whole of cmd_data, masked bits included. Words at N and above keep their old contents and are never reported.

## Electrical characteristics

Figures are from the whole CI run on 943b7e4. "extracted" is the macro with the capacitance-only extractions of the drawn core and column and the rest of the macro on its schematic with estimated wire loads, "schematic" a block on its schematic, "model" the real-number model. The mismatch rows take 30 fixed-seed samples.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | from | bench |
|---|---|---|---|---|---|---|---|---|
| search_time, ns | at most 3.0 | 1.38 | 2.15 | 1.03 | 1.80 | 1.73 | extracted | search |
| miss_level, VDD | at most 0.3 | 2.9e-06 | 2.9e-06 | 1.0e-04 | 2.0e-06 | 6.6e-05 | extracted | search |
| match_level, VDD | at least 0.8 | 1.05 | 1.05 | 1.05 | 1.05 | 1.05 | extracted | search |
| read_access, ns | at most 4.0 | 1.30 | 1.97 | 0.997 | 1.67 | 1.61 | extracted | read |
| compact_copy, bits | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted | compact |
| read_snm, mV, mean minus 3 sigma | at least 120 | | 378 | | 299 | 374 | schematic cell | snm |
| search_energy, pJ, one search in a run of back-to-back searches | at most 6.0 | 5.73 | | | | | extracted | search |
| agreement, % | at most 15 | 0.91 | 2.95 | 1.12 | 3.76 | 1.94 | model against extracted | model |
| function_tt, errors | at most 0 | 0 | | | | | extracted, controller in co-simulation | system |
| function, errors | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted, controller in co-simulation | system |
| logic_bench, failures | at most 0 | 0 | | | | | logic, behavioural macro | logic |
| logic_reset, unknown outputs | at most 0 | 0 | | | | | logic | logic |
| route_violations | at most 0 | 0 | | | | | stock flow | flow |
| setup_slack, ns | at least 0 | 0.919 | | | | | stock flow, worst of slow and fast | flow |
| hold_slack, ns | at least 0 | 0.155 | | | | | stock flow, worst of slow and fast | flow |
| compact_200mhz, bits (stretch) | at most 0 | 0 | 150 | 0 | 38 | 32 | extracted | compact |
| search_time_2ns, ns (stretch) | at most 2.0 | 1.38 | 2.15 | 1.03 | 1.80 | 1.73 | extracted | search |

A search that follows a NOP, READ or COMPACT, as every search that sukmatch_ctrl issues does, draws more than the specification's 6 pJ in its own cycle at tt (a copy of the search bench on 0ca5940, extracted core and column). FLAGEN stays high only through back-to-back searches, so it rises again in the P of such a search.

The model's one-bit miss against the transistors' in the model bench's masked search: 1.362 against 1.375 ns at tt, 2.083 against 2.146 at ss_cold, 1.013 against 1.024 at ff_hot, 1.728 against 1.796 at sf_cold and 1.689 against 1.722 at fs_hot. No model parameter is solved from a compared time, so the agreement is a prediction. The logic and flow rows run at no transistor corner and are entered under tt. The stretch rows gate nothing. compact_200mhz is missed at ss_cold, sf_cold and fs_hot, with 150, 38 and 32 wrong bits against 38, 32 and 20 on b1df091, since the drawn column slows the 2.5 ns P of a 200 MHz cycle. search_time_2ns is missed at ss_cold, 2.15 ns.

Rows of the project:

| row | what it holds | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | from |
|---|---|---|---|---|---|---|---|---|
| handover, bits | READ, WRITE and COMPACT each followed by SEARCH, then read-back, inputs 0.05 ns after CLK rise | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| sense_latch, bits, worst of 30 | 100 mV split latched in both polarities | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted sense stage |
| sense_latch_ss_hot, bits, worst of 30 | the same at ss, 1.62 V, 85 C | at most 0 | | 0 | | | | extracted sense stage |
| write_margin, VDD, mean minus 3 sigma | bit-line write margin of one cell | at least 0.1 | | | | | 0.123 | schematic cell |
| read_snm_sf_hot, mV, mean minus 3 sigma | read margin at sf, 1.62 V, 85 C | at least 120 | | | | 267 | | schematic cell |
| search_flags, flags | wrong or dipping MATCH flags in the search bench | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| search_energy_masked, pJ | energy of one search in a run of back-to-back searches with four columns masked | at most 6.0 | 4.88 | | | | | extracted |
| search_history, % | search after a write and a read against after a matched search | at most 10 | 0.07 | 0.09 | 0.03 | 0.08 | 0.02 | extracted |
| read_values, bits | wrong Q bits of the read bench | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| powerup_current, x idle | supply current held low from power-up in the worst latched state with RST_B asserted, against the idle macro | at most 2 | 0.91 | 0.82 | 1.02 | 0.79 | 0.98 | extracted |
| powerup_cycles, errors | wrong flags, stored bits and first Q after the power-up hold | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| read_split, V | least bit-line split at STROBE over every read | at least 0.15 | 1.32 | 1.29 | 1.42 | 1.39 | 0.977 | extracted |
| compact_split, V | least bit-line split at STROBE over every compact | at least 0.15 | 1.32 | 1.28 | 1.42 | 1.39 | 0.978 | extracted |
| wlx_guard, ns | WL(X) below 0.1 VDD to the next P's first line edge | at least 0.1 | 0.456 | 0.672 | 0.352 | 0.569 | 0.575 | extracted |
| sense_offset, mV, sigma of 30 | input-referred offset of the sense stage | at most 25 | 17.3 | 18.0 | 20.5 | 23.4 | 17.8 | extracted sense stage |
| sense_offset_ss_hot, mV, sigma of 30 | the same at ss, 1.62 V, 85 C | at most 25 | | 19.1 | | | | extracted sense stage |
| compact_d1_margin, ns | latch strobe after the 100 mV split of the source word | at least 0 | 0.482 | 0.710 | 0.385 | 0.600 | 0.567 | extracted |
| model_miss2, % | model against transistors, two-bit miss under a mask | at most 15 | 1.20 | 1.19 | 0.17 | 0.94 | 0.81 | model against extracted |
| model_miss4, % | model against transistors, four-bit miss under a mask | at most 15 | 3.28 | 4.52 | 1.72 | 1.60 | 3.67 | model against extracted |
| model_split, % | model against transistors, CLK fall to a 100 mV read split | at most 15 | 6.34 | 7.77 | 5.40 | 6.38 | 7.80 | model against extracted |
| model_traffic, responses | wrong or missing responses in 5,000 random commands on the controller around the model | at most 0 | 0 | 0 | 0 | 0 | 0 | model |
| agreement_tt, % | agreement at tt alone, the row the model's planted fault is aimed at | at most 15 | 0.91 | | | | | model against extracted |
| search_energy_margin, pJ | search_energy with 10% kept for the periphery still to be drawn | at most 5.4 | 5.73, missed (pending) | | | | | extracted |
| search_energy_masked_margin, pJ | search_energy_masked with the same 10% kept | at most 5.4 | 4.88 | | | | | extracted |
| column_balance, % | BL against BLB wire through the drawn column | at most 1 | 0.26 | | | | | extraction |
| prewr_line_rise, ns | SEN to the far end of a 50 fF search line at 50%, drawn line driver (signoff/carm_prewr.toml) | at most 0.6 | 0.297 | 0.440 | 0.234 | 0.406 | 0.357 | extracted carm_prewr |

The sense rows are held by signoff/carm_sense.toml on the drawn sense stage's extraction. sense_latch_ss_hot and sense_offset_ss_hot are entered under ss_cold and read_snm_sf_hot under sf_cold, each run at 85 C. The sense offset is the DC balance of the two preamplifiers with their outputs held at half the supply, plus the latch's DC balance referred to the lines through the preamplifier's gain at the strobe (doc/design_notes.md). On the extraction the gain at the strobe is lower than on the schematic (4.7 against 6.2 at tt, since out and outb carry 3.8 fF of wire each), so the latch's part weighs more and the sigma rose from 19.6 to 23.4 mV at sf_cold. The least split at STROBE, 0.977 V at fs_hot, is more than 40 times the largest offset sigma. The core alone is signed off by signoff/carm_core.toml with zero DRC errors in KLayout and Magic, an LVS match of 1488 devices, and core_search_time (search enable to MATCH, at most 2.5 ns) of 0.607, 0.970 and 0.441 ns at tt, ss_cold and ff_hot on the extraction.

The crossings of the ranges (slow and hot, fast and hot at low supply, fast and cold at high supply, and wire capacitance at 0.85 and 1.15 of its estimate) are in doc/crossings.md, from `make crossings` on eb01cf8. Every block bench and mismatch row holds there.

## Curves

The plots are made by `make figures` (benches/figures.py) from its own signoff sim runs. The search, read, compact, snm and sense runs were made on the tree of 2c461a1, whose circuits are those of fee5b27 and 1c1b956 (the search case then had 15 cycles, and the plot shows cycle 2, which is unchanged). The energy run is on fee5b27, and the corner search times come from the whole CI run. None of these plot runs was repeated on b1df091 or on 943b7e4, so the plots show the macro before RST_B, the new replica word line, the flag-latch and SEN timing and the drawn column. On 943b7e4 the search time at tt is 1.38 ns against the 1.02 ns of the search plot, read access 1.30 ns against 1.22 ns, and the energy of one search in a run of back-to-back searches 5.73 pJ, split as carm_core 2.51, carm_prewr 2.12, carm_timing 1.01 and the rest 0.09 pJ (energy bench at tt before 8c66d91, on the same circuits), against the split of the energy plot.

A one-bit miss against a full match in one search at tt (search bench, extracted core): the missing word's match line passes its trip and MATCH falls 1.02 ns after CLK, while the full match stays above VDD.

![search](search.png)

A read at tt (read bench): the word line, one bit-line pair, STROBE at D1 and Q, which reaches 50% 1.19 ns after CLK for this bit.

![read](read.png)

A delayed write at tt (compact bench): WL(15) reads N-1 (0xAA), the sensed value drives BL0 low full swing, and WL(14) rises at D2 and copies it into word 14 (0x55) with word 15 intact.

![delayed write](delayed_write.png)

The read butterfly of the nominal cell at sf_cold, the lowest of the 1.62 V corners at 360 mV with no mismatch (snm bench).

![butterfly](butterfly.png)

The sense stage over 30 mismatch samples at sf_cold with the 100 mV line split (sense bench): every sample latches right, and the least preamplifier split at the strobe is 175 mV.

![sense split](sense_split.png)

Search time at the five corners (whole CI run) and at the crossings (doc/crossings.md).

![search time](search_time.png)

Energy by block of one search in a run of back-to-back searches at tt (energy bench on fee5b27, extracted core), 5.72 pJ in all.

![energy](energy.png)

## Noise of the sense preamplifier

This is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure comes from .noise at the preamplifier's bias point in the sense phase (BL at its precharge level and BLB 100 mV below it, SAE high, STROBE low), integrated from 1 Hz to 833 MHz, half the inverse of the 0.6 ns from SAE to STROBE (sense_noise block run).

| corner | input-referred noise, mV rms | 100 mV split over the noise |
|---|---|---|
| tt | 0.88 | 113 |
| ss_cold | 0.98 | 102 |
| ff_hot | 0.84 | 119 |
| sf_cold | 1.03 | 97 |
| fs_hot | 1.01 | 99 |

The noise is two orders below the split, and far below the spread from mismatch that the sense_latch row covers. The sampled kT/C noise of a 35 fF line, about 0.34 mV, is not included.

## Stability and start-up

The macro has no feedback amplifier and no self-biased block. The preamplifiers are open-loop current mirrors switched by SAE, the latches regenerate by design and are reset every cycle, and every bias is a supply or a clock phase, so no stability or start-up row applies.

## Changes from the published 5 V design

The design carries the 5 V CARM of "A Study on the Design of Content Addressable and Reentrant Memory (CARM)" (Korea University, 1991, translated from Korean), sections II.1 (memory cell) and II.8 (reentrant operation), to 1.8 V.

- The cycle shrinks from tens of nanoseconds to 10 ns, with precharge in the high phase and evaluation in the low phase, to run at the accelerator's 100 MHz clock. The search takes at most 2.15 ns of the 5 ns low phase.
- The bit lines stay shared with the search lines, as in the published cell, to keep the cell at ten devices. This forces grounded lines during match precharge and a guarded hand-over between phases, where P waits for the replica word line to fall.
- The delayed write is timed by a replica bit line, not a fixed delay, because a fixed chain does not follow the cell current across the skew corners (sf and fs).
- A reset pin clears the operation latches, since the macro's input latches are closed whenever the clock is low and the published design assumed a running clock at power-up.
- The sequential address encoder and the ROM encoder move into the controller as a priority encoder over the valid matches. The macro then keeps one flag a word, and the controller resolves priority within its own cycle (setup slack 0.92 ns at the slow corner, stock flow).
- The mask covers every bit rather than the MSB alone, so that any field of a token's key can be left out of a match. A masked column grounds both of its lines and draws no stack current.

## What was not checked

- A minimum setup and hold of the macro inputs against the falling edge, and the macro's behaviour with inputs that change during E.
- Pin loads at corners other than tt, and the wire between a pin and its block.
- The rest of the macro as drawn: the core and the column are laid out and extracted, and carm_timing, carm_replica, carm_predec and carm_wldrv carry estimated wire loads, with no layout, DRC or LVS. The column under the core (doc/carm_core_column.png) is an assembly for the picture: the stacked column passed the kit's KLayout deck, and nothing ran DRC or LVS on the columns under the core. D and M reach the column's bottom edge on met4 over carm_sense, and that wire is in no extraction.
- Resistance of the core and column wiring (the extractions are capacitance only) and inductance.
- Mismatch in the macro runs: mismatch is run on the cell (read and write margins) and the sense stage only, and the crossings are block benches.
- Leakage and retention over time, power-up contents (the model starts from zeros), and supply noise or droop.
- Power-up with a ramping supply: the power-up case starts at full supply with the latches set by .ic. RST_B's release was run only with CLK low, 1 ns before the first rising edge, and no recovery time against CLK was characterised.
- Transient noise of any kind; the preamplifier noise above is an estimate.
- The stretch rows compact_200mhz (missed at ss_cold, sf_cold and fs_hot) and search_time_2ns gate nothing.
