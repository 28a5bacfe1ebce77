Design review
=============

The plan was read against the requirements in three passes that had no part in
writing it, and later in a second reading of the plan alone. Each finding below
was shown by a worked case. The table gives the failing case, its severity, the
fix and the test or run that covers it. A run named here is one of the benches
in ``signoff/sukmatch.toml`` unless it is called a block run, which lives in
``benches/blocks``.

A later review read the closure of the corners and the core layout against
the requirements, with hand calculation and short one-cell and sense-stage
runs. Its findings C1 to C6 are in the third table.

The model, the controller's error response and the planted faults changed the
plan once more. Their faults, M1 to M5, were each shown by a run while they were
built, and are in the fourth table.

A review of the extracted landing found D1 to D5, and a review of the plan for
the guards and the drawn periphery found E1 to E5. E6, from a later run of
searches after other operations, closes the fifth table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - READ then SEARCH on the next clock grounds the lines while the read
       word line is still open, so the read word is overwritten.
     - serious
     - The P phase starts from a replica word line below 0.2 VDD, and every
       macro input passes a latch that stays closed until then. Bridges carry
       the controller's clock-to-output at the corner.
     - handover bench at every corner (row ``handover``), inputs switching
       0.05 ns after CLK rise; the same transitions in the system bench.
   * - R2
     - A WRITE never makes a word valid, so a search after writes answers miss.
     - serious
     - WRITE at A sets N to the larger of N and A+1.
     - logic bench (row ``logic_bench``) and the system bench, which writes
       words 0 to 5 and searches with and without the MSB masked.
   * - R3
     - A transparent flag latch lets every MATCH rise at the start of E, so
       the first 50% crossing is a glitch.
     - serious
     - Flag latches open late in P after match precharge. Search time is the
       falling crossing of the one-bit-miss word.
     - search bench: the figure after a write and a read against the figure
       after a matched search (row ``search_history``, at most 10%); every
       matching MATCH must stay above 50% through E (row ``search_flags``).
   * - R4
     - A fixed D1 chain outruns the slow-NMOS read path at fs_hot and writes
       a wrong bit into both words of a compact.
     - serious
     - D1 comes from a replica bit line discharged by replica cells. DW and
       WLEN are gated by CLK low.
     - compact bench prints D1 minus the time the split reaches 100 mV (row
       ``compact_d1_margin``); sense bench with 30 mismatch samples.
   * - R5
     - The mirror amplifier's low output stays above its latch's trip, so a 0
       reads as 1.
     - serious
     - The mirror stage is a preamplifier into a latch strobed at D1. In the
       first cut the latch is built on the preamplifier outputs and the
       preamplifier is switched off at the strobe (see the design notes).
     - sense bench at every corner, both polarities, 100 mV split, 30 samples
       (row ``sense_latch``); read bench with 0x55 and 0xAA (row
       ``read_values``). The row misses at sf_cold and is listed.
   * - R6
     - The search budget was scaled from the wrong slow corner.
     - serious
     - 0.80 ns target at tt with a wide XOR pull-down and predriven search
       lines; fs_hot is a sign-off corner.
     - search bench at fs_hot on the schematic. The extracted core does not
       exist yet, so the extracted run and the ss hot crossing are listed as
       not built.
   * - R7
     - The energy budget left out about 1.7 pJ of periphery.
     - minor
     - Every term is budgeted at 4.5 pJ, with small predrivers.
     - search bench prints the energy per search over four alternating
       searches (row ``search_energy``) and over two with four columns masked
       (row ``search_energy_masked``).
   * - R8
     - The whole sign-off ran past 30 minutes.
     - minor
     - Words start from .ic and every deck has a cycle cap.
     - one whole ``signoff run`` timed on 8 cores, with the per-bench times
       in the README.
   * - R9
     - At 200 MHz an ungated DW would open WL(X) in the next precharge.
     - minor, stretch
     - DW and WLEN gated by CLK low; the stretch row may stay unmet at the
       slow corners.
     - compact bench at tclk = 5 ns (row ``compact_200mhz``). The WL(X)
       rise against CLK rise is not printed yet and is listed.
   * - R10
     - The kit's corner labels are reversed against its file headers.
     - minor
     - Corners are named as the model files behave: fs_hot has the slowest
       NMOS, sf_cold the slowest PMOS.
     - none beyond the corner rows.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The search rows are held on the schematic only. With 10% for
       extraction, 2.85 ns on the schematic becomes 3.13 ns on the drawn core
       and no row shows it.
     - serious
     - The core is drawn and every macro bench simulates its extraction. A
       configuration of kind analog for carm_core holds DRC, LVS and a
       one-bit-miss search from the line drivers to MATCH.
     - search bench on the extracted core at every corner (rows
       ``search_time``, ``miss_level``, ``match_level``); core bench in
       signoff/carm_core.toml (row ``core_search_time``).
   * - S2
     - MATCH and Q arrive 8 and 9 ns after the rising edge. A generic input
       delay and any logic ahead of the first register would hide a wrong
       capture of X.
     - serious
     - MATCH and Q are registered directly. The flow constrains them with
       input delays of 8.0 and 9.0 ns, and the macro inputs with an output
       delay against the falling edge, where the macro's input latches close.
     - flow run (rows ``setup_slack`` and ``hold_slack``).
   * - S3
     - The read margin at sf falls as the cell warms.
     - minor
     - The sf skew is held at 85 C as well. With the corrected read margin
       measurement (see the design notes) the cell gives 267 mV at sf and
       85 C against 299 mV at sf_cold (snm bench on the schematic cell,
       CI run on a3c51d2), so the case holds.
     - snm bench at sf, 1.62 V and 85 C with 30 samples (row
       ``read_snm_sf_hot``).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At sf, 1.62 V and -40 C the 4/0.3 um mirror PMOS needs up to 1.25 V of
       gate drive, so both preamplifier outputs fall inside the sense window
       and the latch reads a 0 as a 1, with or without mismatch.
     - serious
     - The four mirror PMOS run at L 0.15.
     - sense bench at every corner with 30 samples (row ``sense_latch``).
   * - C2
     - At ss, 1.62 V and 85 C the preamplifier current is so low that one of
       30 mismatch samples gives no Q edge, which a single crossing run at no
       mismatch does not show.
     - serious
     - The tails run at L 2. Every mismatch row also runs with its 30 samples
       at each crossing.
     - sense bench at ss, 1.62 V and 85 C with 30 samples (row
       ``sense_latch_ss_hot``); ``make crossings`` (doc/crossings.md).
   * - C3
     - A cell mirrored about its vertical axis shorts q to qb where the
       cross-couple crosses the axis.
     - serious
     - The cell is point-symmetric. The qb half is the q half turned by 180
       degrees, with VSS on both horizontal edges, so both cross-couples have
       the same geometry on the same layers. The extracted q/qb ratio is 1.004
       and the BL/BLB ratio 1.003 (core bench on the extracted core, tt).
     - core bench prints the extracted q/qb and BL/BLB capacitance ratios
       (signoff/carm_core.toml), recorded in the design notes.
   * - C4
     - Extraction adds about 0.45 pJ to a search energy 8% from its limit.
     - minor
     - The search energy is broken down by block, and the line drivers,
       predrivers and grounding devices of carm_prewr are sized down.
     - energy bench (``make energy``) and the search bench on the extracted
       core (rows ``search_energy`` and ``search_energy_masked``).
   * - C5
     - The corners' res and cap keys select kit model files, and the macro has
       no kit passive, so a passive crossing repeats a transistor corner.
     - minor
     - The passive crossings scale the estimated wire loads by 0.85 and 1.15.
       The extracted capacitance of the drawn core is not scaled, and the
       crossing record says so.
     - ``make crossings`` (doc/crossings.md).
   * - C6
     - On a 2-core machine the CPU time of the whole run approaches CI's
       120 minutes.
     - minor
     - One extracted search run was timed at ss_cold before the layout key
       was committed, faults stay on short checks, and CI chooses its
       parallelism from the free memory.
     - README, section Run times: CPU minutes and wall time of the last whole
       CI run.


Model, controller and faults
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - A model that starts the stack current at the search line's 50% point
       and precharges to VDD leaves out the line's kick from the rising
       search lines and the stack's own turn-on.
     - minor
     - The match line starts from its measured kick above VDD at a measured
       stack onset. The first fix, t_stack_on solved from the trip time, made
       the agreement hold by construction and was replaced (D1).
     - model bench at every corner (row ``agreement``).
   * - M2
     - The block runs use the carm_cell and carm_mlsense schematics while the
       macro simulates the drawn core, so a schematic edit not carried into
       the layout moves the model and not the macro.
     - serious
     - The agreement row compares the model with a macro search through the
       same netlist at every corner, so such a slip shows as disagreement.
     - row ``agreement`` and the fault ``tests/faults/stack_length.patch``
       (34% at tt).
   * - M3
     - OP_SR reaches the macro after the rising edge, through its open input
       latch, so a model that samples it at the edge never precharges the
       first search.
     - serious
     - The model looks at OP_SR when the flag latches open.
     - model bench (a full match that falls, or a miss that never falls, is
       an error) and row ``model_traffic``.
   * - M4
     - An unknown command code was answered RSP_DONE, which told the host that
       a command it never ran had been done.
     - minor
     - It is answered RSP_ERROR with its address, changes no word and not N,
       and takes the place in the response order that RSP_DONE took.
     - logic bench and reset test (rows ``logic_bench``, ``logic_reset``) and
       the unknown codes of the traffic run (row ``model_traffic``).
   * - M5
     - A sense latch that never resolves voided its sense run, because the
       delay figure rested on a Q edge that never came, so a broken sense
       stage gave no value instead of errors.
     - minor
     - The delay measures may fail, and the delay is printed only where Q
       switched both ways. Errors come from the latched levels.
     - row ``sense_latch`` and the fault ``tests/faults/mirror_length.patch``.


Extracted landing and guards
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - t_stack_on and t_flag were solved from the path run's MATCH time, so the
       model's one-bit miss equalled it whatever its capacitance and stack
       current, and the agreement row could not see a wrong model. Multi-bit
       misses, masks and reads were compared with nothing.
     - serious
     - Every model parameter is a measurement of its own quantity (table in
       the design notes), the discharge comes from c_match_line and i(V), and
       the model bench compares two- and four-bit misses under a mask and the
       time to a 100 mV read split as well.
     - model bench at every corner (rows ``agreement``, ``model_miss2``,
       ``model_miss4``, ``model_split``); the fault
       ``tests/faults/stack_length.patch`` gives 44.1% at tt on a patched copy.
   * - D2
     - No row tied the sense offset to the bit-line split at the strobe, so an
       earlier strobe could cut into the offset unseen.
     - serious
     - The input-referred offset of each mismatch sample is measured, and the
       smallest split at STROBE is printed by the read and compact benches.
     - rows ``sense_offset``, ``sense_offset_ss_hot`` (sense bench, 30
       samples), ``read_split`` and ``compact_split``.
   * - D3
     - A supply that comes up with CLK low leaves the op latches in any state,
       and with several operations latched the macro fights itself for as long
       as the clock stays low.
     - serious
     - A pin RST_B, driven by the controller straight from the system reset,
       clears the four op latches of carm_timing without a fight. Every line
       drive is gated by a latched operation.
     - read bench, which powers up with CLK held low for 20 ns in the worst
       latched state (rows ``powerup_current``, ``powerup_cycles``). With
       RST_B held high, a copy at tt (b1df091's work, extracted core) drew
       112 uA, 166 times idle, with the bench's preloaded words and latches;
       other words can set the sense hold latches, so write-back fights the
       search driver.
   * - D4
     - P waited for the replica word line, which followed WLEN, while WL(X)
       follows DW and closes later, and the guard was printed but not judged.
     - serious
     - The replica word line's driver is a NOR of WLEN and DW, so it falls
       after the later of the two.
     - compact bench (row ``wlx_guard``, WL(X) closed to the first line edge
       of the next P, at least 0.1 ns).
   * - D5
     - Search time and read access are measured from CLK fall, while the
       controller launches each operation on the rising edge.
     - answered
     - The macro samples its inputs at CLK fall, where E starts. The datasheet
       gives both figures from the launching rising edge as well.
     - none beyond the rows.
   * - E1
     - Drawing the periphery adds bit-line, control and MATCH wire that the
       estimates leave out, and pushes search energy over 6 pJ.
     - serious
     - The flag latches stay open across back-to-back searches and SEN waits
       for the bit-line ground to let go, before the column is drawn. The
       column is drawn with its extraction in every macro bench, and each fF
       it adds is budgeted in the design notes. MATCH pins go on the
       match-sense edge.
     - rows ``search_energy_margin`` and ``search_energy_masked_margin``
       (at most 5.4 pJ at tt), the fF budget in the design notes, and
       ``make energy`` before and after.
   * - E2
     - One latched COMPACT with many XSEL bits set opens many word lines at D2
       against one write driver a column at power-up.
     - serious
     - RST_B clears the COMPACT latch, and DW is gated by it.
     - the power-up case sets every op latch and all sixteen XSEL latches
       (rows ``powerup_current``, ``powerup_cycles``).
   * - E3
     - The added runs would take CI over its CPU budget.
     - serious
     - The power-up case opens the read deck, the model's comparisons share its
       one search cycle and one added read cycle, and the offset is two short
       DC sweeps inside the sense deck. The README budgets CPU by bench and
       corner.
     - README, section Run times, and the whole CI run's CPU minutes.
   * - E4
     - The offset target was set against a 100 mV split, while the macro's
       split at STROBE is over 1.1 V.
     - serious
     - The input pair stays. The offset's sigma is held to 25 mV and the split
       at STROBE to 150 mV, and sense_latch stays the 100 mV stress test.
     - rows ``sense_offset``, ``sense_offset_ss_hot``, ``read_split``,
       ``compact_split`` and ``sense_latch``.
   * - E5
     - Read access is no independent check of the model, whose read time
       comes straight from the path run.
     - serious
     - The model is compared on the time from CLK fall to a 100 mV split,
       t_word_line + v_sense c_bit_line / i_cell.
     - model bench at every corner (row ``model_split``).
   * - E6
     - A search after a NOP, READ or COMPACT, as sukmatch_ctrl issues each
       search, draws over 6 pJ in its cycle at tt.
     - minor
     - The datasheet names the sequence and the higher cost.
     - a search bench copy at tt on 0ca5940.
