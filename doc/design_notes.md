# Design notes

Failures met while building the first cut, each with its cause and fix. Figures name the bench or block run that made them, and all come from the schematic with estimated wire loads, at tt unless a corner is named.

## Netlists

- **Internal nets merged with ports.** A leaf cell had an internal net `a0` beside its port `A0`. ngspice folds node names to lower case, so the two became one net and the predecoder shorted its own latch. Internal nets now have names that differ from every port in more than case.
- **A net named gnd.** ngspice treats `gnd` as node 0 wherever it appears, so a local ground-side net named `gnd` inside a cell was tied to the global ground. The net was renamed.

## Search path

- **Search lines too slow.** The first predriver gated the line drivers through two stages and the far end of a 35 fF search line reached 50% 0.31 ns after SEN at tt (prewr_drive block run). A single complex gate now forms the pull-up enable, PU_B = !(data·(WDE + SEN·!M)), which brought the rise to 0.16 ns.
- **MATCH buffer too slow.** The first match sense took 0.20 ns from the match line trip to MATCH at 50% into 10 fF (mlsense_path block run). The sense inverter is now clocked by FLAGEN and drives a sized buffer, giving 0.147 ns at tt.

## Whole macro

- **Operating point with the clock low.** The first macro read bench started with CLK low, so the op latches in carm_timing were closed at the operating point and settled at arbitrary values. WLEN, SEN and WDE could all be asserted together, the supply drew 7.9 mA of contention, dynamic gmin stepping failed and the transient crawled at about 200 ms a time point, ending with 40 wrong bits. Every bench clock now starts high, so the latches are transparent while the operating point is solved and the first cycle begins at time zero. The decks also select KLU, which took the 2-cycle read from 34 s to 21 s of transient time.
- **Measurement of a clock that starts high.** The waveform checks counted cycles from rising crossings only and lost the first cycle. A clock that starts high now opens a cycle at time zero (`clock_edges`, with its own test).

## Sense stage

- **Resistive-load preamplifier with no gain.** The first carm_sense used always-on long PMOS loads on an NMOS pair. With both bit lines near VDD the pair ran in triode and both outputs sat at 0.53 V with a 4.5 mV split for a 100 mV input, so Q never switched in the sense deck. The preamplifier is now a pair of NMOS-input current-mirror amplifiers, one for each output.
- **Latch kickback.** With the mirror outputs on the gates of a StrongARM latch, the strobe pulled both high-impedance outputs down by about 0.4 V, below the latch's input threshold, and the latch failed to resolve in 0.35 ns at tt. The latch is now a cross-coupled pair built on the preamplifier outputs themselves, with a foot and head switched by STROBE, so kickback has nowhere to go. The preamplifier tails are switched off at the strobe, so the latch regenerates alone, and a NAND pair into an SR latch keeps Q and WBACK through the next P phase.
- **SAE loaded by long tail gates.** Tails of 0.5/3 um on SAE added about 28 fF a column. In the macro SAE then rose over 1 ns, the idle pull-ups fought the preamplifier, and every bit read inverted (read bench, 56 wrong bits). The long tail devices now have their gates tied high and SAE drives one short switch per column.
- **Output common mode across the skew corners.** The mirror output level moves with the ratio of NMOS to PMOS strength, so the latch sees a low common mode at sf_cold (fast NMOS, slow PMOS, cold) and a high one at fs_hot. Attempts, each run as the sense bench with 30 mismatch samples at every corner:
  1. Tails of 0.42/2 um on SAE, latch on the preamplifier outputs, preamplifier off at the strobe: at least 21 of 30 samples fail at sf_cold, where both outputs sink to about 0.5 V and the latch cannot regenerate. The other corners pass.
  2. Tails of 0.5/3 um on SAE: 2 of 30 samples fail at sf_cold, the best figure so far, but the SAE load broke the macro read (see above), so this sizing was not kept.
  3. Tails of 0.5/3 um with their gates tied high and SAE on one short switch (the first cut): 28 of 30 samples fail at sf_cold (whole signoff run of 2026-12-23), reading a 0 with both outputs near 0.65 V and a 0.1 V split. tt, ss_cold, ff_hot and fs_hot pass.
  4. As 3, with the mirror gates held low while idle so the high side starts with its mirror on: 30 of 30 fail at sf_cold and 20 of 30 at ss_cold, so it was undone.

  5. Mirror PMOS at L 0.15 with the tail at L 3: 30 of 30 at the five corners, but sample 22 of 30 gives no Q edge at ss, 1.62 V and 85 C (sense bench, 2026-12-23).
  6. Mirror PMOS at L 0.15 and the tail at L 2 (the current design): 30 of 30 at the five corners and at ss, 1.62 V and 85 C. The worst no-mismatch split at the strobe is 0.18 V at ss and 85 C, and the split at sf_cold runs from 0.17 to 0.41 V over the 30 samples, where Q follows the strobe by up to 0.91 ns (sense bench, 2026-12-23).

  The cause was the mirror PMOS, not the tail. At sf, 1.62 V and -40 C the 4/0.3 um device needs up to 1.25 V of |Vgs|, which pins the mirror node low and lets the fast NMOS pair pull both outputs down. At L 0.15 its threshold is lower and the mirror node stays high, and the shorter tail gives the preamplifier the current that the slow-NMOS hot case needs. The read bench gives 1.23 ns access at tt and the compact and system benches pass at tt with the new stage.

## Benches

- **Stored words lost on the extracted core.** The first search run on the extracted core reported `IC on non-existent node` for every cell and started from unknown words. The .ic and .save lines named the storage and match-line nodes hierarchically (xrow3.xcell5.q), while the extraction is flat (xrow3_xcell5_q), and signoff does not translate the names. The stimuli and checks now take the node names from one place, `cell_node` and `line_node` in benches/scenarios.py, which give the flat names, and the search run at ss_cold then stored every word.
- **A write-cycle check that caught the compact.** The timing_phases block run printed only `done = 1`. Its unused DW check took the maximum of DW from 30 ns, which falls in the E phase of the compact before the write, so DW was always high there. The window now starts at 36 ns, in the write cycle, and the bench prints its phase times and an error count.

## Cell margins

- **A folded butterfly read as a closed eye.** With 0.84 um pull-downs, sample 21 of the snm bench at sf_cold gave 1.4 mV while the other 29 gave 259 to 348 mV, which set the mean minus 3 sigma to 126 mV. In that sample the two read transfer curves run at a gain near one over 0.2 V and cross three times there, so the butterfly has a small third stable point between two metastable ones. The measurement took the eye of each metastable point up to its neighbouring crossing and found only the small lobes. It now ends the eye of each stored state at the first and the last metastable point, which gives 264 mV at sf_cold and 231 mV at sf, 85 C for the same cell (snm bench, 2026-12-23). The case is kept as a test with a known answer. With the corrected figure the sf cell is worse hot than cold, so the project row read_snm_sf_hot holds the worst read margin.
- **Read margin.** The pull-downs went from 0.84 to 1.0 um, which removes the fold (three crossings in every butterfly of the 120 samples at ss_cold, sf_cold, fs_hot and sf at 85 C) and gives 299 mV at sf_cold and 267 mV at sf, 85 C, mean minus 3 sigma. 1.2 um gave 330 and 296 mV, and a longer access device (L 0.18) gave 138 mV at sf_cold with the old measurement. We stopped at 1.0 um because the write margin is the tighter of the two: it falls from 0.130 to 0.123 VDD at fs_hot with 1.0 um and to 0.114 VDD with 1.2 um, against its 0.1 VDD row. The XOR stacks are unchanged, so the one-bit-miss discharge is the same.
- **Write margin.** The write bench ramps the BL line driver of carm_prewr over 200 ns with WL and BLB high and reads BL where q crosses qb. With 1.0 um pull-downs it gives 0.123 VDD at fs_hot, mean minus 3 sigma of 30 samples, with a sigma of 0.036 VDD (write bench, 2026-12-23).

## Search energy

- **Energy over the limit.** The first macro search bench gave 6.20 pJ a search at tt against 6 pJ. The line drivers had been sized for 0.15 ns into a 50 fF line, far inside the search budget, and their gates and junctions toggled on every search. Drivers of 3.5 um (PMOS) and 1.5 um (NMOS) with 1 um predriver stacks brought the search bench to 5.52 pJ, while the search time at tt moved from 0.88 ns to 0.91 ns (search bench at tt, before and after).
- **Breakdown by block.** The energy bench (`make energy`) runs the alternating searches of the search bench (eight in the runs below, four since the case was cut) on a copy of the macro levels with a 10 mOhm meter in the supply of each block. 0 V sources in the same places left the macro without an operating point. On the schematic core, whose wire loads had already been removed for the drawn core, it gave the figures below at tt (energy bench, 2026-12-23).

  | block | before, pJ | after, pJ |
  |---|---|---|
  | carm_core: match-line precharge, sense, flag latches, MATCH | 2.07 | 2.04 |
  | carm_prewr x8: line charge, drivers, predrivers, grounding, D and M latches | 1.81 | 1.36 |
  | carm_timing: phase drivers and their lines (INLAT, GND_BL, PCHML_B, FLAGEN, SEN) | 1.01 | 0.98 |
  | carm_wldrv x16, carm_predec, carm_replica, carm_sense x8 | 0.09 | 0.09 |
  | total | 4.98 | 4.47 |

  The review estimated about 0.45 pJ more once the bit and match lines are extracted, which would have left 2% against the limit. In carm_prewr the line drivers went from 3.5 and 1.5 um to 2.0 and 1.0 um, their predriver inverters from 1.26/1.68 to 0.84/1.26 um, the predriver stacks from 1.0 to 0.7 um, and the grounding devices from 1.0 to 0.6 um with their gate from 0.84/1.26 to 0.42/0.84 um. The search time at tt went from 0.831 to 0.854 ns, 1.33 ns at ss_cold and 1.05 ns at fs_hot, and the compact, handover and read benches still pass at fs_hot and ss_cold (search bench at the three corners, schematic core without wire loads, 2026-12-23). The far end of a 50 fF line now reaches 50% 0.29 ns after SEN at tt and 0.42 ns at ss_cold (prewr_drive block run).
- **Energy before the column was drawn.** The energy bench on 06837c6 split the 5.72 pJ of a search at tt as carm_core 2.68 pJ, carm_prewr 1.78 pJ, carm_timing 1.17 pJ, carm_wldrv 0.08 pJ and the rest 0.01 pJ. A copy of the search bench with a meter in the supply of each phase driver of carm_timing and of each device group of one carm_prewr found the timing block's share in FLAGEN (0.25 pJ), INLAT (0.25 pJ), PCHML_B (0.14 pJ), SEN (0.11 pJ), GND_BL (0.09 pJ) and its inner nodes (0.33 pJ). FLAGEN fell for about 0.5 ns at the start of every search's P, between CLK rising and the delayed GND_BL reopening the flag latches, so the line and the sixteen flagen_b inverters of the core toggled once a search.
- **Flag latches held open across searches.** FLAGEN now follows the latched search operation, so it stays high through back-to-back searches and closes only when a P loads another operation. The delayed reopening existed to keep the flags from reading match lines that another operation had discharged. Now the flags read them in the P of a search that follows another operation, so every MATCH is low from about 1.45 to 2.3 ns after the rising edge at tt, until the match-line precharge resets it (search bench at tt, cycle 2). Nothing samples MATCH in P, and the datasheet never promised it. A non-search after a search must not disturb the held flags, so its bit-line precharge (PCH_B) now waits for FLAGEN to fall, through an inverter on the FLAGEN line and a third input of the PCH_B gate. A copy without that wait also held MATCH through a write, a compact and a read after a search at tt, ff_hot and ss_cold (handover bench), so the wait is an ordering by construction and not the fix of a failure seen. The handover bench now counts a flag that changes during the operation after a search as an error. The search bench gave 5.20 pJ at tt instead of 5.72 pJ, with a search time of 1.016 ns instead of 1.023 ns (search bench on a copy, schematic column).
- **SEN after the ground lets go.** The line drivers and the grounding devices of carm_prewr were both on for a moment at the start of E, since SEN rose two stages before GND_BL had switched the grounding off. SEN's gate now takes GND_BL's own input as a third input, so SEN rises after the grounding is released. The search bench gave 5.07 pJ at tt against 5.20 pJ, and the search time went from 1.016 to 1.238 ns at tt and to 1.907 ns at ss_cold (search bench on copies, schematic column). Two other orders cost more than they saved. SEN held until PCHML_B had risen gave 5.64 pJ (from 5.72) with the search time at 1.525 ns, and PCHML_B released from P itself, two stages earlier, raised the energy to 5.26 pJ from 5.20 pJ.
- **After the timing changes.** The energy bench split the 5.07 pJ as carm_core 2.51 pJ, carm_prewr 1.64 pJ and carm_timing 0.83 pJ, against 2.68, 1.78 and 1.17 pJ before (energy bench at tt, working tree on 06837c6 with the new carm_timing, schematic column).
- **The drawn column's cost.** With the first drawings of carm_prewr (21.1 um high) and carm_sense (25.0 um) extracted into the macro, the search bench gave 5.96 pJ at tt against 5.07 pJ on their schematics, and the energy bench put 0.66 pJ of the rise in carm_prewr and 0.23 pJ in carm_timing. The review's estimate had counted the wire on the bit lines, the sense input pair and the MATCH pins, and not the wire on the nets inside carm_prewr that toggle in every search (the pull-up enables, the grounding enables, the latch clock and its complement, the data and latch nodes), which the schematic carries none of: 2 to 4 fF each, on eight columns. The control lines added the rest: SEN carries 4.1 fF of wire a column against the 0.75 fF a column of the estimate it replaced, INLAT 3.3 fF and GND_BL 1.8 fF.
- **carm_prewr drawn for less wire.** The second drawing of carm_prewr removed a row (18.8 um high instead of 21.1 um), put the INLAT inverter under the INLAT line, moved the grounding logic next to the grounding devices, fed each half's pull-up enable from a pad in the VDD rail, and brought data and data_b into the predrivers on li. The wire on the nets that toggle in a search fell by 26% (57.4 to 42.6 fF a column, BL and BLB counted twice), BL went from 4.96 to 3.96 fF and the pull-up enables from 3.4 to 1.7 fF. SEN stayed at 3.8 fF, since the predrivers and the grounding logic sit two row pairs apart and SEN needs a 7 um riser between them. The search bench gave 5.73 pJ at tt and 4.88 pJ with four columns masked, and the energy bench split it as carm_core 2.51 pJ, carm_prewr 2.12 pJ, carm_timing 1.01 pJ and the rest 0.09 pJ (search and energy benches at tt on the working tree before 8c66d91).
- **The 5.4 pJ margin is missed.** The masked searches hold 4.88 pJ against 5.4 pJ, but the unmasked ones stay at 5.73 pJ, so search_energy_margin stands in signoff/pending and the locked search_energy (at most 6.0 pJ) still holds. Three attempts were made: the two timing changes above (5.72 to 5.07 pJ with the column on its schematic), the second drawing of carm_prewr (5.96 to 5.73 pJ), and MATCH held between searches. In that last one, tried on a copy with the schematic core, the flag latch's pull-down path (M6 of carm_mlsense) took its gate from a new MATCHEN line, raised by carm_timing about 1.4 ns after SEN and dropped at the rising edge, while FLAGEN kept the pull-up path open through the search. A missing word then pulls its flag at once, as now, a matching word's MATCH rises at MATCHEN, and a flag that does not change does not toggle, so only the words whose answer changes move their MATCH. The search bench gave 3.15 pJ against 3.97 pJ on the same copy without it, every flag right at the end of E and no glitch, with the matches rising 2.28 ns after CLK fall at tt. It was not built here, because it changes MATCH's timing (matches rise late in E, and MATCH holds through P), the match sense and its wiring in the drawn core, the model and the search checks. It is the next lever, worth about 0.8 pJ.
- **Budget of the drawn wire.** Each fF on a net costs the search the charge of that net times VDD for every time it rises: 26 fJ for each fF on every bit line, since eight lines rise a search, 26 fJ for each fF a column on a column net that rises once a search, 3.2 fJ for each fF on a single net that does, and 49 fJ for each fF on every match line or MATCH output, since fifteen words miss. The table lists the wire that drawing adds, block by block, at tt and with the alternating keys of the search bench. Drawn rows come from the capacitance-only extractions; the others are estimates from their length, at about 0.15 fF/um for a line with its neighbours.

  | block | net | wire, fF | state | fJ a search |
  |---|---|---|---|---|
  | carm_core | BL or BLB, the line the key raises, eight of sixteen | 16.5 a line | drawn | 427 |
  | carm_core | match lines of the fifteen missing words | 9.8 a line | drawn | 476 |
  | carm_core | MATCH inside the core and the flag node | 1.4 and 1.7 a row | drawn | 150 |
  | carm_core | PCHML_B | 13.8 | drawn | 45 |
  | carm_core | FLAGEN and flagen_b | 39.5, and 1.6 a row | drawn | none between searches |
  | carm_prewr x8 | BL or BLB | 4.0 a line | drawn | 103 |
  | carm_prewr x8 | SEN and GND_BL | 5.4 a column | drawn | 139 |
  | carm_prewr x8 | INLAT and inlat_b, every cycle | 4.9 a column | drawn | 127 |
  | carm_prewr x8 | pull-up enable and pull-down gate of the raised line | 3.0 a column | drawn | 77 |
  | carm_prewr x8 | ground_on, ground_on_b, pre_x | 3.5 a column | drawn | 90 |
  | carm_prewr x8 | d_q, d_qb, data, data_b, each once every other search | 3.4 a column, averaged | drawn | 88 |
  | carm_sense x8 | BL or BLB | 4.3 a line | drawn | 111 |
  | column to core | BL and BLB across the 1 um gap | 0.1 a line | assembly | 3 |
  | carm_timing to the columns | SEN, GND_BL and INLAT, about 20 um each | 3 each | assembly | 29 |
  | carm_timing to the core | PCHML_B, about 20 um | 3 | assembly | 10 |
  | carm_timing | inner nodes that move in a search, about 20 | 1.5 each | to be drawn | 97 |
  | carm_wldrv x16 | inlat_b of the XSEL latch, every cycle | 1.5 a row | to be drawn | 78 |
  | carm_predec | inlat_b and the address latch nodes | 3 | to be drawn | 10 |
  | MATCH pins | one stub a pin on the match-sense edge | 0.5 a pin | assembly | 24 |
  | rails | VDD and VSS | | drawn in each block | none, they do not switch |

  The drawn blocks account for the 5.73 pJ that the search bench gives now. The rows still to come add about 0.25 pJ, less the 32 fJ of the INLAT estimate (10 fF) that the macro already simulates, so the whole drawn macro would land near 5.95 pJ at tt, just under the specification's 6 pJ, with the MATCH protocol as it is. The MATCH protocol of the third attempt above (about 0.8 pJ) is what brings it back under the 5.4 pJ margin, and it has to come before the row periphery is drawn.

## Drawn core

- **Cell.** carm_cell is drawn point-symmetric at 5.2 by 3.0 um, against the 5.0 by 4.0 um of the estimates. The qb half is the q half turned by 180 degrees, with VSS on both horizontal edges, so the two cross-couples have the same geometry. The word line runs on met3 and the match line on met1 through the middle of the cell, the bit lines on met2 0.42 um either side of the centre, and VDD on met2 at every column boundary. Odd rows are mirrored so that two rows share each VSS rail and its taps. The width is set by the 1.0 um pull-down, the n-well spacing and one poly contact lane. The block is 50.9 by 50.1 um with its match sense of 8.9 um a row.
- **Extracted balance.** In the capacitance-only extraction q and qb of one cell carry 0.918 and 0.914 fF of wiring (ratio 1.004), and BL0 and BLB0 16.48 and 16.43 fF (ratio 1.003). A match line carries 9.8 fF of wiring and a word line 12.6 fF (core bench, extracted, tt). The read margin was not rerun with the extracted cell capacitance, since q and qb differ by under 1%.
- **Match-line drains.** A met1 joint between the two XOR drains of a cell added about 2.2 fF of wire, more than the diffusion it saved, so the drains are joined on li. That gives about 0.7 fF less a match line than one shared diffusion.
- **Search after extraction.** The one-bit-miss search from the line drivers to MATCH takes 0.42 ns on the schematic core, which has no wire load, and 0.61 ns on the extraction (core bench, tt). In the macro the search time is 1.02 ns at tt and 1.60 ns at ss_cold, against 0.85 and 1.33 ns with the schematic core (search bench, 2026-12-23). One extracted search run at ss_cold took 321 s of CPU and 2.4 GB, which was checked before the core's layout key was committed.
- **Energy after extraction.** The search bench gives 5.74 pJ a search at tt on the extracted core, 4.4% under the limit, and 4.92 pJ with four columns masked. The energy bench splits it as carm_core 2.70 pJ, carm_prewr 1.78 pJ, carm_timing 1.17 pJ and the rest 0.09 pJ (energy bench, extracted core, tt, 2026-12-23). Against the schematic core, extraction added 0.65 pJ in the match lines, 0.42 pJ in the bit lines and 0.20 pJ in PCHML_B and FLAGEN, which run through the core.

## Drawn column

- **Floor plan.** carm_prewr and carm_sense are drawn at the 5.2 um column pitch, one script each on klayout.db (layout/carm_prewr.py, layout/carm_sense.py), in um about the column centre from the cell's bottom edge. BL and BLB run straight through both on met2 at the core's offsets, 0.42 um either side of the centre, with VDD on met2 at each column boundary as in the core. The control lines cross each cell on full-width met3 lines, so eight abutted copies join them, and each cell ties its own wells. carm_prewr (18.8 um high) sits under the core and carm_sense (25.0 um) under carm_prewr, with WBACK on met2 across their common edge. D and M leave carm_prewr on met4 and run over carm_sense to the column's bottom edge, where Q leaves carm_sense on met2. layout/carm_column.py stacks the two and puts eight columns 1 um under the core, with BL, BLB and VDD bridged on met2, for the pictures (doc/carm_column.png, doc/carm_core_column.png). Each leaf is signed off in its own configuration of kind analog (signoff/carm_prewr.toml, signoff/carm_sense.toml) with zero DRC errors in KLayout and Magic and an LVS match. A run of the kit's KLayout deck on the stacked column found no error. Nothing ran DRC or LVS on the columns under the core.
- **Sense stage for matching.** The input pair (W 1, L 0.3), the mirror pair (W 4, two fingers of 2) and the latch cross-couple (W 1, L 0.15) are each drawn as identical devices in one orientation side by side, with a dummy at each end of each matched row. Preamplifier zero is the mirror image of preamplifier one about the column's centre, with BL and BLB exchanged. One row of the four input devices with its two dummies needs 5.3 um, against 4.8 um inside the cell's margins, so the input pair is drawn in two rows, XM1 beside XM29 over XM30 beside XM2, each with its dummies. With one preamplifier on each side, the wires from BL and BLB to their gates could not be exact mirror images, since one of them had to cross the centre line, so the two BL-gated devices share one poly stripe on the left and the two BLB-gated ones its mirror image on the right, and each preamplifier sits on a diagonal of the quad.
- **Bit-line balance.** The first sense stage gave BL and BLB 1.006 apart in the extraction. WBACK, which ran beside BLB only from its driver up, now runs from the cell's bottom to match the VSS strap beside BL, which gives 1.002. carm_prewr's multiplexer and grounding logic are not symmetric, and its SEN riser is placed 0.8 um from BL to even the two lines, which gives 0.992. Through the column, BL carries 8.24 fF of wire and BLB 8.26 fF, 0.24% apart (column bench, row column_balance).
- **A rail that could not reach the strips.** In the first carm_prewr the vias from one VDD rail to the boundary strips landed on the d_qb and m_qb lines 0.4 um inside the cell's edges, so that rail was tied to the next one on met4.
- **Extracted offset.** The offset of the drawn sense stage is 20.5 mV sigma at ff_hot against 21.5 mV on the schematic, and the preamplifier's gain at the strobe falls from 6.2 to 4.7 at tt, since out and outb carry 3.8 fF of wire each (sense bench at ff_hot, 30 samples, and at tt without mismatch).
- **A second drawing of carm_sense.** It cut the cell from 24.98 to 22.19 um and the bit-line wire from 4.28 to 3.65 fF a line, 16 fJ a search. Its offset row gave 24.0 mV sigma at ff_hot against 20.5 mV for the first drawing (sense bench at ff_hot, 30 samples each). Every matched device is the same size in both, and the preamplifier term, a DC balance, does not see wire, so the difference comes from the fixed seeds falling on a different device order (60 devices against 62), within the 13% standard error of a 30-sample sigma. We kept the first drawing and its margin for 16 fJ.

## Power-up and the word-line hand-over

- **Power-up with the clock low.** Every input latch is open only while CLK is high, so a supply that comes up with CLK low (a stopped or gated clock) leaves the op and XSEL latches in any state. With every operation latched and XSEL all ones, WLEN, SEN, WDE and DW are all high, every word line is open against the write drivers, and with the read bench's preloaded words and its A, D, M and sense hold latches at zero the supply drew 112 uA for as long as CLK stayed low, 166 times the idle macro (a copy of the read bench at tt with the extracted core and RST_B held high, made in the work that landed as b1df091, current averaged from 15 to 19.8 ns). That figure holds for that state alone. With RST_B high the current depends on the stored words as well as on every latch, and it can be far higher: the latched read keeps SAE and STROBE on, so the open word lines can set a column's sense hold latch against the key, and the write-back drive then fights the search driver on that column's bit lines, in every column at once. We chose a reset pin, RST_B, which the controller drives straight from the system reset, because a system reset is held while the supply ramps whether or not the clock runs. Drives that end themselves would have changed the timing of WLEN, DW and WDE in every cycle, and a power-on-reset circuit would have been a self-biased block with its own start-up row. RST_B clears only the four op latches of carm_timing. The XSEL, address, data and mask latches are left as they are, because every drive that reaches a line (WLEN, DW, WDE, SEN, GND_BL, PCH_B, SAE and STROBE) is gated by a latched operation, and the first P after the reset loads them from the controller's NOP.
- **A reset through the keeper.** The first reset turned the output inverter of each op latch into a NOR with the reset. It cleared rd in 0.1 ns, but the inverted node that the decode gates read (rd_b) followed only through the latch's weak keeper, so WLEN stayed high for about 1 ns at tt and the supply drew 2 to 3 mA meanwhile. The reset now opens a foot under both pull-down stacks of the latch and pulls the inverted node up with a PMOS, so it clears rd_b in about 0.15 ns with no fight, and WLEN, DW and WDE are low 0.5 ns after the power-up state (short read run at tt).
- **Stored words lost at power-up.** The first power-up case preloaded the words and read them after the 20 ns hold, and read 36 wrong bits at tt. In the power-up state every word line is open against the write drivers until RST_B has cleared it, so any word can be written in that first nanosecond, as in silicon, where the array powers up with unknown contents anyway. The case now writes the words it reads and searches after the hold, and the checks judge only those words.
- **Operating point with the clock low.** With CLK low every latch of the macro is closed and the bit and match lines float, so the operating point took 47 s of CPU at tt under dynamic gmin stepping. The power-up case gives every latch a state and the floating lines a level by .ic, which brought it to 29 s.
- **Power-up case.** The read bench holds CLK low for 20 ns with every op latch and XSEL latch set and RST_B asserted, releases RST_B 1 ns before the first rising edge, writes two words, reads them three times and searches, and stops the clock low behind a NOP. It prints the supply current averaged over the 5 ns before RST_B is released (held_low_ua), over 5 ns with the clock stopped after the NOP (idle_ua), their ratio and the errors of the cycles after the hold. In the whole CI run on b1df091 the ratio is 0.62 at tt (0.42 against 0.68 uA), 0.48 at ss_cold, 1.02 at ff_hot (10.1 against 9.8 uA), 0.48 at sf_cold and 0.96 at fs_hot, with 0 errors at every corner. The held current sits near the idle current because the cleared macro is the idle macro. The two differ in the bit lines, which float from their power-up level during the hold and are precharged before the idle window.
- **WL(X) hand-over.** P waits for the replica word line, which followed WLEN alone, while WL(X) follows DW and closes later than WL(N-1). The first stage of the replica word-line driver is now a NOR of WLEN and DW built as the row gate of carm_wldrv with its address and XSEL inputs tied high, so the replica line falls after the later of the two. The compact bench prints the time from WL(X) below 0.1 VDD to the first of GND_BL rising or PCH_B falling by 0.1 VDD in the next P (wlx_guard_ns): 0.431 ns at tt, 0.638 ns at ss_cold, 0.334 ns at ff_hot, 0.543 ns at sf_cold and 0.545 ns at fs_hot (whole CI run on b1df091). At 200 MHz the next P now waits for WL(X) as well, and the stretch row compact_200mhz gives 32 wrong bits at sf_cold and 20 at fs_hot against 24 and 12 on 1c1b956, and 38 at ss_cold as before. A copy with the replica's DW branch tied off (and the new carm_timing of the search-energy notes) gave 0.434, 0.642 and 0.328 ns at tt, ss_cold and ff_hot (compact bench on the copy), against 0.431, 0.638 and 0.334 ns with it in the whole CI run on b1df091, so in these cases the guard does not come from the NOR. It stays as an ordering by construction.
- **Match precharge against the search lines.** PCHML_B reaches 50% at about the time that the latest search line does (0.600 against 0.602 ns after CLK fall at tt, path run of the model bench), so a missing word's stacks draw against the match precharge device for the first 0.14 ns of the search-line rise. The search rows hold with it, and it costs energy each search. It was left as it is here.

## Read split and sense offset

- **Offset measurement.** The sense deck finds the input-referred offset of each mismatch sample from two DC sweeps ahead of its transient. First it sweeps BLB through BL at VDD with SAE on and STROBE off, both preamplifier outputs held at half the supply through 1 Ohm, and takes the split at which the two preamplifiers drive equal currents into them. Then it turns STROBE on, which switches the preamplifier tails off, forces OUT - OUTB from a source and takes the difference at which that source carries no current, the latch's metastable point. The latch's balance is referred to the lines through the preamplifier's gain at the strobe, (split_one + split_zero) / (line_one + line_zero) from the two reads of the same run. So the latch is covered by its own DC balance and the gain with which the preamplifier meets it, and the dynamic behaviour of the latch (kickback, the strobe edge, regeneration time) stays with the 100 mV sense_latch row.
- **A balance with free outputs.** The first preamplifier sweep left both outputs free. Each current-mirror output then rails on its own side of its amplifier's offset, the difference of the two outputs stays near zero between the two offsets, and the balance falls anywhere between them: 30.9 mV sigma at sf_cold against 11 mV from the asymmetry of the transient's two splits (sense bench at sf_cold, 30 samples). With both outputs held at half the supply, where the latch trips, the balance is the point of equal current, 13.1 mV sigma there.
- **Offset figures.** Sigma of the input-referred offset over 30 samples: 14.6 mV at tt, 12.6 mV at ss_cold, 21.5 mV at ff_hot, 19.6 mV at sf_cold, 12.1 mV at fs_hot and 13.1 mV at ss, 1.62 V, 85 C (whole CI run on b1df091, schematic sense stage). At ff_hot the preamplifier's own sigma is 19.9 mV and the latch's 35.9 mV before its gain of 6.7. The preamplifier part is larger in DC than in the sense window, where each output starts at VDD with its mirror device in triode, so the transient's split asymmetry gives 5.7 mV sigma at ff_hot. The row holds the DC figure.
- **Split at STROBE.** The read and compact benches print the smallest bit-line split at the STROBE edge over the bits of every read and every compact: at least 1.38 V at ss_cold, 1.45 V at tt and sf_cold, 1.55 V at ff_hot and 1.11 V at fs_hot, the least (whole CI run on b1df091), against the 150 mV that is 6 sigma of 25 mV.

## Model

- **Structure.** carm_macro_model (model/carm_macro_model.sv) keeps the pins of carm_macro. A search's match line is a real voltage precharged to VDD and integrated in 5 ps steps, dV/dt = -n·i(V)/C, with i(V) the stack current in saturation and falling linearly below v_stack_sat. It starts t_search_enable + t_search_line + t_stack_on after CLK falls, and MATCH falls t_flag after the line passes v_trip. A read's split grows at i_cell over c_bit_line from the word line and is latched at D1, and a split short of the 100 mV that the sense_latch row holds reads as unknown. The delayed write copies the sensed word into X at D2.
- **Block runs.** The model bench (benches/model.py, model/extract.py) runs two decks through the corner's header and netlist. The first charges a bit line, a match line and a word line from 20 uA with everything on them idle (C = I dt / dV over the middle of the swing), and sweeps the stack current against the match-line level, the open flag against the match-line level, and one cell's read current. The cells are the carm_cell schematic, with the extracted core's wire on each line read from the extraction (16.5 fF on BL7, 9.8 fF on row 15's match line, 12.6 fF on WL0). The second, the path run, runs carm_timing, carm_replica, the decoder with all sixteen word-line drivers, the eight column drivers on lumped lines, one read cell with its sense stage, and word 15 as a real row among all sixteen match senses, through a read, a search, the same search with every column masked, and a compact. The extracted wire of row 15's match line goes partly to the search lines, PCHML_B and FLAGEN, as it couples in the core, and the rest to ground.
- **No parameter from a compared figure.** The first model took t_stack_on as the path run's trip time less the search line's 50% time less the model's own discharge, and t_flag as MATCH less the trip, so its one-bit miss equalled the path run's MATCH time whatever c_match_line and i_stack were, and a model with twice the match-line capacitance still agreed. Every parameter is now a measurement of its own quantity, and the match line's discharge comes from c_match_line and i(V) alone. Doubling c_match_line now moves the one-bit miss from 1.01 to 1.19 ns at tt.

  | parameter | measurement |
  |---|---|
  | c_bit_line, c_match_line, c_word_line | load run: C = I dt / dV from a 20 uA charge over the middle of the swing (0.45 to 0.95 VDD for the match line) |
  | i_stack, v_stack_sat | load run: one mismatched stack's current at VDD on a ramped match line, and that current over its conductance at 0.1 V |
  | i_cell | load run: one cell's read current into a bit line at VDD, at 1 ns |
  | v_trip | load run: match-line level where the open flag's MATCH crosses VDD/2, DC sweep |
  | t_search_enable | path run: CLK fall to SEN at 50% |
  | t_search_line | path run: SEN to the latest of the eight rising search lines at 50% |
  | t_stack_on | path run: latest search line at 50% to word 15's match line 20 mV below its peak in that evaluation |
  | v_kick_release | path run, fully masked search: rise of the match line above its precharge level from the release of the precharge, read as long after CLK fall as the searched line's peak |
  | v_kick_lines | path run: the searched line's peak less its precharge level less v_kick_release, the rise from eight rising search lines, scaled in the model by the share of unmasked columns |
  | v_onset | a definition: the 20 mV fall below the peak that marks the onset |
  | t_flag | path run: match line at v_trip to MATCH at 50%, one-bit miss |
  | t_flag_open | path run: CLK rise to MATCH high in a search's P |
  | t_word_line, t_strobe, t_sense, t_delayed_write | path run: CLK fall to WL0 at 50%, to STROBE at 50%, STROBE to Q7 at 50%, CLK fall to DW at 50% |

- **Word line of the path run.** The first path run drove one word-line driver from WLEN, and its word line reached 50% 0.398 ns after CLK fall at tt against 0.478 ns for WL15 in the macro, where WLEN drives sixteen, so the read split came out 20.7% early. The path run now carries all sixteen drivers on WLEN, DW and INLAT and all sixteen match senses on PCHML_B and FLAGEN, which took t_word_line to 0.476 ns. A first form of the idle drivers and senses as one instance each with m=15 gave the same parameters within 0.3 ps in 31 s of CPU against 65 s, but m on a subcircuit of our own can be dropped silently by ngspice, so each is its own instance.
- **Precharge missed.** The first model precharged its match lines at the rising edge when OP_SR was high. The controller and the benches change OP_SR after the edge, through the macro's open input latch, so the first search of the model bench left every line at 0 V and every flag low. The model now looks at OP_SR when the flags open, t_flag_open after the edge.
- **Icarus and $countones.** The first model counted every line's mismatches as about four, whatever the key. Icarus 13 sized the expression inside `$countones((word ^ key) & ~mask)` to the int of the function's return, so the inverted mask set 24 more bits. The difference is now formed in a byte first, and the model bench checks that a full match never falls.
- **Agreement.** Before the parameters were measured as their own quantities, the model's one-bit miss agreed with the macro within 1.8% at every corner by construction (whole CI run on fee5b27). The bench's one search cycle now masks four bits (key 0x5A, mask 0x0F) over words that miss in one (word 15, bit 7), two and four unmasked bits and a word that differs only in masked bits, and one read of word 15 follows. Model against transistors, ns, with the difference (model bench at each corner, extracted core; the whole CI run on b1df091 gave the same figures):

  | comparison | tt | ss_cold | ff_hot | sf_cold | fs_hot |
  |---|---|---|---|---|---|
  | one-bit miss (agreement) | 1.010 / 1.013, 0.3% | 1.540 / 1.588, 3.0% | 0.747 / 0.755, 1.0% | 1.266 / 1.317, 3.9% | 1.234 / 1.263, 2.3% |
  | two-bit miss | 0.920 / 0.899, 2.3% | 1.435 / 1.401, 2.4% | 0.682 / 0.674, 1.2% | 1.181 / 1.179, 0.1% | 1.134 / 1.118, 1.5% |
  | four-bit miss | 0.875 / 0.830, 5.4% | 1.385 / 1.292, 7.2% | 0.647 / 0.625, 3.5% | 1.136 / 1.096, 3.6% | 1.084 / 1.025, 5.7% |
  | 100 mV read split | 0.503 / 0.536, 6.2% | 0.748 / 0.810, 7.7% | 0.389 / 0.409, 5.0% | 0.660 / 0.701, 5.9% | 0.613 / 0.664, 7.6% |

  The multi-bit misses come out slow because t_flag is measured on a one-bit miss, and a line that falls faster flips its flag sooner (0.139 against 0.197 ns at tt). The split comes out early because the cell current flows while the word line is still rising: the macro's split reaches 100 mV 0.058 ns after WL reaches 50%, where the equation gives 0.027 ns.
- **Cells that settled the wrong way.** The stack and read currents first came from DC sweeps with the cells held by .nodeset. In the whole CI run on 2c461a1 the sf_cold sweep settled both cells in the other state, so i_stack read 0.92 uA and i_cell 7.3 uA, t_stack_on came out at -21.6 ns, and the model bench stopped on a miss whose MATCH never fell. The currents now come from the transient, with the cells stored by .ic and the match line ramped from VDD to ground, which gives 120.5 uA at sf_cold (model bench at sf_cold, 2026-12-23).
- **Run time.** The first capacitance deck drove its test currents into floating lines during the DC sweeps, and the word line, which touches only gates, left the operating point singular. The test currents now start at 0.1 ns and the word line has 1 GOhm to ground. A model bench run took 145 to 175 s at the five corners in the whole CI run on b1df091, with the macro's one search and one read over 21.5 ns. The first case had a quiet cycle ahead of the search, which cost 40 s more a run, and was dropped since the first P precharges the match lines.
- **Long traffic.** `make traffic-long` ran 25,000 commands for each of the seeds 1 to 4 on the controller around the model at its default parameters, on fee5b27: 0 wrong or missing responses in 100,000 commands, with 261 to 291 pushes into a full memory and 487 to 515 fills a seed, in 168 s of CPU. There were no misses to list.

## CI run time

- **Over the CPU budget.** The whole CI run on 4ab08c1 passed (both configurations SIGNOFF PASS) but took 202.7 CPU minutes and 36 min 11 s of wall time on 8 cores with `-j 7`, against about 200. The model bench adds ten runs (five corners and the rerun of its fault) and the two circuit faults rerun their rows at every corner. Single runs also took 5 to 27% more CPU than in the run on a3c51d2, with seven macro runs sharing the 32 MB cache. The search case went from 15 to 11 cycles: the energy is now averaged over four alternating searches instead of eight, and the history pair and the masked pair are unchanged. That is closer to the review's cap of 9 search cycles. The next whole run, on fee5b27, passed again but took 215 CPU minutes and 37 min 19 s, with the system bench at 990 s at ff_hot against 794 s in the run before, so the cut did not bring the run under the budget. It stays over, and the README says so.
- **The system bench's step was capped at 25 ps.** Its `tran 25p 360n` left the maximum step at the output step, so the run took 15,328 points over 36 cycles whatever the circuit did, and it was the largest part of the CPU time: about 80 minutes over the five corners. The known trap of the kit notes says not to cap the step below what the edges need. That bench prints only its count of wrong answers and its DONE edge, so its step is now left to the truncation-error control up to 250 ps, a fortieth of the cycle. At tt, with three system runs at once, it took 489 s of CPU and 4,863 points, against 990 s and 15,328 points with the cap, with 0 errors and DONE at edge 34 in both (t_done 345.331 against 345.330 ns). A 100 ps limit took 531 s. The same 250 ps limit on the search bench at tt took 132 s instead of about 280 s but moved the search time from 1.023 ns (CI run on fee5b27) to 1.046 ns and the masked energy from 4.921 to 4.947 pJ, so the benches that print crossing times and energies keep the 25 ps cap. The whole CI run on 1c1b956 then took 165.6 CPU minutes and 29 min 13 s of wall time, with the system bench at 370 to 421 s a corner, 0 errors and DONE at edge 34 at all five, and every other figure as on fee5b27 to the digits of the datasheet.

- **The guards, the offset and the model's comparisons.** The whole CI run on b1df091, with the power-up case in the read bench, the offset sweeps in the sense bench and the model's masked search and read, took 165.3 CPU minutes and 29 min 27 s of wall time on 8 cores with `-j 7`, and 2.58 GB in its largest run. Both configurations end SIGNOFF PASS. The README's table gives the CPU of each bench at each corner.
- **The drawn column's CPU.** The whole CI run on 8c66d91, the first with the column's extractions in every macro bench, passed (carm_core, carm_prewr and carm_sense SIGNOFF PASS, sukmatch SIGNOFF OPEN on search_energy_margin alone) but took 205.1 CPU minutes (12,095 s user and 210 s system) and 35 min 58 s of wall time on 8 cores with `-j 7`, with 2.73 GB in its largest run. Every macro bench took 27 to 42% more than on b1df091: compact 39.9 minutes against 28.4, system 38.5 against 31.7, search 28.4 against 22.5, handover 25.3 against 19.8, read 23.3 against 17.0 and the model bench 18.6 against 13.1. Two things changed before the next run. The sense rows of the drawn stage had run at tt alone, since a configuration of kind analog runs mismatch rows at the typical corner unless a row names its corners, so sense_offset and sense_latch now name all five, which adds about 7 minutes. And the model's planted fault, which reran the model bench at all five corners (about 18 minutes), is now aimed at a copy of agreement at tt (agreement_tt). On 8c66d91 it gave 22.0 to 37.4% at the five corners, so one corner shows it as well as five.
- **Still over the budget.** The whole CI run on 943b7e4 passed in the same way and took 205.7 CPU minutes (12,142 s user and 199 s system) and 34 min 16 s of wall time on 8 cores with `-j 7`, with 2.73 GB in its largest run. The model's fault now takes 166 s and the drawn sense stage's rows 10.8 minutes at their six corners, and the macro benches ran a little slower than on 8c66d91 (system 41.0 minutes against 38.5), so the run stays 3% over the 200 CPU minutes. We did not cut further here. The sense bench's transient runs at a fixed 2 ps step over 7.5 ns and the system bench at up to 250 ps, and a coarser step in either would change figures that need their own runs first.

## Planted faults

- **Model fault.** A slip in carm_cell must move the model and not the macro, because the macro simulates the drawn core. With the parameters measured as their own quantities, the same patch lowers i_stack from 118.1 to 55.0 uA at tt and to 67.9 uA at ff_hot, and moves t_stack_on from 0.036 to 0.086 ns at tt. The model's one-bit miss goes from 1.010 to 1.460 ns at tt (44.1% against 1.013 ns of the transistors) and from 0.747 to 1.139 ns at ff_hot (50.9% against 0.755 ns), so agreement fails, as do the two- and four-bit comparisons (36.8% and 34.3% at tt), while the read split stays within 4.0% (model bench on a patched copy of the working tree). Before that change it was found as follows. M8 and M10 (the line-gated stack devices) at L 0.3 um lowered i_stack from 118 to 97 uA and moved the model only from 1.016 to 1.095 ns at tt, 7.1% against the transistors, which the agreement row does not catch. The mlsense flag pull-up pair at 0.42 um gave 14.8% at tt and 16.0% at ss_cold, too close to the limit. The fault kept is all four stack devices at L 0.5 um (tests/faults/stack_length.patch): i_stack falls from 118.1 to 55.0 uA at tt and from 159.3 to 67.8 uA at ff_hot, and the model's search time rises from 1.016 to 1.368 ns at tt and from 0.758 to 1.044 ns at ff_hot, while the transistor search stays at 1.023 and 0.763 ns, an error of 33.8% and 36.9% (model bench on a patched copy, 2026-12-23).
- **Sense fault.** The four mirror PMOS of carm_sense back at L 0.3 um (tests/faults/mirror_length.patch) failed sense_latch at sf_cold while the sense stage was simulated on its schematic, with 1 or 2 wrong bits in each of the 30 samples. The first try voided 28 of the 30 runs instead: Q never switched, the delay measures found nothing, and signoff drops a run whose printed figures rest on a failed measure, so the sense deck prints q_delay_ns only where Q switched both ways. Every bench now simulates the drawn sense stage, so the same schematic edit no longer reaches a simulation, and the fault moved to signoff/carm_sense.toml, where LVS refuses it: it stands for a schematic edit that never reached the layout.
- **Driver fault.** The second circuit fault halves both line-driver pull-ups of carm_prewr, drawn and in the schematic alike, so LVS still matches (tests/faults/driver_width.patch). The far end of the 50 fF line then rises 0.72 ns after SEN at ss_cold and 0.73 ns at sf_cold, against 0.47 and 0.43 ns, and prewr_line_rise (at most 0.6 ns) fails at both (prewr_drive at the five corners on a patched copy). The bench takes 17 s of CPU for its five corners.
- **Logic fault.** tests/faults/priority_high.patch runs the priority encoder from the top, so the highest matching address is reported first. The logic bench gives 4107 failures on a patched copy and 0 on the clean tree.
