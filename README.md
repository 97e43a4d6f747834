# juniper-tick

juniper-tick is a 7-track standard-cell library for the IHP SG13G2 process. Its
flip-flops port the radiation-hardened designs of *Radiation-Hardened
Flip-Flops in a 65 nm Bulk Process for Terrestrial Applications* (STDFF,
PLTGFF and FBTIFF) to SG13G2, as the sampling flip-flops of a delay-line
time-to-digital converter and a phase-frequency detector in a detector
read-out ASIC.

Every cell is drawn by the project's own generator `jutick-gen`. It places
the transistors and routes GatPoly and Metal1 by solving SMT-LIB2 problems
with the z3 binary of the pinned z3-solver package, writes GDS and LEF with
its own writers, and a KLayout script reads each GDS back against the
generator's shape listing and the template.

## 1. Commands

The two commands are:

| Command | What it does |
|---|---|
| `make` | builds `jutick-gen`, a Python environment with the pinned z3-solver and pytest, and every cell's GDS, LEF and shape listing under `build/`, each read back by KLayout |
| `make check` | the unit tests (C++ and Python, the generator cases among them), a table of every solver call, the rule-file check, the read-back of every cell, a byte-for-byte rebuild of every cell, the pending list, and `signoff run signoff/jutick.toml` last |

`make search CELL=NAME` runs the open search of a core cell while it is
designed, and writes its record `cells/NAME/NAME.search` (section 4); `make
search` does so for every core cell, and `make search CASE=NAME` for a
generator case of `tests/cases/gen`. CI never runs the search: the build
replays the records. `make views` copies the freshly built LEF into `lef/`,
where the committed abstracts are kept. `.ci/run` installs the Debian packages that the build
uses and then runs `make` and `make check`, printing the elapsed time of
each stage.

The project needs these tools on the machine: `signoff` (the sign-off
command), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in
`$PYTHON_EXE`, and OpenROAD, Magic, Netgen and ngspice for signoff's checks.
Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that every failed item stands in `signoff/pending`, which lists
everything not met or not built yet, a row each with its reason.

## 2. Cells

The template is 2.94 um high, seven Metal1 tracks of 0.42 um, on the site
`jutick` of 0.48 um. Every number of the template and every layout rule it
uses is kept in `rules/jutick.toml`, with its rule name or the formula
that derives it. The cells built so far are listed below.

| Cell | Function | Sites | Area (um2) | Kit counterpart | Kit area (um2) |
|---|---|---|---|---|---|
| JU_INV_X1 | Y = !A, NMOS 0.45 um, PMOS 0.68 um | 3 | 4.234 | sg13g2_inv_1 | 5.443 |
| JU_DLY_TDC_X1 | X = A through two inverters: NMOS 0.30 and PMOS 0.45 um, then NMOS 0.45 and PMOS 0.68 um | 4 | 5.645 | sg13g2_buf_1; sg13g2_dlygate4sd1_1 | 7.258; 14.515 |
| JU_TAP | NWell and substrate ties | 3 | 4.234 | none | |
| JU_FILL1 | wells and implants only | 1 | 1.411 | sg13g2_fill_1 | 1.814 |

The areas were taken from `build/cells/NAME/report.json` of the `.ci/run`
of section 4. The kit areas are the SIZE of its LEF. JU_DLY_TDC_X1 is the
delay stage of the TDC line: its first inverter is near minimum size, so
that the tap it hangs on sees a light load, and its second drives the next
stage, the sampler's D and the tap wire. Its delay is stated once the
cells are characterised.

## 3. Status

In the `.ci/run` of section 4, `signoff run signoff/jutick.toml` passed
drc, abutment, lvs, pex, lef, original, logic, spec, rebuilt and faults
for the four cells, and ended SIGNOFF OPEN with liberty, arcs and routed
pending. The flip-flops, the remaining cells, characterisation and the
routed block are not built yet and stand in `signoff/pending`.

## 4. Generator and CI figures

Placement gives each transistor one Boolean for each gate column, so an
NMOS and a PMOS with different gates may share a split column. The number
of signal nets crossing any boundary between gate columns is bounded by
`solver.channel_density`, and a net that joins NMOS and PMOS diffusion and
drives no gate (an output) is the rightmost diffusion of both rows. A gate
net whose NMOS and PMOS gates sit on a common signal diffusion (an
inverter's input pair) takes one column, and the inner node of a series
stack is shared. At each width the first placement allows only the split
columns that the gate nets force: a net's gates beyond its count in the
other row pair up, one NMOS with one PMOS, so a NAND3 gets none and a
clocked inverter one. Each unsat, of placement or routing, raises that
bound by one. When a placement finds no route, it is excluded with its
mirror image and placement is solved again at the same width, until
`solver.placements_tried` placements have been routed; a placement unsat
with no bound left steps the width. A cell may be
given placement partitions in signal-flow order with `--partitions FILE`
(a name and its devices on each line, left to right); no device of one
partition then lies right of a device of the next.

Routing picks a contact option for every contacted diffusion: one contact
on the track it reaches without blocking the other, or a stack. Pads take
their end caps left and right, and supply diffusions are joined to their
rail at the rail edge. A gate contact is offered centred on its gate, with
its pad's end caps left and right, or shifted left or right by
`routes.gate_contact_shift` (0.085 um) with a pad M1.a wide, its end caps
above and below, joined to the line of the contact column it moves toward.
A chain of narrow devices off the supplies sits at the gap edge of its
band. Besides the two contact rows, GatPoly may run in
the rail-side margins and in band lines beside gap-edge devices, reached
from a gate of its own net. Every drawn layout is checked for spacing on
Metal1, GatPoly and Cont, for Gat.d, Cnt.e and Cnt.f across layers, and
for the least Metal1 area before it is written.

The width search runs outside CI, by `make search`, with its own resource
limit `solver.search_rlimit` (4e8) over up to `solver.widths_tried` widths
(8). Its record, a generated file whose first line names the generator and
its command, holds every call in order: the stage, the width, the attempt,
the split bound and the placements that a placement call excludes, a 64-bit FNV-1a hash of the problem
text as the build writes it, the rlimit count and the answer, and last the
width that routed or the reason why none did. A search that stops on a bad
netlist still writes its record, with that reason and no calls. A device
wider than its row's Activ band (`devices.nmos_max` 0.74 um,
`devices.pmos_max` 0.68 um) is refused as the netlist is read, since every
device is drawn as one finger. The build replays exactly those calls with the build's
limit `solver.rlimit` (2e7). It stops, naming the record, where a problem's
hash differs (with the command that runs the search again), where an answer
differs, where a call needs more than half of the build's limit (as
recorded or as it runs), where the record does not follow the search's
order, and where the record is missing or garbled. Nets are numbered by
their first use in the device list, so a schematic whose ports are only
renamed or reordered replays the same record. A change that leaves the
problem text as it was, such as a device width that keeps its contact and
column step, replays the record and is drawn as the schematic says.

The solver figures below come from the table of solver calls printed by
`.ci/run` on a fresh clone of commit c6c7e94, held to two cores with
`taskset -c 0,1` and run with an empty HOME. Each call is one replayed from
the cell's record; the rlimit count is the same on every run, and the wall
times are only reported. JU_TAP and JU_FILL1 are drawn from the template
and need no solver. The generation time is that of the whole `jutick-gen
cell` command of the cell.

| Cell | Stage | Gate columns | Attempt | Split columns allowed | Answer | z3 rlimit count | Wall time (s) |
|---|---|---|---|---|---|---|---|
| JU_INV_X1 | placement | 1 | 1 | 0 | sat | 74 | 0.02 |
| JU_INV_X1 | routing | 1 | 1 | | sat | 227,115 | 0.11 |
| JU_DLY_TDC_X1 | placement | 2 | 1 | 0 | sat | 2,222 | 0.02 |
| JU_DLY_TDC_X1 | routing | 2 | 1 | | sat | 534,908 | 0.24 |

JU_INV_X1 was generated in 0.14 s and JU_DLY_TDC_X1 in 0.28 s. Every call
stays within half of the build's limit of 2e7 (1.0e7); the largest,
JU_DLY_TDC_X1's routing, uses 2.7% of the build's limit. With gate contacts
off their gates JU_DLY_TDC_X1 routes at 2 gate columns, 4 sites, where it
took 3 columns and 5 sites before.

The generator cases of `tests/cases/gen` are built from their records
(`tests/cases/gen/NAME.search`) and read back in CI by
`tests/test_gen_cases.py`. A case that does not build stands in
`signoff/pending` as a listed miss. NAND3, with JU_TAP, passed signoff's
drc, lvs, lef and abutment in a scratch configuration that listed it, on
the views of the generator case built at commit c6c7e94. Each case is set
beside the kit cell of the same function where the kit has one: NAND3,
AOI21 and OAI21 are as wide as sg13g2_nand3_1, sg13g2_a21oi_1 and
sg13g2_o21ai_1 (5 sites), and the kit has no transmission gate.

| Case | Devices | Gate columns (bound) | Sites | Area (um2) | Largest recorded call (rlimit count) | Result |
|---|---|---|---|---|---|---|
| CLK_INV, clocked inverter | 4 | 2 (2) | 4 | 5.645 | 823,102 | built |
| TGATE, transmission gate | 2 | 2 (1) | 4 | 5.645 | 687,420 | built |
| NAND2_N30, NMOS 0.30 um | 4 | 2 (2) | 4 | 5.645 | 532,426 | built |
| NOR2_N30, NMOS 0.30 um | 4 | 2 (2) | 4 | 5.645 | 491,223 | built |
| TGATE_N19, at the gap edge | 2 | 2 (1) | 4 | 5.645 | 694,736 | built |
| AOI21 | 6 | 3 (3) | 5 | 7.056 | 1,112,999 | built |
| OAI21 | 6 | 3 (3) | 5 | 7.056 | 1,767,872 | built |
| NAND3 | 6 | 3 (3) | 5 | 7.056 | 1,767,001 | built |
| STDFF_ML, master latch of STDFF | 14 | none at 8; 9 unsat, then the search's limit reached | | | 96,160,277 | listed miss |

The stage times below come from the same run.

| Stage | Time (s) |
|---|---|
| install (Debian packages present, Python environment) | 11 |
| build (`jutick-gen`, unit tests, four cells) | 71 |
| unit tests | 28 |
| Python tests, generator cases included | 46 |
| rule file | 0 |
| central cells (read-back, byte-for-byte rebuild) | 0 |
| signoff run, with three faults | 144 |
| total | 300 |
