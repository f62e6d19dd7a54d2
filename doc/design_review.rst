Design review table
===================

Each finding of a review of Lunt appears here once, with the case that showed it, its severity, the fix or the
reason for none, and the test or run that covers it. Findings O, L and B come from the design review of the Lunt
plan, S from the second review of the plan, C from the review of the first cells, D from the runs of the
hand-sized cells that the equation sizer answers, and R from the review of the proposed lunt_cmfb. A finding marked open names
the row of signoff/pending that holds it.

Severity is high where the fault lets a wrong design or a wrong figure pass, medium where it stops work or hides
an input error, and low where it misleads a reader.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - xschem wrote the top's .subckt as a comment and wrote into ./simulations.
     - high
     - The netlist recipe sets ``top_is_subckt`` and ``-o build/netlist``.
     - tests/schematic.test, schematic-ports-1 to -6, holds the .subckt line of lunt_ota to its port order; a copy
       with two ports exchanged fails.
   * - O2
     - An rppd segment count written as a parameter never reaches SPICE.
     - high
     - lunt schematic writes each of lunt_ladder's ten segments as one vector instance of the unit rppd, of the
       segment's length, over a bus; xschem expands it into that many units in SPICE. The layout is open
       (lunt:cell:lunt_ladder).
     - tests/ladder.test: every segment's units and every tap's position in the netlist against sizes.json, and
       copies with a count changed or a unit removed that must fail.
   * - O3
     - [[rebuilt]] compared the committed files with themselves.
     - high
     - ``make`` writes schematics into build/ only, and the committed copies are held equal to them.
     - signoff's [[rebuilt]] check in signoff/vga.toml, in every CI run.
   * - O4
     - The loop and common-mode probes had no place inside the flat lunt_vga.
     - high
     - lunt_ota has the port cmc, so the common-mode loop crosses a cell port. The loop and cmfb benches of
       lunt_vga are open (lunt:part:bench_loop, lunt:part:bench_cmfb).
     - tests/cm_loop.test opens the loop at cmc by double injection and, as a second method, breaks it at cmc with a
       replica load (benches/cm_replica.sp). The two agree within 0.06 deg and 0.04 % at the seven corners.
   * - O5
     - CACE 2.13 runs no SPICE template and combines conditions freely.
     - high
     - The datasheet gives CACE one condition, corner. The testbenches and a run through CACE are open
       (lunt:part:cace).
     - tests/datasheet.test, datasheet-corners-1.
   * - L1
     - Transmission gates at ss_cold reach 6 kohm and had no noise share.
     - high
     - lunt tables sweeps each device in triode into R_on x W. The switch noise share is open (lunt:part:sizer).
     - tests/tables.test, tables-triode-op-nmos and -pmos; tests/lookup.test, lookup-direct-ron-nmos (a listed miss
       at 2.5 %) and -pmos.
   * - L2
     - second_stage_bias_third cannot fail bandwidth or THD.
     - medium
     - Open: lunt:fault:second_stage_bias_third, with its expected misses.
     - Open.
   * - L3
     - Same as O4.
     - high
     - As O4.
     - As O4.
   * - L4
     - tcllib yaml accepts a duplicate key and a misindented limit.
     - high
     - The strict pass of lunt/datasheet.tcl runs before tcllib yaml.
     - tests/datasheet.test, datasheet-refuse-3, -4 and -8 and the malformed cases.
   * - L5
     - One unmet row stops the build and hides the best figures.
     - medium
     - .ci/run prints signoff/pending on every exit. An infeasible lunt size writes sizes.best.json with each unmet
       row, its corner and its best value; ``make`` builds from it only when signoff/pending holds each of those
       rows as out of reach (``--pending``).
     - tests/size.test, size-infeasible, size-infeasible-best, size-infeasible-pending, size-out-of-reach.
   * - B1
     - Loop phase margin at code 0, ff_cold, about 39 deg with the input pole.
     - high
     - Equation 7 of lunt size takes beta(s) with the input pole, the switch and a feedback capacitor a code, straight
       at lunt_ota's input. Codes 0 to 6 get one, and the capacitor's load on the output moves p2. The drawn
       lunt_ladder connects each capacitor from its tap to out, so that the selected tap's gate lies between it and
       lunt_ota's input capacitance. The assembled cells therefore fail the margin at the low codes at ss_cold and
       ss_hot and at code 1 at tt, sf and fs. The row stays open in signoff/pending (vga:spec:loop_phase_margin), as
       does the loop bench (lunt:part:bench_loop).
     - The sizing log, equation 7 (least 63.3 deg, code 7, ss_cold). blocks/lunt_vga/sizing-check.md, benches/ota_loop.sp
       at code 0 on the extracted lunt_ota and lunt_cmfb with ideal resistors and Cf and no gate (72.4 to 85.3 deg,
       2 % under the prediction). No run of the project covers the assembled cells.
   * - B2
     - Input noise at ss_hot about 21.9 nV/rtHz with the switches' share.
     - high
     - Equation 1 of lunt size gives the resistors, the code-8 switch (sized for a tenth of the budget) and the OTA
       their shares at every corner. The noise bench of lunt_vga is open (lunt:part:bench_noise).
     - The sizing log, equation 1 (15.56 nV/rtHz at ss_hot); blocks/lunt_vga/sizing-check.md, 15.71 nV/rtHz on the
       extracted cells with ideal resistors.
   * - B3
     - Same as L2.
     - medium
     - As L2.
     - As L2.
   * - B4
     - A joint grid makes lunt size take about 90 minutes.
     - medium
     - Each device is fixed from its own grid in order; only the ladder unit and the GBW margin are searched jointly
       (18 candidates); the tables that the corners use are loaded alone.
     - benchmarks/size-time.sh prints the time on two cores and the candidate count; benchmarks/lookup-time.tcl the
       time of one look-up. A figure of speed is not a test.
   * - B5
     - SNR at ss_hot about 56 dB against 60 dB.
     - low
     - Equation 1 logs the band average from 1 kHz to 2 MHz and the SNR it allows. The sized design gives 59.5 dB at
       ss_hot, under the stretch row's 60 dB; the noise bench is open.
     - The sizing log, equation 1.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - At power-up in low gain codes the amplifier can latch with both outputs low.
     - high
     - lunt_cmfb's diode at cmc carries only the sensing pairs' current, so outputs below their range drive cmc to
       vdd and turn the loads off. The same bench through the ladders and lunt_dec is open
       (lunt:part:bench_startup).
     - tests/startup.test at seven corners, and a stand-in loop that latches at 0.004 V, which the bench shows.
   * - S2
     - The loop and cmfb benches join extracted cells with ideal wires.
     - medium
     - Open: lunt:part:bench_loop and lunt:part:bench_cmfb add the inter-cell capacitances of the extracted
       lunt_vga.
     - Open.

Review of the first cells
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The datasheet reader took NaN, Inf, Infinity and 1e999 as limits. A NaN minimum crashed the row printer with
       a stack trace, and Inf exited 0.
     - high
     - One number reader for the package (lunt/number.tcl), used by the datasheet reader, the look-up, the
       schematic writer and the checks.
     - tests/datasheet.test, datasheet-number-1 to -5, datasheet-number-decimal, datasheet-number-just-finite,
       datasheet-cli-nan, datasheet-cli-inf.
   * - C2
     - Condition values were never read as numbers, a quoted "20" was taken as a limit, an unknown tool setting
       (formt) passed, and a NUL byte passed.
     - medium
     - The strict pass records quoted values and refuses control characters; conditions and tool settings are held
       to the schema.
     - tests/datasheet.test, datasheet-number-6 to -13.
   * - C3
     - A directory given as the datasheet was reported as no such file. A file with a read error hung the reader
       (found while fixing: tcllib's sha2 reads a file in the background and waits for ever on an error).
     - low
     - The reader says what the path is and reads the bytes itself.
     - tests/datasheet.test, datasheet-cli-directory, datasheet-cli-unreadable.
   * - C4
     - A refusal left a partial table on stdout.
     - medium
     - lunt datasheet makes its whole output before printing any of it.
     - tests/datasheet.test, datasheet-cli-nan and the compare-cli cases hold stdout empty.
   * - C5
     - Nothing compared the datasheet with the locked limits file before sizing.
     - high
     - ``lunt datasheet FILE --limits LIMITS`` refuses any difference, and ``make`` runs it first.
     - tests/datasheet.test, datasheet-compare-cut (cut short after each of rows 1 to 13), -sign, -tiny,
       -cli-stretch, -cli-extra, -nan-limits, -cli-equal.
   * - C6
     - A table value of 1e999 loaded as Inf.
     - high
     - The loader sends every line that is not plain decimal text through the number reader.
     - tests/lookup.test, lookup-refuses-overflow, -long-digits, -overflow-argument and lookup-accepts-large.
   * - C7
     - An index with no rows loaded without error.
     - medium
     - The index must list a table, and each line is held to the table it names (fields, header, row count).
     - tests/lookup.test, lookup-refuses-empty-index, lookup-index-rows, -header, -garbled.
   * - C8
     - The rppd tables that the index lists were never read.
     - medium
     - load_rppd reads and checks them, and ``lunt::lookup::rppd`` gives the sheet and head resistance at a width.
     - tests/lookup.test, lookup-rppd-hand, -limits, six lookup-rppd-refuses cases and lookup-real-rppd.
   * - C9
     - lunt schematic replaced some outputs when another could not be written, and wrote its temporary file into a
       directory named like an output while reporting success.
     - high
     - Every file is written and read back in a temporary folder beside OUTDIR, then moved in; the old files are
       put back when a move fails.
     - tests/schematic.test, schematic-allornone-1 to -7.
   * - C10
     - A size of 1e999 was written as w=Infu with exit 0.
     - high
     - Sizes go through the number reader; a length must be above 0 and a count whole.
     - tests/schematic.test, the schematic-value-refuse and -accept cases and schematic-value-json-nan.
   * - C11
     - bin/lunt showed stack traces for refusals, exited 0 with no command, and took extra arguments.
     - medium
     - A refusal is one line with exit 1; any other error is reported as a defect of Lunt with its stack trace.
     - tests/cli.test; tests/schematic.test, schematic-file-cli-1.
   * - C12
     - No ngspice run was bounded: a simulator that never returned held lunt tables and every bench test.
     - high
     - lunt/run.tcl runs every deck under a hang guard, ngspice's iteration limits bound each analysis, and each
       transient has a ``stop after`` count that the runner refuses when reached.
     - tests/run.test, run-hang-version, -tables, -bench, -corner-runs, run-step-count-hit and -clear;
       tests/cm_loop.test, cm_loop-stop-after-refused.
   * - C13
     - run_decks with jobs 0 waited for ever.
     - medium
     - The job count must be a whole number of at least 1.
     - tests/run.test, run-jobs-refused.
   * - C14
     - corner_runs dropped the error of a name printed twice and kept empty values.
     - medium
     - The error is kept among the corner's errors.
     - tests/run.test, run-printed-twice.
   * - C15
     - pm_overshoot_agree checked a number and computed with the raw text, so 010 was eight.
     - low
     - It computes with the parsed value, as window does.
     - tests/cm_loop.test, agree-leading-zero.
   * - C16
     - The common-mode loop's second method (step overshoot within 10 points) could not fail.
     - high
     - A second simulation breaks the loop at cmc with a replica load (benches/cm_replica.sp) and must agree with
       the double injection within 3 deg and 5 %. The overshoot is printed as information.
     - tests/cm_loop.test, cm_loop-CORNER-two-methods at seven corners; copies with the loop gain halved, doubled
       and read in the swapped sense are refused (cm_loop-halved, -doubled, -swapped-sense).
   * - C17
     - tests/all.tcl ignored a test file's non-zero exit once tcltest had printed totals.
     - high
     - A non-zero exit fails the run.
     - tests/harness.test, harness-crash-after-totals and -exit-after-totals.
   * - C18
     - lookup-time asserted only a count while its name promised a time.
     - low
     - The test checks that 1000 look-ups repeat their result (lookup-repeatable); the time is printed by
       benchmarks/lookup-time.tcl, run on request.
     - tests/lookup.test, lookup-repeatable.
   * - C19
     - rules/guard_ring.py picks a ring and a Metal1 piece by count and broke ties by KLayout's polygon order, with
       no case in both orders.
     - medium
     - A tie goes to the lowest, then leftmost candidate by its bounding box.
     - tests/guard_ring.test, guard_ring-8.12 to -8.19.
   * - C20
     - tests/cm_loop.test said 60 deg predicts 9.48 %; the function gives 8.77 %.
     - low
     - Corrected.
     - tests/cm_loop.test, overshoot-60 and agree-just-past.
   * - C21
     - tests/ota_op.test compares the extracted OTA with device points that were themselves simulated, so every
       ratio is 1.0000.
     - medium
     - The test is renamed tests/ota_op_two_simulations.test and says that it compares two simulations. lunt check
       compares the sizer's equations with simulation: GBW, input noise, the supply currents and every device's
       current at three corners, on the schematic and the extracted netlists.
     - tests/check.test; blocks/lunt_vga/check.md.
   * - C22
     - README named tests/faults/, which did not exist.
     - low
     - README says what tests/ holds.
     - README.md.

Runs of the hand-sized cells
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The hand-sized lunt_ota with 4 kohm input resistors gave 21.9 to 35.8 nV/rtHz at 100 kHz, over the 20 nV/rtHz
       limit at every corner; flicker of the loads and the pair dominated.
     - high
     - lunt size sizes the ladder (R_a(8) 1.9 kohm), the code-8 switch, the pair and the loads from the noise budget
       at every corner.
     - blocks/lunt_vga/sizing-check.md: 9.95 to 15.71 nV/rtHz on the extracted cells with ideal code-8 resistors.
   * - D2
     - Gain error -0.562 dB and bandwidth 2.77 MHz at ss_hot.
     - high
     - Equations 3 and 12 size the GBW at the worst corner with a margin and pre-correct the taps by the loop-gain
       loss at tt. The predicted gain error is -0.319 dB at code 8, ss_hot, against the 0.15 dB target. Equation 3
       takes no feedback capacitor at code 8, but the drawn lunt_ladder keeps CF0 to CF6 from their taps to out at
       every code, where they shunt the feedback string. The assembled cells therefore fail the bandwidth at every
       corner, and the row stays open in signoff/pending (vga:spec:bandwidth).
     - The sizing log, equation 3 (6.61 MHz at ss_hot). blocks/lunt_vga/sizing-check.md, on the extracted lunt_ota and
       lunt_cmfb with ideal code-8 resistors and no ladder, gives a bandwidth of 6.35 to 16.9 MHz and the loss
       against R_f / R_a within 0.014 dB of the prediction at code 8. No run of the project covers the assembled
       cells.
   * - D3
     - The tail M5 kept 20.5 mV of headroom at ss_hot.
     - medium
     - Equation 10 holds every lunt_ota device to 50 mV at every corner (least 57 mV, the bias diode M10 at ff_hot). lunt_cmfb's tails
       keep 35.5 mV at ss_hot with its present sensing devices (lunt:part:sizer).
     - The sizing log, equation 10.
   * - D4
     - The tables were built for one 5 um finger while the cells drew fingers of 2 to 4 um; ID/W at L 1 um spanned
       18.0 to 24.8 uA/um over W.
     - medium
     - The tables are built from 8 fingers of 5 um, and every sized device is drawn in fingers of 5 um.
     - tests/lookup.test, the finger-count cases (8 fingers within 0.64 %; 4 and 20 fingers a listed miss on Cgd/W).

Review of the proposed lunt_cmfb
--------------------------------

One reviewer read only the requirement of the linear common-mode sense and its proposal (a resistive average of the
outputs into one NMOS pair with PMOS diodes at cmc) and probed it with ngspice on the kit's devices, around a
stand-in OTA of kit transistors. The failing cases below are the reviewer's, from that stand-in. lunt_cmfb is now
built from the proposal and sized by lunt size (sizing log, equation 8). Findings R6 and R7 came from the runs of the
built cells against the sizer's predictions.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Without a capacitor across each averaging resistor, the sense node (M3's gate and the rppd's own body, about
       40 to 50 fF) puts a pole near 30 MHz at the crossover: 8.8 to 16.0 deg of common-mode margin at code 0 with
       200 kohm, 35 to 41 deg with 60 kohm; 51 to 55 deg with 0.3 pF.
     - high
     - C1 and C2 are drawn across R1 and R2, and the loop equation carries the doublet and the divider
       2 C_s / (2 C_s + C_avg). The review asked for C_s of three to five times C_avg. The sizer instead takes the
       largest C_s whose divider keeps the crossover within 0.4 of the pole at cmc, with the doublet a decade or
       more under the crossover. A smaller divider lowers the crossover and loads the outputs less. The sized cell
       has 183 fF against a C_avg of 208 fF at tt.
     - Sizing log, equation 8. tests/size.test, the size-cmfb cases (divider and pole against a hand calculation).
       tests/cm_loop.test: 56.7 to 67.0 deg on the extracted cells at code 8.
   * - R2
     - The tail sits at vcm - VGS of the pair at the mirror's fixed density: a 10 um pair leaves it 26 to 41 mV at the
       slow corners; a 40 um pair leaves the pair 28 to 40 mV at ss_hot and the margin 44.7 deg at ff_cold.
     - medium
     - The sizer searches the tail's units with the pair's length and gm/ID against every device's headroom and the
       loop's margin at every corner (equations 8, 9 and 10 together). The least headroom in lunt_cmfb is 55.4 mV,
       the pair at ss_hot.
     - Sizing log, equations 8 and 10.
   * - R3
     - lunt_ota with cmc held has a common-mode loop of its own, through R_f and R_a, its inputs and its tail, with a
       gain above 1, so the loop opened at cmc is unstable and the margin read at the crossing is no stability
       margin. On the stand-in the return ratio at DC was -27.5 at code 0 and -316 at code 8.
     - high
     - The loop equation is 1 + Z B = 0, with B = H A_cmfb gm3 - beta_cm gds5 / 2, so that lunt_ota's own loop is a
       term of the one loop. Z B has no pole in the right half-plane, and its margin is the loop's while B(0) > 0.
       The sized cells keep B(0) 14.6 times that term at code 0, ss_hot. The benches still read the loop at cmc.
     - tests/size.test, size-cmfb-loop-internal and size-cmfb-return-ratio-sign. tests/cm_loop.test,
       cm_loop-return-ratio-positive, a listed miss: -236 to -338 at 10 kHz over the seven corners. The closed
       loop settles in tests/startup.test at the seven corners.
   * - R4
     - Each output sees the averaging capacitor to the virtual midpoint (0.3 pF adds 15 % to the load, 1.2 to
       2.1 deg of differential margin) and the averaging resistor (60 kohm adds 56 % to the resistive load).
     - low
     - R_s and C_s load each output in the second pole, the gain and the gain-error equations. R_s is R_f(8) / 0.15,
       126 kohm at tt.
     - Sizing log, equations 5, 8 and 12.
   * - R5
     - Only M3's half of the pair's current reaches cmc: the slope d cmc / d vocm is 0.78 to 0.92, so a ratio error
       between M7 and the loads or between the tails moves the output common mode by about 2 e / (gm/ID); 10 %
       costs 13 mV.
     - low
     - The diodes M4 and M5 are drawn in fingers of lunt_ota's M3, with its length, and their finger count is trimmed
       for the least static error at tt. The predicted error is 5.2 mV at most.
     - tests/cm_loop.test, cm_loop-predicted-vocm: the extracted cells give 0.5962 to 0.5974 V, within 5 mV of the
       prediction at every corner.
   * - R6
     - The sizer's common-mode margin is 8.7 to 10.4 deg above the extracted cells' at every corner, and its
       crossover 17 to 20 % below.
     - medium
     - None yet. The differential margin of the same cells agrees within 1.7 deg (blocks/lunt_vga/sizing-check.md),
       and a run that breaks the common-mode loop into its parts at tt matched the divider and the sense's gain
       within 7 % and found less lag at cmc than the equation has. The missing lag therefore lies on the path from
       cmc through lunt_ota's loads to the outputs. The equation takes the loads' gm as instantaneous; that is the
       first suspect, and it has not been tested. The limit of 45 deg is met by 11.7 deg at ff_hot.
     - tests/cm_loop.test, cm_loop-predicted-pm, a listed miss.
   * - R7
     - The sizer puts lunt_ota's own common-mode loop at code 8 at 0.50 to 0.80 at DC, which makes the return ratio
       at cmc positive. The extracted cells read it negative at code 8, so that loop's gain is above 1 there.
     - low
     - None yet. The term beta_cm gds5 / 2 leaves out the pair's own output conductance and the body effect of the
       pair, which the tail's drain follows. The margin is not affected, since that term is under 1/100 of B near
       the crossover.
     - tests/cm_loop.test prints the predicted return ratio beside the measured one.

Checked and found sound by the same review: start-up from both outputs low at the seven corners (0.03 to 0.32 us),
the sense's direction in every state, the average exact to 0.5 uV at 0.8 V differential, the slope the same at 0,
0.4 and 0.8 V differential, the mean output common mode 0.6004 to 0.6015 V under the 0.8 Vppd tone, the effect of
the averaging resistors on the noise (under 1 %), and the current.

Review of the extracted layouts
-------------------------------

An extraction of an earlier lunt_ota found its differential nets drawn unlike each other. The items below give that
extraction's figures and the cells' figures now, from the committed sizes (signoff run of both cells, drc, lvs and
pex passing, and rules/guard_ring.py passing).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - outp coupled 11.67 fF to tail and outn 0.35 fF; x1 9.25 fF to tail and x2 1.03 fF; outp 8.30 fF to x2 and outn
       0.27 fF to x1; the Miller-branch Metal4 runs of x1 and x2 were 37.4 um and 4.7 um.
     - high
     - Both cells are drawn mirrored about their axis, with a vss column between the pair columns and the bias
       columns. In lunt_ota the worst difference is now 0.21 fF for outp and outn, 0.31 fF for x1 and x2, 0.08 fF for
       inp and inn and 0.05 fF for z1 and z2. In lunt_cmfb outp and outn differ by 0.09 fF at most. Measured in
       the GDS of the previous sizes, x1 and x2 had no Metal4 and the outp and outn runs were 16.67 um each.
     - tests/layout.test, the coupling cases on six sizes files, and four planted moves (outp on two sizes files, x1
       with outp, inp with vss) that must fail.
   * - E2
     - The first-stage loads M3 and M4, three units a side in one row, had centroids 4.53 um apart.
     - medium
     - M1/M2, M3/M4 and M6/M7 of lunt_ota, and M2/M3 and M4/M5 of lunt_cmfb are common-centroid: 0.000 um apart.
       M8/M9 are 0.038 um apart.
     - tests/layout.test, the centroid cases.
   * - E3
     - The nulling resistors R1 and R2 were 33.5 um apart with no dummy.
     - medium
     - R1 and R2 of lunt_ota, and the averaging resistors of lunt_cmfb, are drawn side by side at the axis with a
       dummy tied to vss outside each.
     - tests/layout.test, device area and footprint cases.
   * - E4
     - lunt_ota used 34 % of its 6681 um2; lunt_cmfb 16 % of 1885 um2.
     - low
     - lunt_ota is 9709 um2 at 55.5 % (device area over its box); the capacitor plates lie over the guard ring and
       the NMOS rows' tap strips. lunt_cmfb is 2717 um2 at 23.2 %, set by its averaging resistors and capacitors,
       whose bodies carry little device area. Capacitors drawn over the MOS rows would bring lunt_ota to an
       estimated 7000 to 7500 um2; that was not drawn, as it changes the Miller nodes' parasitics.
     - The layout scripts print the figures; signoff reports lunt_ota.area_um2 and lunt_cmfb.area_um2.
   * - E5
     - The coupling check compares a net with the mirror image of each third net by name. Magic names each rppd body
       by its position, so a pair's own resistor bodies are compared with themselves, not with their mirror images.
     - low
     - None yet. The geometry is mirrored, so this errs towards failing: the upper test sizes file reads 0.43 fF in
       lunt_cmfb and 0.46 fF in lunt_ota against the 0.5 fF floor.
     - Reported here; no case yet.

Review of lunt_ladder's layout
------------------------------

A probe of the sign-off's LVS with a copy of the schematic, drawn while the ladder was laid out, found that a count
error can pass it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - LVS merges the ladder's series units and lets their sum differ by 1 %: a schematic with 229 units in the
       segment from tap 0 to the output passed LVS against the 230 units drawn (a segment of 25 units against 26
       failed).
     - high
     - rules/ladder_string.py walks the extracted netlist unit by unit from the input to the output and checks the
       total, each tap's position and each unit's w, l and b against the sizes; make rules runs it.
     - tests/ladder_string.test, with a copy one unit short in that segment that must fail.

Runs of lunt_ladder at DC
-------------------------

The runs of the extracted lunt_ladder at every code and corner (benches/ladder_dc.sp, report
blocks/lunt_vga/ladder-dc.md) gave three findings, two in the bench and one in the tables.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - The triode tables' R_on is VDS / ID at VDS = 10 mV, interpolated linearly in VSB. At ss_cold the PMOS of a
       switch sits at VSB 0.48 V and VSG 0.6 V, close to its threshold, and the tables give 8023 ohm for the
       5 um / 10 um gate against 6691 ohm small-signal on the extracted cell (0.833, past the 15 % limit). A direct
       run of the PMOS alone gives 6940 ohm small-signal, 7871 ohm as a 10 mV chord and 6239 and 11476 ohm at the
       grid's VSB 0.4 and 0.6 V, so the chord accounts for 13 % and the interpolation for 6 %. The other corners are
       within 3 to 7 %.
     - low
     - None yet. The error makes the switches larger than they need be, never smaller, so no pole or noise share is
       underestimated. A trial in a copy of the repository took the triode sweep at VDS = 0.1 mV and interpolated
       ln(R_on) in VGS and VSB. The look-up then came within 1.1 % of the extracted gate at every corner, and the
       drawn design's predicted loop margins moved by 1.3 deg at most (63.3 to 64.6 deg at ss_cold, code 7). lunt
       size, however, then chose another candidate (unit 3.0 x 0.5 um, GBW margin 1.3) with every cell resized and
       the headroom target missed at ss_cold, so the change waits for a sizing pass of its own in which the views
       and reports are rebuilt. Open in signoff/pending as lunt:check:ladder_switch_ron.
     - blocks/lunt_vga/ladder-dc.md, switch on-resistance at ss_cold; tests/ladder_dc.test, extracted-tt.
   * - K2
     - The off switches' junctions leak into the taps and into sum at 125 C. A single DC point read code 0's ratio
       as 1.0144 at ss_hot against the 1.0044 of its taps (0.086 dB), although the units are identical.
     - medium
     - The deck reads each ratio from two runs with the string's ends swapped, so a leakage that does not depend on
       the 40 mV between them cancels. Code 0 then reads 1.00433 at ss_hot.
     - tests/ladder_dc.test, deck-hand, with 50 nA into sum in the stand-in.
   * - K3
     - ngspice's default tolerances moved code 8's ratio at ss_cold by 0.015 %, and a test current of +-2 uA into
       sum moved the tap by +-27 mV at ss_cold, so that the same switch read 7201 to 7808 ohm over codes 0 to 6.
     - medium
     - The deck sets reltol 1e-6, vntol 1e-10 and abstol 1e-14 and injects +-0.2 uA, which reads within 0.1 % of
       +-0.05 uA.
     - blocks/lunt_vga/ladder-dc.md: the seven codes with one switch size agree within 0.1 % at every corner.

Review of the documents against the assembled cells
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The documents gave the bandwidth and loop margin rows, which the assembled cells fail, as unmeasured, and
       never said where gains are taken.
     - low
     - They say so, and the datasheet's inputs give R_a(k).
     - Documents only, no test.

Review of the layouts against the kit's rules
---------------------------------------------

A run of KLayout on the layouts of commit 68fd384, outside the sign-off, found the finding below. The sign-off's
drc check had passed the same layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - vga:drc:lunt_ota/M5.e. In plan "side" lunt_ota drew the 1.46 um Metal5 pad of each output stack 0.21 um
       from the Miller capacitor's bottom plate over a run of 1.46 um, at (-17.335, 36.485) and (17.335, 36.485).
       Beside a line wider than 0.39 um Metal5 needs 0.24 um. The kit's KLayout deck, run whole but for density on
       the same GDS, passed it too. Its Mn.e check is a shielded separation between the metal and its wide part,
       and the near edge of a second wide line shields the pair, so two lines both wider than the rule's width
       pass at any space that Mn.b allows.
     - high
     - The stack's pad keeps 0.27 um from the plate, as in plan "top". rules/wide_line_space.py checks M1.e, M1.f,
       Mn.e and Mn.f on Metal1 to Metal5 with shielding off, and ``make rules`` runs it on the four cells in CI.
       The kit's deck is not the project's to change.
     - tests/wide_line_space.test, a case just past and one at each limit of M5.e, M5.f and M1.e, and one just
       past M2.e, M3.e and M4.e. tests/layout.test,
       layout-pad-beside-plate, where the planted fault tests/cases/lunt_ota-pad-beside-plate.patch gives 0.210 um
       at both plates as the script's arithmetic does, and layout-*-wide-line-space on five sizes files.
