# juniper-tick

juniper-tick is a 7-track standard-cell library for the IHP SG13G2 process. Its
flip-flops port the radiation-hardened designs of *Radiation-Hardened
Flip-Flops in a 65 nm Bulk Process for Terrestrial Applications* (STDFF,
PLTGFF and FBTIFF) to SG13G2, as the sampling flip-flops of a delay-line
time-to-digital converter and a phase-frequency detector in a detector
read-out ASIC.

Every cell is drawn by the project's own generator `jutick-gen`. It places
the transistors and routes GatPoly and Metal1, and vertical Metal2 straps
where a cell's options allow them, by solving SMT-LIB2 problems with the z3
binary of the pinned z3-solver package, writes GDS and LEF with
its own writers, and a KLayout script reads each GDS back against the
generator's shape listing and the template.

## 1. Commands

The two commands are:

| Command | What it does |
|---|---|
| `make` | builds `jutick-gen`, a Python environment with the pinned z3-solver and pytest, and every cell's GDS, LEF and shape listing under `build/`, each read back by KLayout |
| `make check` | the unit tests (C++ and Python, the generator cases among them), a table of every solver call, the rule-file check, the read-back of every cell, a byte-for-byte rebuild of every cell, the core block with its checks, the characterisation of the cells at both corners with its second simulations, the kit reference, the pending list, and `signoff run signoff/jutick.toml` last |

`make block` places and routes the core block core_fe and runs its checks
(section 6). `make search CELL=NAME` runs the open search of a core cell while it is
designed, and writes its record `cells/NAME/NAME.search` (section 4); `make
search` does so for every core cell, and `make search CASE=NAME` for a
generator case of `tests/cases/gen`. The searches run one at a time, and
each runs up to `JOBS` z3 processes at once (`nproc` unless given), one for
each seed of a routing call. CI never runs the search: the build replays the records. `make char`
characterises the cells (section 5) and `make kitref` the kit's
counterparts. `make views` copies the freshly built LEF, Liberty and
Verilog into `lef/`, `lib/` and `verilog/`, where the committed views are
kept. `.ci/run` installs the Debian packages that the build
uses and then runs `make` and `make check`, printing the elapsed time of
each stage.

C++ sources are compiled through `ccache`, whose cache lies outside
`build/` (`$HOME/.cache/jutick-ccache` unless `CCACHE_DIR` is set) and
whose base folder is the project's root. signoff's fault check builds each
fault in a fresh copy of the project, and such a copy then compiles only
the sources that its patch changes. `make check` prints the cache's
figures of the signoff run.

The project needs these tools on the machine: `signoff` (the sign-off
command), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in
`$PYTHON_EXE`, ngspice with the kit's compiled device models for the
characterisation, OpenROAD (with OpenSTA) and Icarus Verilog for the
core block, and Magic and Netgen for signoff's checks.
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
stage, the sampler's D and the tap wire. Its delay at a fanout of four
is 98.5 ps at the typical corner and 159.9 ps at the slow corner (section
5).

## 3. Status

In the `.ci/run` on a fresh clone of commit 4acc2ec, `signoff run
signoff/jutick.toml` ended SIGNOFF PASS: drc, abutment, lvs, pex, lef,
original, liberty, logic, arcs, spec, rebuilt, routed (the core block of
section 6) and faults (eight) passed for the four cells. The kit reference
`signoff run signoff/kitref.toml` ended SIGNOFF PASS in the same run. The
flip-flops, the remaining cells, the sequential arcs of the characteriser
and the front-end block are not built yet and stand in `signoff/pending`,
so no release can be cut.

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

A cell's options, stated beside its schematic in `NAME.options` (TOML),
hold what its search needs beyond the netlist, each with its basis. The
table `[start]` gives a start width in gate columns and the undecided call
at a narrower width that set it, and `[metal2]` allows Metal2 straps,
citing the search without Metal2 that found no route at the width wanted.
A cell without options searches from its diffusion bound with Metal1 and
GatPoly alone, and keeps the block's Metal2 tracks free.

A Metal2 strap is vertical, `routes.metal2_width` (0.20 um) wide, centred
on one of the block's Metal2 tracks (0.24 um plus a multiple of 0.48 um),
and joins Metal1 tracks 2 to 5 through a Via1 at each end, on a Metal1 pad
like a pin's landing. Its end cap of 0.055 um makes a strap over one track
step meet M2.d, and `routes.metal2_edge_keepout` (0.36 um, half the rail
plus M2.b) keeps it clear of the via stacks that the block's power grid
drops on the rails, so no strap reaches track 1 or 6. The Metal2 that the
block router drops on a pin's landing (the kit's Via1_XY pad) is foreign
to every strap, and a strap carries no port's net, since its Via1 pad
would otherwise be a landing under the strap's obstruction. Each strap is
an OBS on Metal2 in the LEF. The number of Via1 is not bounded; the solver
table gives each cell's straps and Via1.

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
for the least Metal1 area before it is written, and where it has straps,
for M2.b, V1.b and M2.d.

A notch or gap within one net (two edges of the union of its shapes that
face each other across the outside nearer than Gat.b, M1.b or M2.b) is
filled in the geometry stage with the net's own GatPoly or Metal1, at
least the layer's width across, where the fill keeps the layer's space
from every other net and, on GatPoly, Gat.d from Activ and Cnt.f from
contacts on Activ. Metal2 is never filled, so a strap stays one
rectangle. The drawn check then judges notches within one net and M1.e
(Metal1 nearer than 0.22 um to a part wider than 0.30 um, over a run of
more than 1.0 um) besides the spacing above. A drawing with a notch that
no fill closes, or with M1.e, which the routing problem does not hold, is
refused: the search and the build count that routing as one that found no
route, exclude its placement and go on, so a record replays the refusal.
The solver table gives each cell's fills and each refused drawing.
`jutick-gen check --rules FILE --listing FILE` runs the drawn check on a
shape listing.

The width search runs outside CI, by `make search`, with its own resource
limit `solver.search_rlimit` (4e8) over up to `solver.widths_tried` widths
(8) from the start width. Each routing call is run with every seed of
`solver.seeds` (7, 3, 4, 1) side by side, and the first seed in list order
that decides it is kept; placement uses the first seed. The record, a
generated file whose first line names the generator and its command, holds
the start width and every call in order: the stage, the width, the
attempt, the split bound and the placements that a placement call
excludes, the seed, a 64-bit FNV-1a hash of the problem text as the build
writes it with that seed, the rlimit count, the count of the call as the
build replays it, and the answer. A sat call is followed by its model, the
declared Booleans that it sets true, with their count. Last comes the width
that routed or the reason why none did. A search that stops on a bad
netlist still writes its record, with that reason and no calls. A device
wider than its row's Activ band (`devices.nmos_max` 0.74 um,
`devices.pmos_max` 0.68 um) is refused as the netlist is read, since every
device is drawn as one finger. The build replays exactly those calls with the build's
limit `solver.rlimit` (2e7). A sat call is replayed by its certificate: the
problem text with every recorded Boolean assumed true and every other
declared Boolean false in `check-sat-assuming`, so z3 checks the model
against the whole problem and answers with a complete model in a fraction
of the search's count. An unsat call is replayed in full. The build stops,
naming the record, where a problem's hash differs (with the command that
runs the search again), where an answer differs (an edited model answers
unsat), where a model lost a name or names an undeclared symbol, where a
call needs more than half of the build's limit (as recorded or as it
runs), where the record's start width or a seed differs from the cell's
options and the rule file, where the record does not follow the search's
order, and where the record is missing or garbled. The build's limit is
raised only to twice the largest replayed count of the committed records,
named in `solver.rlimit_basis`; that call is now the latch's unsat routing
call at 11 columns (7,336,476), so the limit stays at 2e7. Nets are numbered by
their first use in the device list, so a schematic whose ports are only
renamed or reordered replays the same record. A change that leaves the
problem text as it was, such as a device width that keeps its contact and
column step, replays the record and is drawn as the schematic says.

The solver figures below come from the table of solver calls printed by
`.ci/run` on a fresh clone of commit 6139005, held to two cores with
`taskset -c 0,1` and run with an empty HOME. Each call is one replayed from
the cell's record, a sat call by its certificate; the rlimit count is the
same on every run, and the wall times are only reported. JU_TAP and
JU_FILL1 are drawn from the template and need no solver. The generation
time is that of the whole `jutick-gen cell` command of the cell.

| Cell | Stage | Gate columns | Attempt | Split columns allowed | Seed | Answer | Replayed | z3 rlimit count (search) | z3 rlimit count (build) | Wall time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| JU_INV_X1 | placement | 1 | 1 | 0 | 7 | sat | by certificate | 74 | 171 | 0.01 |
| JU_INV_X1 | routing | 1 | 1 | | 7 | sat | by certificate | 227,115 | 89,923 | 0.05 |
| JU_DLY_TDC_X1 | placement | 2 | 1 | 0 | 7 | sat | by certificate | 2,222 | 1,040 | 0.01 |
| JU_DLY_TDC_X1 | routing | 2 | 1 | | 7 | sat | by certificate | 534,908 | 190,632 | 0.09 |

JU_INV_X1 was generated in 0.07 s and JU_DLY_TDC_X1 in 0.12 s. Neither
cell has a Metal2 strap or a notch fill. Every call stays within half of the build's limit
of 2e7 (1.0e7).

The generator cases of `tests/cases/gen` are built from their records
(`tests/cases/gen/NAME.search`, with `NAME.options` where a case has
options) and read back in CI by `tests/test_gen_cases.py`. A case that does
not build stands in `signoff/pending` as a listed miss; none does now.
Each case is set beside the kit cell of the same function where the kit
has one: NAND3, NOR3, AOI21 and OAI21 are as wide as sg13g2_nand3_1,
sg13g2_nor3_1, sg13g2_a21oi_1 and sg13g2_o21ai_1 (5 sites), STDFF_ML is 3 sites narrower
than the kit's latch sg13g2_dlhq_1 (17 sites, 30.84 um2), and the kit has
no transmission gate. DLY_M2 is the netlist of JU_DLY_TDC_X1 with Metal2
allowed, so that a drawn strap goes through the build, the LEF writer and
the read-back in CI. NOR3 is the three-input NOR whose first drawing left
a 175 nm notch within one net's Metal1, which only the kit's deck refused;
it is now drawn with one fill of that net.

| Case | Devices | Gate columns (bound) | Sites | Area (um2) | Straps, Via1 | Largest replayed call (rlimit count) | Result |
|---|---|---|---|---|---|---|---|
| CLK_INV, clocked inverter | 4 | 2 (2) | 4 | 5.645 | 0, 0 | 213,183 | built |
| TGATE, transmission gate | 2 | 2 (1) | 4 | 5.645 | 0, 0 | 215,988 | built |
| NAND2_N30, NMOS 0.30 um | 4 | 2 (2) | 4 | 5.645 | 0, 0 | 189,112 | built |
| NOR2_N30, NMOS 0.30 um | 4 | 2 (2) | 4 | 5.645 | 0, 0 | 187,062 | built |
| TGATE_N19, at the gap edge | 2 | 2 (1) | 4 | 5.645 | 0, 0 | 244,034 | built |
| AOI21 | 6 | 3 (3) | 5 | 7.056 | 0, 0 | 350,277 | built |
| OAI21 | 6 | 3 (3) | 5 | 7.056 | 0, 0 | 350,053 | built |
| NAND3 | 6 | 3 (3) | 5 | 7.056 | 0, 0 | 394,870 | built |
| NOR3, with one notch fill | 6 | 3 (3) | 5 | 7.056 | 0, 0 | 389,479 | built |
| DLY_M2, Metal2 allowed | 4 | 2 (2) | 4 | 5.645 | 1, 2 | 249,286 | built |
| STDFF_ML, master latch of STDFF | 14 | 11 (8), started at 11 | 14 | 19.757 | 0, 0 | 7,336,476 | built |

The master latch's record starts at 11 gate columns, where Metal1 and
GatPoly route it, because the first routing call at 10 columns was
undecided at the search's limit with every seed, with Metal2 and without
(`tests/cases/gen/STDFF_ML.options` gives the measurements). Its calls, as
searched (`make search CASE=STDFF_ML`, 19.0 s with four jobs) and as
replayed in the `.ci/run` above:

| Stage | Attempt | Seed | Answer | Search rlimit count | Search time (s) | Build rlimit count | Build time (s) |
|---|---|---|---|---|---|---|---|
| placement | 1 | 7 | sat | 345,868 | 0.21 | 78,224 | 0.16 |
| routing | 1 | 7 | unsat | 7,336,476 | 2.29 | 7,336,476 | 2.49 |
| placement | 2 | 7 | sat | 333,668 | 0.18 | 72,646 | 0.11 |
| routing | 2 | 7 | sat | 33,110,078 | 14.27 | 1,589,397 | 0.87 |

The latch was generated in 4.20 s in CI. Its sat routing call is replayed
by its certificate in 1/21 of the search's count. With the same start
width and Metal2 allowed, a scratch copy of the generator also routed it
at 11 columns (8 Via1), after an unsat first placement at 2.5e7 to 3.2e7,
so Metal2 gains the latch no width. That layout, and the DLY_M2 case and
the latch as built from their records at commit 2eafd2a, each passed
signoff's drc, lvs, lef and abutment in scratch configurations that
listed them with JU_TAP.

The stage times below come from the `.ci/run` on a fresh clone of commit
4acc2ec, held to two cores with `taskset -c 0,1` and run with an empty
HOME, so that the compiler cache started empty.

| Stage | Time (s) |
|---|---|
| install (Debian packages present, Python environment) | 7 |
| build (`jutick-gen`, `jutick-char`, unit tests, four cells) | 67 |
| unit tests (252) | 18 |
| Python tests (479), generator cases included | 59 |
| rule file | 1 |
| central cells (read-back, byte-for-byte rebuild) | 0 |
| core block (flow, tie distance, STA at two corners, second simulation, testbench) | 28 |
| characterisation (four decks, Liberty and Verilog) | 33 |
| characterisation, second simulations | 15 |
| kit reference (two extractions, four decks, `signoff run signoff/kitref.toml`) | 29 |
| signoff run, with eight faults | 34 |
| total | 291 |

In the signoff run the fault check of eight faults took 13 s, because the
fault copies compiled from the cache: 86 of the 88 compiler calls in the
copies were hits, and the two misses were the sources that the faults
`solver_unknown` and `energy_edges_swapped` patch. The three faults of the
core block run only the block steps that their patches touch. The fault stage alone
was also timed before and after the cache on one machine (design review,
section 5): 117 s at 70dded6 and 5 s at a0d0b14.

## 5. Characterisation

`jutick-char` characterises the netlist that `signoff extract` writes for
each cell (`build/extracted/NAME.spice`, the layout's devices with their
wiring capacitance) with the kit's PSP models, at the two corners below.
Each cell and corner is one ngspice deck, run as one ngspice process with
one thread, and make runs the decks side by side. `make char` writes
`build/lib/jutick_CORNER.lib` and the Verilog models
`build/verilog/NAME.v`. signoff's rebuilt check holds the committed copies
in `lib/` and `verilog/` to a fresh build, the Liberty figures within 1%
or 0.5 ps. `make cells`, which the layout faults run, `make unit-char`,
which the characteriser's fault runs, and the rebuild check of the layouts
never characterise.

| Corner | Model section | VDD (V) | Temperature (C) |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 | 25 |
| slow_1p08V_125C | mos_ss | 1.08 | 125 |

A deck first finds the leakage of every input state at an operating
point, and then runs one transient for each arc, side state and grid
point, changing the ramp, window and load with `alterparam` and `reset`.
The input is a straight ramp from 0 to VDD over its 20-80% slew divided by
0.6, rising and then falling one window later. A window is the ramp plus
1 ns plus 40 ns for each pF of load, and the output must lie within 1% of
its rail at the end of each window, or the deck fails. The time step is
the ramp over 15 and at most 1 ps plus 100 ps for each pF of load, within
1 to 20 ps, since a small load gives a fast output edge however slow the
input (design review, section 6). Delays are taken at 50% and slews from
20% to 80%, as the Liberty header states. The grid holds the kit's seven
slews and seven loads, with six slews and three loads added where the
kit's steps double, so that signoff's check between grid points has room:

- slews (ns): 0.0186, 0.035, 0.05, 0.0966, 0.174, 0.25, 0.3294, 0.47,
  0.6408, 0.9, 1.263, 1.8 and 2.5074;
- loads (pF): 0.001, 0.004, 0.01, 0.016, 0.0234, 0.039, 0.0648, 0.108,
  0.18 and 0.3.

The figures of the Liberty files are defined as follows.

| Figure | Definition |
|---|---|
| cell_rise, cell_fall | input at 50% to output at 50%, the largest over the side states in which the input changes the output |
| rise_transition, fall_transition | output from 20% to 80%, the largest over the same side states |
| rise_power, fall_power (pJ) | energy from VDD in the window of the edge that the output makes, less VDD times the load's charge where the output rises, less the supply's leakage before and after the input's midpoint |
| rise_capacitance, fall_capacitance | charge from the input's source in the window of its edge, over VDD, at a slew of 0.0966 ns and a load of 0.0234 pF; the ranges span the grid, and capacitance is the mean of the two |
| leakage_power | power from every source (VDD and each input held high) at an operating point, for each input state; cell_leakage_power is the mean of the states |

The sum of rise_power and fall_power is what the supplies spend beyond
leakage and the load's CV2 in one cycle of the input. At a fast input the
falling output's share can be negative, because the rising input returns
charge to VDD through the gate capacitance. JU_TAP and JU_FILL1 are in
the Liberty files with their area and supply pins, marked dont_touch and
dont_use, and JU_FILL1 as a filler cell. The specify
block of each Verilog model gives `(A => Y) = (rise, fall)` from cell_rise
and cell_fall of the typical Liberty at a slew of 0.0966 ns and a load of
0.01 pF.

The deck times below come from the `.ci/run` of section 4, on two cores.

| Deck | Transients | Time (s) |
|---|---|---|
| JU_INV_X1 at typ_1p20V_25C | 130 | 8.8 |
| JU_INV_X1 at slow_1p08V_125C | 130 | 8.7 |
| JU_DLY_TDC_X1 at typ_1p20V_25C | 130 | 15.0 |
| JU_DLY_TDC_X1 at slow_1p08V_125C | 130 | 15.2 |
| sg13g2_inv_1 at typ_1p20V_25C | 130 | 8.4 |
| sg13g2_inv_1 at slow_1p08V_125C | 130 | 8.4 |
| sg13g2_buf_1 at typ_1p20V_25C | 130 | 14.8 |
| sg13g2_buf_1 at slow_1p08V_125C | 130 | 14.9 |

The four decks of the library took 47.7 s of ngspice time and the four of
the kit 46.5 s. In the same run signoff's arcs check of the library passed
its 16 delay and slew items, the largest error being 0.94% (a fall slew of
JU_INV_X1 at the typical corner, 158.0 ps against 159.5 ps), and the kit
reference passed all 32, the largest being 2.42% between grid points
(sg13g2_inv_1 at the slow corner, a rise delay of 55.67 ps against 57.05
ps at 73.3 ps and 2.5 fF).

### 5.1 The kit reference

`signoff/kitref.toml` lists sg13g2_inv_1 and sg13g2_buf_1, the kit's
counterparts of JU_INV_X1 and JU_DLY_TDC_X1, with `parasitics = "c"`, so
that signoff extracts the kit's layouts as it does the library's.
`jutick-char` characterises them with `char/kitref.toml`, which has the
grid, window and corners of `char/jutick.toml`, and signoff's reference
check compares the delay and slew tables with the kit's own Liberty. In
the run of section 4 the median error was 2.82% at the typical corner and
2.37% at the slow corner, of 1,040 entries each, against a bound of 10%.

The same run printed the figures below, each pair measured by one
characteriser on both extracted netlists. The FO4 point is a load of four
times the cell's own input capacitance, with an input slew equal to the
output slew that the cell gives it; the delay and energy are the means of
rise and fall there.

| Corner | Cell | Area (um2) | Input (fF) | FO4 delay (ps) | Energy per transition (fJ) | Leakage (pW) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | JU_INV_X1 | 4.234 | 2.19 | 73.1 | 1.319 | 34.5 |
| typ_1p20V_25C | sg13g2_inv_1 | 5.443 | 3.09 | 61.1 | 1.757 | 58.0 |
| typ_1p20V_25C | JU_DLY_TDC_X1 | 5.645 | 1.71 | 98.5 | 3.863 | 56.5 |
| typ_1p20V_25C | sg13g2_buf_1 | 7.258 | 2.64 | 86.4 | 5.795 | 100.9 |
| slow_1p08V_125C | JU_INV_X1 | 4.234 | 2.12 | 116.6 | 1.084 | 176.9 |
| slow_1p08V_125C | sg13g2_inv_1 | 5.443 | 2.97 | 96.8 | 1.457 | 303.5 |
| slow_1p08V_125C | JU_DLY_TDC_X1 | 5.645 | 1.67 | 159.9 | 3.131 | 287.3 |
| slow_1p08V_125C | sg13g2_buf_1 | 7.258 | 2.55 | 138.0 | 4.702 | 525.8 |

At the typical corner JU_INV_X1 takes 22% less area, 29% less input
capacitance, 25% less energy and 41% less leakage than sg13g2_inv_1, and
is 20% slower at its own fanout of four, because its drain and wiring
capacitance is a larger share of that smaller load. JU_DLY_TDC_X1 takes
22% less area, 35% less input capacitance, 33% less energy and 44% less
leakage than sg13g2_buf_1, and is 14% slower at its fanout of four.

### 5.2 Second simulations

Energy and leakage by the definitions above, and the FO4 delay, which is
read from the tables between grid points, are compared at one point with
a second simulation by `scripts/char_second.py`. It writes its own decks:
one operating point for each input state, one transient with 30 ns
windows, the load taken from the output's own swing and no series source,
and a chain of the cell in which each stage drives four copies. The run of
section 4 printed these rows, at a slew of 1.263 ns and a load of 0.001
pF, where both edges take a clearly different positive energy, so that a
factor of 2 or a swapped edge fails.

| Cell and corner | Figure | Liberty | Second simulation | Difference | Limit |
|---|---|---|---|---|---|
| JU_INV_X1, typ_1p20V_25C | leakage, !A (pW) | 20.48 | 20.48 | 0.00% | 2% |
| JU_INV_X1, typ_1p20V_25C | leakage, A (pW) | 48.61 | 48.61 | 0.00% | 2% |
| JU_INV_X1, typ_1p20V_25C | rise_power (fJ) | 5.123 | 5.123 | 0.00% | 5% |
| JU_INV_X1, typ_1p20V_25C | fall_power (fJ) | 1.812 | 1.812 | 0.00% | 5% |
| JU_INV_X1, typ_1p20V_25C | FO4 delay (ps) | 73.1 | 70.86 | 3.16% | 10% |
| JU_DLY_TDC_X1, slow_1p08V_125C | leakage, !A (pW) | 325.9 | 325.9 | 0.00% | 2% |
| JU_DLY_TDC_X1, slow_1p08V_125C | leakage, A (pW) | 248.6 | 248.6 | 0.00% | 2% |
| JU_DLY_TDC_X1, slow_1p08V_125C | rise_power (fJ) | 2.357 | 2.357 | 0.00% | 5% |
| JU_DLY_TDC_X1, slow_1p08V_125C | fall_power (fJ) | 4.234 | 4.234 | 0.00% | 5% |
| JU_DLY_TDC_X1, slow_1p08V_125C | FO4 delay (ps) | 159.9 | 158.3 | 1.02% | 10% |

The characteriser's unit tests (`tests/unit/test_char.cpp` and
`test_char_run.cpp`) hold each limit with a case on either side (the
settle tolerance, the time step's bounds, the grid and index checks),
pick the worst of two side states given in both orders, and fail on a
missing netlist, an unknown device model, an ngspice error line, a failed
or missing measurement and a garbled setup, Liberty or LEF file. The tests
of the second simulations (`tests/test_char_second.py`) fail a Liberty
file with a doubled rise energy, with its energy edges swapped or with its
leakage states swapped, and the fault `energy_edges_swapped` plants the
second of these in the characteriser itself, which sign-off's faults check
shows the unit tests catch.

## 6. Core block

core_fe is the routed block of sign-off until the front-end block
jutick_fe replaces it. It is a tapped delay line of 16 JU_DLY_TDC_X1
stages, each stage's output driving a JU_INV_X1 whose output is a port.
Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| start | input | edge into the first stage |
| tap0 to tap15 | output | inverted output of stages 0 to 15 |

### 6.1 Flow

The flow is OpenROAD Tcl in `block/scripts`, one script for each step,
run by `make block` into `build/block/core_fe`. Each step reads the
previous step's database and writes its own. The block's own netlist,
SDC, testbench and settings (`config.tcl`) are in `block/core_fe`.
`scripts/block_setup.py` writes the site, the tap cell, the tap distance
and the `make_tracks` of every routing layer from `rules/jutick.toml`, so
no flow script holds a rule number. The steps are listed below with their
wall times in the `.ci/run` on a fresh clone of commit 4acc2ec, on two
cores (`taskset -c 0,1`).

| Step | Script | What it does | Time (ms) |
|---|---|---|---|
| floorplan | floorplan.tcl | kit technology LEF and library LEF, 6 rows of 94 sites of `jutick`, tracks, pins on Metal2 and Metal3 | 161 |
| taps | taps.tcl | `tapcell -distance 19.2` with JU_TAP | 109 |
| power grid | pdn.tcl | Metal1 follow-pin rails 0.30 um wide, Metal4 straps 1.2 um every 15.36 um, Metal5 straps 1.2 um every 11.76 um | 112 |
| place | place.tcl | global placement at a density of 0.45, detailed placement | 127 |
| route | route.tcl | global and detailed routing on Metal2 to Metal5; any violation left stops the flow | 1,745 |
| fill | fill.tcl | JU_FILL1 in every gap | 155 |
| write | write.tcl | ODB, DEF, the netlist without taps and fill, and the netlist with power | 160 |
| stream | stream.py | GDS by KLayout from the DEF, with the kit's layer map and each cell's own GDS | 204 |
| STA, typical | sta.tcl | extraction with the kit's nominal OpenRCX rules, OpenSTA | 187 |
| STA, slow | sta.tcl | extraction with the kit's maximum OpenRCX rules, OpenSTA | 190 |

The whole `core block` stage of that run took 28 s, of which the
extraction of the two cells for the second simulation, the second
simulation itself, the tap-distance check and the testbench take the most.
The flow is deterministic: two runs gave the same DEF byte for byte.

### 6.2 Figures

The block's figures from the same run are listed below.

| Figure | Value |
|---|---|
| Die, core (um) | 49.92 x 23.52, 45.12 x 17.64 |
| Rows | 6 of 94 sites |
| Instances | 468: 16 JU_DLY_TDC_X1, 16 JU_INV_X1, 8 JU_TAP, 428 JU_FILL1 |
| Utilisation | 24% (192 um2 of 795.9 um2, fill excluded) |
| Signal wire length | 471 um: 292 on Metal2, 178 on Metal3; 102 vias (64 Via1 onto cell pins) |
| Cell pins without access | none of 64 (each is reached by a Via1 landing) |
| Worst setup slack, typical / slow (ns) | 1.4612 / 0.4757, at tap15 |
| Worst hold slack, typical / slow (ns) | 1.1687 / 1.2564, at tap0 |
| Worst tie distance | 19.232 um (section 6.3) |

`signoff run signoff/jutick.toml` judges the block's GDS in its routed
item: every row cell is placed as now drawn, the kit's DRC finds no
violation and LVS matches 96 devices.

### 6.3 Tie distance

`scripts/tap_distance.py` reads the rows and placed cells of the final
DEF and takes each cell's Activ, pSD and NWell from its GDS. It measures,
on a 10 nm grid, the distance from P+ Activ in NWell to the nearest N+ tie
in the same connected piece of the block's merged NWell, and from N+ Activ
outside NWell to the nearest P+ substrate tie, since the substrate is one
well. Besides the diffusions that are placed, it measures the whole
diffusion band of every row from its first site to its last, so that a row
end with fill only is held to the same limit, and a band with no NWell over
it (a gap left unfilled) fails. A cell must lie on the sites of a row, in an
orientation that the row allows. The limit is the lower of LU.a and LU.b
(20 um).

In core_fe the worst distance is 19.232 um, at the start of ROW_1 (x of
2.505 um, y of 7.780 um). That row's own first tap is 37.44 um in, so its
NMOS band is served by the substrate tie of ROW_2's tap at 21.12 um, which
lies 19.185 um across and 1.340 um up. The worst placed diffusion is the
PMOS of stage0, 18.525 um from its tie. `tests/test_tap_distance.py` compares
the first figure with that hand calculation, passes a row of 43 sites with
one tap at its start (19.665 um) and fails one of 44 sites (20.145 um),
and fails a DEF with no tap, a cell in an unfilled gap, a cell off its
row or flipped against it, and a missing or garbled DEF, LEF or GDS.

### 6.4 Timing

The SDC times the line against a virtual clock `line_clk` of 4 ns: START
arrives 0.5 ns after the clock edge with a 0.1 ns transition, and each tap
must settle 0.5 ns before the next edge into a load of 5 fF. OpenSTA reads
the library's committed Liberty of each corner and the parasitics that
OpenRCX extracts with the kit's rules, and `scripts/block_sta.py` fails
the build on a negative setup or hold slack, an unconstrained output, or
a slew or capacitance violation.

`scripts/block_second.py` simulates the path from start to tap15 again in
ngspice at the typical corner, with the cells' extracted netlists and every
net built from the SPEF's resistors and capacitors. The run printed the
rows below. The whole path is held to 5% and its last cell to 10%. The
delay stage rises and falls alike, so a swapped edge would show only in
the tap inverter, whose two delays at the tap load differ by 15% in
OpenSTA (0.0871 and 0.1005 ns).

| Figure at typ_1p20V_25C | OpenSTA (ns) | ngspice (ns) | Difference | Limit |
|---|---|---|---|---|
| start rising to tap15 | 1.5100 | 1.5220 | 0.79% | 5% |
| start rising: tap inverter drive15 | 0.0871 | 0.0928 | 6.16% | 10% |
| start falling to tap15 | 1.5388 | 1.5274 | 0.74% | 5% |
| start falling: tap inverter drive15 | 0.1005 | 0.1035 | 2.88% | 10% |

### 6.5 Gate-level testbench

`block/core_fe/core_fe_tb.v` runs the routed netlist in Icarus Verilog
with the cells' Verilog models and their specify delays. For three start
edges it samples the taps every picosecond and requires a thermometer
code that grows by exactly one tap at a time, in tap order, until all 16
have changed.

### 6.6 Faults

Three faults of `signoff/jutick.toml` plant a bug in the block, and
sign-off's faults check applies each to a copy of the project. They are
listed below with the check that catches them.

| Fault | Bug | Caught by |
|---|---|---|
| tap_distance_doubled | tapcell given twice the rule file's distance | `make block-taps` (38.408 um) |
| output_delay_in_ps | the SDC's output delay written as 500 | `make block-sta` (negative setup slack) |
| tap_wired_to_next_stage | tap 3's inverter on stage 4 | `make block-sim` (taps 3 and 4 change together) |

