# Lunt

Lunt is a sizing tool for baseband gain blocks on IHP SG13G2, 1.2 V CMOS, written in Tcl.
It reads a CACE datasheet, builds its own gm/ID tables with ngspice, solves a topology's design
equations, writes the sizes into xschem schematics and measures every row of the specification.

Its proof block is lunt_vga: the programmable-gain IF amplifier of an FMCW radar receiver.
- Gain: 0 to 24 dB in 3 dB steps, codes 0 to 8 of a 4-bit code; codes 9 to 15 give 24 dB.
- Bandwidth: at least 3 MHz; input noise: at most 20 nV/rtHz at 100 kHz; supply current: at most 1.5 mA.
- Ports: vinp vinn voutp voutn vcm iref g0 g1 g2 g3 vdd vss.
- The specification is signoff/vga.limits.toml, a locked copy that the project never edits.

The plan is in the project's architecture document (shared with the project, not in this repository).

## Commands

    make          # builds every netlist and layout from source into build/
    make test     # runs the tests; the last line is "N passed, N failed"
    make check    # lunt check on the schematic and extracted netlists, report in build/check/check.md

`make` first holds blocks/lunt_vga/datasheet.yaml equal to the locked limits (`bin/lunt datasheet ... --limits`).
It then runs `bin/lunt tables` (gm/ID, triode, rppd and MIM tables from ngspice), `bin/lunt size` (the sizes of
lunt_vga's cells from the datasheet and the tables, with no simulation, into build/lunt_vga/sizes.json and
sizing-log.md), `bin/lunt schematic` (sized schematics), xschem (netlists), KLayout with the kit's SG13_dev PCells
(layouts) and `signoff extract` (extracted netlists for the project's own benches). `make copies` refreshes the
committed copies of the written views and of the sizes. `make test` runs tests/all.tcl, which runs each
tests/*.test file in tclsh.
Lunt and its tests run ngspice through lunt/run.tcl, which bounds every run; lunt check runs its benches through
`signoff sim`.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). It judges DRC, LVS,
extraction and the specification's rows on what `make` has built:

    signoff run signoff/vga.toml

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is a row of
signoff/pending, the one list of open items; CI prints it on every run.

## Layout of the repository

- bin/lunt: the command; lunt/: its Tcl package; lunt/topology/fd_miller/: template schematics.
- blocks/lunt_vga/: the datasheet, sizes.json and sizing-log.md (copies of lunt size's output), check.md (lunt
  check's report: the sizer's GBW, noise and currents against signoff sim at three corners), sizing-check.md (the
  extracted cells against the log's predictions), cm-tone-check.md (the output common mode, THD and the sense's
  slope under the thd row's tone on the extracted cells), the hand calculation and its sizes, the layout scripts
  (layout/), written schematics. sizing-check.md and cm-tone-check.md are written on request by
  benches/ota_loop.tcl and benches/cm_tone.tcl; each names its command in its first line.
- benches/: ngspice decks. rules/: own layout rule checks. benchmarks/: timing scripts, run on request.
- doc/design_review.rst: each review finding, its severity, its fix and the test or run that covers it.
- signoff/: vga.toml, vga.limits.toml (locked), pending.
- tests/: tcltest files and their own inputs in tests/cases/. There are no files from elsewhere yet
  (tests/fixtures/) and no planted design faults yet (tests/faults/); the faults of the plan are rows of
  signoff/pending.

## Needs

Debian 13 with tcl, tcllib, make and rsync (`.ci/run` installs them), and on PATH: xschem, KLayout,
ngspice 45, Magic, Netgen and signoff; the IHP SG13G2 kit in $PDK_ROOT (default /opt/pdk).
