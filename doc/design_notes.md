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
- **Output common mode across the skew corners.** The mirror output level moves with the ratio of NMOS to PMOS strength, so the latch sees a low common mode at sf_cold (fast NMOS, slow PMOS, cold) and a high one at fs_hot. The sense_latch row misses at sf_cold and stays in signoff/pending. Attempts, each run as the sense bench with 30 mismatch samples at every corner:
  1. Tails of 0.42/2 um on SAE, latch on the preamplifier outputs, preamplifier off at the strobe: at least 21 of 30 samples fail at sf_cold, where both outputs sink to about 0.5 V and the latch cannot regenerate. The other corners pass.
  2. Tails of 0.5/3 um on SAE: 2 of 30 samples fail at sf_cold, the best figure so far, but the SAE load broke the macro read (see above), so this sizing was not kept.
  3. Tails of 0.5/3 um with their gates tied high and SAE on one short switch (the current design): 28 of 30 samples fail at sf_cold (whole signoff run of 2026-12-23), reading a 0 with both outputs near 0.65 V and a 0.1 V split. tt, ss_cold, ff_hot and fs_hot pass.
  4. As 3, with the mirror gates held low while idle so the high side starts with its mirror on: 30 of 30 fail at sf_cold and 20 of 30 at ss_cold, so it was undone.

  The next step is a tail current that tracks the PMOS, or a latch whose regeneration does not depend on the common mode.

## Search energy

- **Energy over the limit.** The first macro search bench gave 6.20 pJ a search at tt against 6 pJ. The line drivers had been sized for 0.15 ns into a 50 fF line, far inside the search budget, and their gates and junctions toggled on every search. Drivers of 3.5 um (PMOS) and 1.5 um (NMOS) with 1 um predriver stacks bring the search bench to 5.52 pJ, while the search time at tt moves from 0.88 ns to 0.91 ns (search bench at tt, before and after).
