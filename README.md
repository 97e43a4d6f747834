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
| `make check` | the unit tests (C++ and Python), the rule-file check, the read-back of every cell, a byte-for-byte rebuild of every cell, the pending list, and `signoff run signoff/jutick.toml` last |

`make views` copies the freshly built LEF into `lef/`, where the committed
abstracts are kept. `.ci/run` installs the Debian packages that the build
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
| JU_TAP | NWell and substrate ties | 3 | 4.234 | none | |
| JU_FILL1 | wells and implants only | 1 | 1.411 | sg13g2_fill_1 | 1.814 |

The areas were taken from `build/cells/NAME/report.json` of the `.ci/run`
of section 4. The kit areas are the SIZE of its LEF.

## 3. Status

`signoff run signoff/jutick.toml` in the `.ci/run` of section 4 passed
drc, abutment, lvs, pex, lef, original, logic, spec, rebuilt and faults
for the three cells, and ended SIGNOFF OPEN with liberty, arcs and routed
pending. The flip-flops, the remaining cells, characterisation and the
routed block are not built yet and stand in `signoff/pending`.

## 4. Generator and CI figures

The solver figures below come from `build/cells/JU_INV_X1/report.json` of
the `.ci/run` described next. The rlimit count is the same on every run;
the wall time is only reported. JU_TAP and JU_FILL1 are drawn from the
template and need no solver.

| Cell | Stage | Gate columns | Answer | z3 rlimit count | Wall time (s) |
|---|---|---|---|---|---|
| JU_INV_X1 | placement | 1 | sat | 138 | 0.02 |
| JU_INV_X1 | routing | 1 | sat | 778,800 | 0.30 |

The stage times below were printed by `.ci/run` on a fresh clone of commit
3c33d80, held to two cores with `taskset -c 0,1` and run with an empty
HOME. They replace the architecture's estimate for the stages built so
far.

| Stage | Time (s) |
|---|---|
| install (Debian packages present, Python environment) | 15 |
| build (`jutick-gen`, unit tests, three cells) | 46 |
| unit tests | 10 |
| Python tests | 27 |
| rule file | 0 |
| central cells (read-back, byte-for-byte rebuild) | 1 |
| signoff run, with the fault | 117 |
| total | 216 |
