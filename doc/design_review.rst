==========================
juniper-tick design review
==========================

1. Findings of the architecture's review
========================================

The findings R1 to R17 of the design review of the juniper-tick
architecture are kept below, each with the case that fails, its severity,
the fix in the project and the test or run that covers it. A finding whose part is not built yet names the
part that will cover it, and that part stands in ``signoff/pending``.
Python tests are in ``tests/test_readback.py`` and
``tests/test_rulecheck.py``, C++ tests are Catch2 cases of ``unit_tests``,
and "sign-off" is ``signoff run signoff/jutick.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS Activ up to 2.83 um puts its gate end past the top edge, where
       the mirrored row's gates meet it.
     - high
     - PMOS Activ ends at ``template.pmos_activ_top`` (2.64); GatPoly stays
       ``template.poly_edge`` inside the top and bottom edges.
     - read-back case ``test_gate_poly_top`` (2.85 passes, 2.86 fails);
       sign-off abutment of every pair in every flip, passed.
   * - R2
     - NWell and pSD clipped at the outline give NW.c of 0.27 at the top
       and 0.105 at a row end.
     - high
     - NWell ``template.nwell_overhang`` past the sides and top; the pSD
       band on the outline, PMOS Activ ``template.pmos_activ_side`` from
       the sides.
     - read-back cases "nwell overhang short" and "pSD past outline";
       sign-off drc of every cell, passed. Row ends of a routed block:
       sign-off routed on core_fe (twelve row ends), passed.
   * - R3
     - With pSD over the whole upper half, JU_TAP has no N+ NWell tie.
     - high
     - An N+ tie in a window of the band, closed along the top
       (``taps.window_top``) and sides (``taps.window_side``); substrate pSD
       inset ``taps.substrate_inset``; three sites.
     - read-back check that a WELLTAP holds an N+ Activ in NWell and a P+
       Activ outside it (cases "tap without NWell tie", "tap without
       substrate tie"); sign-off drc and abutment of JU_TAP, passed. Ties
       in a block's LVS: sign-off routed on core_fe, passed.
   * - R4
     - tapcell's ``-distance`` taken as a pitch leaves 37 um from a row
       start to its first tie.
     - high
     - ``taps.tapcell_distance`` derived from LU.a and LU.b, the tie's
       offset and the Activ edge clearance (19.2 um).
     - ``test_derived_numbers_recomputed_from_their_rule_inputs``;
       ``scripts/tap_distance.py`` on core_fe in ``make block`` (worst
       19.232 um) and its tests in ``tests/test_tap_distance.py`` (a row
       one site too long, no tap, a garbled DEF); the fault
       ``tap_distance_doubled``; sign-off routed on core_fe, passed. See
       section 7 for the placement that tapcell makes.
   * - R5
     - FIXED delay-line cells placed by z3 land on taps.
     - high
     - The line carries its own taps in a slot of its period.
     - not built yet: the delay line and its overlap test.
   * - R6
     - Gate pads at 1.26 and 1.68 leave 0.12 um of GatPoly space.
     - high
     - Upper contact row at ``template.contact_row_upper`` (1.74), PMOS
       Activ from 1.96, both derived in the rule file.
     - ``routing: both gate-contact rows hold pads of two nets in one
       column`` (pads drawn exactly Gat.b apart); sign-off drc of the
       flip-flops when they are drawn.
   * - R7
     - A gate contact on the gate column beside the output strap leaves
       0.095 um of Metal1 space, and the model is as satisfiable as the
       legal one.
     - high
     - Spacing clauses from the shapes each grid choice would draw: two
       nets' shapes closer than the layer's space are never both drawn.
     - ``routing: a gate contact on the gate column beside the output
       strap is refused``, ``routing: Metal1 of two nets on neighbouring
       columns may not overlap in y``, ``routing: a gate pad blocks the
       gates of other nets beside it``, ``routing: gate contacts in
       neighbouring columns of one row keep Cnt.b``, ``routing: a Via1
       landing keeps other nets' Metal1 away``; sign-off drc of every cell,
       passed.
   * - R8
     - A Via1 pad on track 1 is 0.165 um from the VSS rail.
     - medium
     - Pins land on tracks ``template.pin_track_first`` to
       ``template.pin_track_last`` (2 to 5), derived from the rail and the
       landing size.
     - read-back case "pin only on track 1"; sign-off routed on core_fe
       (DRC of the routed block, every pin reached by a Via1), passed.
   * - R9
     - A contact widened for a device under 0.30 um comes 0.04 um from
       the gate.
     - medium
     - ``pitch.contact_to_gate_narrow`` (0.285) wherever the Activ at a
       contact column is taller than the device beside it.
     - ``narrow device: its contact sits Gat.d of widened Activ from the
       gate`` (a 0.19 um NMOS); ``narrow device: its columns take the
       wider contact-to-gate distance``; sign-off drc of JU_DFF_STD_X1
       when it is drawn.
   * - R10
     - jutick_fe needs cells that are not drawn yet, and gaps leave NWell
       islands.
     - medium
     - JU_FILL1 with the template; a core block of the central cells first.
     - JU_FILL1 passes sign-off drc, abutment, lvs and lef; sign-off
       routed on core_fe, filled with 428 JU_FILL1, passed.
   * - R11
     - Dummy stage 0 drives no sampler, so stage 1 runs 5% fast.
     - medium
     - Both dummies in the z3 problem, a 33rd sampler on dummy 0.
     - not built yet: the delay line.
   * - R12
     - A sampler inside its setup window shows a long clock-to-Q.
     - medium
     - Clock-to-Q measured with every D settled.
     - not built yet: the delay line's spread run.
   * - R13
     - NMOS switches of the DCO load stop near VDD - Vtn, so the hand
       check misses a factor of 2.
     - medium
     - Transmission gates, capacitors in inversion, a hand value for each
       edge.
     - not built yet: JU_DCO_STG_X1.
   * - R14
     - The CI budget had no reserve.
     - medium
     - Every stage prints its time; measured times replace the estimate.
     - ``.ci/run`` and ``make check`` print each stage's elapsed time.
   * - R15
     - The width search leaned on unsat proofs below the diffusion bound.
     - low
     - The search starts at ``diffusion_bound`` and steps only on unsat;
       unknown stops the build.
     - ``width search: starts at the bound and steps up on unsat``,
       ``width search: an unknown answer stops the build instead of
       stepping``, the solver runner's answer-table tests, and the fault
       ``solver_unknown`` in sign-off, passed.
   * - R16
     - The tap's substrate pSD reaching the VSS edge is 0.27 um from the
       mirrored row's NFET gates.
     - medium
     - NMOS Activ from ``template.nmos_activ_bottom`` (0.30); substrate
       pSD from ``taps.substrate_inset``. Least area of Metal1, GatPoly and
       Activ pieces is checked on the drawn cell, and the build stops below
       it.
     - sign-off abutment with JU_TAP in every flip, passed; read-back
       cases "substrate pSD too low" and "too high"; ``least area`` tests.
       A least-area clause in the routing problem is not built yet
       (plan:part:least_area_clause).
   * - R17
     - A pSD overhang leaves slivers and corner contacts against the tap.
     - high
     - The pSD band covers exactly the outline; the tap keeps the band
       along its sides and top.
     - sign-off abutment, passed; read-back cases "pSD past outline" and
       the tap window cases.

2. Cases of the second review
=============================

Four cases were found by reading the architecture and the specification.
Each held for the architecture as written, and each concerns a part that is not built yet. The rule of
each is written into the specification, and the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - What fails
     - Where it is held
   * - 1
     - STOP skew shifts the TDC's bin edges while both spreads of the
       architecture read 0%; a skew of 10 ps gives bins of 50 and 70 ps.
     - row ``tdc_bin_width`` and matched STOP branches in
       ``tdc_matching``; plan:spec:tdc_bin_width.
   * - 2
     - A ported hardened flip-flop softer than STDFF passes every check.
     - row ``qcrit_hardened`` (ratio of at least 1.2 at nodes 1 and 3);
       plan:spec:qcrit_hardened.
   * - 3
     - Near lock the PFD's reset can clear both flip-flops before the
       loaded outputs switch, a dead zone that no row sees.
     - row ``pfd_near_lock``; plan:spec:pfd_near_lock.
   * - 4
     - Equal tap and stage lengths still allow 10 or 20 um of wire on a
       stage's three-pin net.
     - a third equality, sampler D to the next stage's input, in
       ``tdc_matching``; plan:spec:tdc_matching.

3. Review of the generator model
================================

The first generator model drew JU_INV_X1, JU_TAP and JU_FILL1 and was then
run on other netlists. The findings below are the placement, spacing,
routing-room and recorded-search parts of that review, M11 from a
mutation draw of the project's own checks, and W1 to W5 from the review
of the revised routing plan (W4 stands in ``signoff/pending`` as
plan:part:fault_records). G5 is covered only
when the flip-flop faults are built, and stands in ``signoff/pending``
through them. The generator cases are built from their search records and
read back by ``tests/test_gen_cases.py``, and a case that does not build
stands in ``signoff/pending`` as a listed miss. Test names are those of the
unit tests in ``tests/unit``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A clocked inverter finds no route at 3 or 4 columns, because an
       NMOS and a PMOS with different gates cannot share a column.
     - high
     - Split columns: the NMOS gate ends at the lower contact row and the
       PMOS gate at the upper one, and the routing never joins the two.
     - ``placement: an NMOS and a PMOS with different gates share a split
       column``; ``routing: a split column routes, and never joins its two
       gates``; generator cases CLK_INV and TGATE, built and read back in
       CI and passed sign-off drc, lvs, lef and abutment in a scratch run.
   * - M2
     - Integer column numbers leave STDFF's placement at 13 and 14 columns
       undecided within 2e8.
     - high
     - One Boolean for each device and column with ``pbeq``, at most one
       device in each row and column, and a channel-density bound
       ``solver.channel_density`` at every boundary between gate columns.
     - ``placement: the density bound admits its own count and refuses one
       net past it``; the scaled STDFF is placed at 13 columns within the
       build's limit in ``placement: no placement of the scaled STDFF puts
       a device right of Q``. The replay limit of half the build's
       resource limit is covered under G4.
   * - M3
     - A contact centred in its diffusion blocks both tracks over it, and
       the routing-blind placement crosses up to 8 nets at one boundary
       of STDFF.
     - high
     - Each contacted diffusion takes one of a few contact options that
       the solver picks: one contact on the track it reaches without
       coming within M1.b of another track or of its rail, or a stack
       where two contacts fit. Supply diffusions stay at the rail edge
       and are joined to the rail. Pads take their end caps left and
       right. A channel-density bound, excluded placements, and two
       placement rules from the latch's unsat cores: a gate net with one
       NMOS and one PMOS gate on a common signal diffusion puts both in
       one column, and the inner node of a series stack is shared.
     - ``contact options: a wide drain may take either track or a stack,
       and exactly one``; ``contact options: the chosen pad holds its
       track for its own net only``; ``contact options: a supply contact
       at the rail edge draws its step to the rail``; ``placement: a gate
       pair on one signal diffusion shares a column``; ``placement: the
       inner node of a series stack is shared by its two devices``; the
       master-latch case STDFF_ML, which is still a listed miss (M5).
   * - M4
     - A NOR2 with a 0.30 um NMOS puts its drain pad 0.17 um from the VSS
       rail, and no check before sign-off sees it.
     - high
     - A signal pad keeps M1.b from its rail; with its end caps left and
       right it does so without moving its contact. Fixed shapes enter
       the spacing model, two fixed shapes of two nets stop the build,
       and every drawn layout is checked for Metal1, GatPoly and contact
       spacing, and for Gat.d, Cnt.e and Cnt.f across layers, before it
       is written.
     - ``fixed shapes: the NOR2 drain pad keeps M1.b from VSS, 5 nm closer
       than M1.b fails``; ``fixed shapes: the clocked inverter's narrow
       drains keep M1.b from both rails``; ``drawn shapes: the built NOR2
       passes the generator's check and fails 5 nm closer than M1.b``;
       sign-off drc of the generator cases in a scratch run, passed.
   * - M5
     - With split columns, rail-side contacts and a density bound of 3,
       the master latch finds no route even with every spacing clause
       removed: poly runs only on gates and along the two contact rows.
     - high
     - GatPoly margin lines (0.09 to 0.22 um and 2.72 to 2.85 um) and band
       lines beside gap-edge devices, each reached from a gate of its own
       net through a link, and rail-edge gates drawn on to the margin
       line's outer edge. Connectivity may be written as ranks to a root
       or as one Boolean path a terminal (``solver.connectivity``).
     - ``poly routes: a margin line joins two gates of its net past a
       diffusion, never past another gate``; ``poly routes: a band line
       passes a gap-edge gate of another net, never a rail-edge device``;
       ``connectivity: both forms route the cases and refuse a dangling
       node or a cut terminal``; ``connectivity: a closed loop joined to
       no terminal is refused in both forms`` (the flow form admits such a
       loop, and the model reader refuses it). AOI21 and OAI21 now build. STDFF_ML
       still finds no route at 8 to 11 columns, three placements each, and
       stays a listed miss; the measurements are in section 4.
   * - G1
     - STDFF with Q mid-row has a wall that no net can cross, and the
       density bound admits it.
     - high
     - A net that joins NMOS and PMOS diffusion and drives no gate is the
       rightmost diffusion of both rows (a second one the leftmost), no
       row starts with an empty column, and without a wall the first
       device stays in the left half. A routing unsat excludes the
       placement and its mirror image, and placement is solved again at
       the same width up to ``solver.placements_tried`` times.
     - ``placement: no placement of the scaled STDFF puts a device right
       of Q``; ``placement: the scaled STDFF with Q forced mid-row has no
       placement``; ``placement: an excluded placement and its mirror image
       are not found again``; ``width search: a routing unsat is followed
       by a new placement at the same width``. The set of nets across the
       failing boundary is not read from an unsat core yet
       (plan:part:unsat_core_exclusion).
   * - G2
     - Spacing pairs taken from grid steps miss an upper-row gate pad
       0.175 um from a track-5 landing.
     - high
     - The pair table is computed by a sweep over the candidate rectangles
       bloated by each layer's space; the routing writer is split by clause
       family.
     - ``pair table: every near pair of candidates that may both be drawn
       has a clause`` on the frames of JU_INV_X1, CLK_INV and TGATE;
       ``landings: a Via1 landing is drawn whole, as the spacing model
       sees it`` (a landing drawn as a pad and a narrower joint left slits
       beside the bridges sized to its outline);
       ``pair table: the sweep finds every pair that a plain comparison
       finds``.
   * - G3
     - A gate-only pin drawn as a contact pad with a landing covers
       0.061 um2, under M1.d.
     - high
     - Least-area clauses forbid every one- or two-node Metal1 piece whose
       pads, landings and contact metal stay under M1.d; a pin landing is
       a terminal and may end a stub. The read-back checks the area of
       every drawn Metal1 piece.
     - ``routing: a gate-only pin's pad and near landing alone are below
       M1.d``; ``routing: a stub ends only a net on gates alone``;
       read-back ``test_metal1_piece_area`` (0.089975 um2 refused, 0.09
       accepted).
   * - G4
     - A wider problem can answer ``unknown`` after a narrower one
       answered ``unsat``, and four widths from the bound end STDFF's
       search at 16 columns, inside the range where nothing routed.
     - high
     - ``make search`` runs the open search outside CI with its own limit
       (``solver.search_rlimit``, 4e8) over ``solver.widths_tried`` (8)
       widths and writes ``cells/NAME/NAME.search``: every call in order
       with its width, the placements it excludes, a hash of the problem
       text, the answer and the rlimit count. The build replays exactly
       those calls with ``solver.rlimit`` and fails on a changed hash
       (saying to run the search again), a changed answer, a call above
       half of the build's limit (recorded or as it runs), a record that
       does not follow the search's order, or a missing or garbled record.
       Nets are numbered by their first use in the device list.
     - ``replay: a changed schematic fails and says to run the search
       again``; ``replay: a record whose answer was edited fails``;
       ``replay: a truncated or missing record fails``; ``replay: a call
       over half of the build's limit fails, one at half passes``;
       ``replay: a call that needs more than half of the limit as it runs
       fails``; ``replay: a record that does not follow the search
       fails``; ``search record: a garbled or truncated record fails,
       naming its line``; ``net numbers: a schematic whose ports are
       renamed or reordered gives the same problems``; ``replay: a
       renamed-port copy replays the original's record``; signoff's
       faults check of ``solver_unknown``, ``stale_search_record`` and
       ``edited_search_answer``; signoff's rebuilt check and ``make
       rebuild-check`` in CI. AOI21, OAI21 and TGATE_N19, listed misses
       under this rule until M6 and M7, build with every call under half
       of the build's limit.
   * - G5
     - The PLTG width fault narrows a device to 0.19 um, which changes its
       contact and the column step, so the fault's copy would search again
       and may end without a layout.
     - medium
     - The hash covers only the problem that the solver sees, so a change
       in the geometry stage replays the clean cell's record. The width
       fault acts there; the N0 fault, which changes the circuit, carries
       its own record in its patch.
     - ``replay: a width that changes nothing the solver sees replays and
       is drawn as the schematic says``. Not covered yet: signoff's faults
       check of ``pltg_single_pmos`` and ``fbti_n0_cut``, which come with
       the flip-flops (``plan:fault:pltg_single_pmos`` and
       ``plan:fault:fbti_n0_cut`` in ``signoff/pending``).
   * - G6
     - A band line beside a 0.19 um device at the gap edge crosses the
       VSS diffusion it shares with a 0.49 um device at the rail edge,
       making an extra transistor.
     - high
     - Margin and band nodes are admitted column by column against the
       drawn Activ (Gat.d), and the pair table holds GatPoly to Activ,
       a contact on Activ to GatPoly (Cnt.f) and a contact on GatPoly to
       Activ (Cnt.e).
     - ``pair table: every near pair of candidates that may both be drawn
       has a clause``, extended to the BAND_EDGE frame (a 0.19 um device
       at the gap edge beside a 0.49 um one at the rail edge) and to Cnt.e
       raised by 5 nm; ``pairs across layers: a gate contact 5 nm nearer
       than Cnt.e to a diffusion is refused``; ``poly routes: a band line passes a gap-edge gate of
       another net, never a rail-edge device``.
   * - G7
     - A band line costs a supply column both tracks, and a gap-edge pad
       with vertical end caps comes 0.16 um from a lower-row gate pad.
     - medium
     - Supply diffusions stay at the rail edge; pads take their end caps
       left and right, 0.21 um from track 3.
     - ``poly routes: a gap-edge pad with end caps left and right keeps
       M1.b from a lower-row gate pad`` (the same pad with vertical end
       caps is refused); sign-off drc of TGATE_N19 in a scratch run.
   * - G8
     - A band line fits only beside devices up to 0.25 um (NMOS) or
       0.19 um (PMOS), and the gap has no room for a third poly line.
     - medium
     - The limits and line positions are derived numbers of the rule file
       (``routes``), with formulas over Gat.a, Gat.b, Gat.c, Gat.d and the
       template; a device chain goes to the gap edge only where every
       device is within the limit and no diffusion is a supply.
     - The rule-file check, which recomputes every ``routes`` number from
       its formula (``test_routes_limits_follow_their_rules``); ``device
       edges: a narrow device alone goes to the gap edge, one on a supply
       stays at the rail``.
   * - G9
     - Devices sharing a diffusion at opposite edges leave their node open
       or bring Activ 0.04 um from a gate.
     - medium
     - Devices that share a diffusion sit at the same edge, and the
       routing problem refuses a frame where they do not.
     - ``device edges: two devices on one diffusion at opposite edges are
       refused``.
   * - M11
     - A mutation draw of the project's own checks left changes that no
       test caught. The read-back did not need to type-check its listing,
       read GDS paths, accept a label on the left edge of its metal or
       refuse PMOS Activ 0.15 um from the right side. The rule-file check
       could let a wrong derived value and a bare number cancel in its
       count, and could evaluate every comparison wrongly. A device too
       wide for one finger was refused only after a placement call, and the
       search's record then ended with a none line without a reason, which
       the build called damaged.
     - medium
     - Listing fields checked by type with a named error; a GDS path read
       as a shape; the rule-file check counts each failure; jutick-gen
       refuses a device above ``devices.nmos_max`` or ``devices.pmos_max``
       as the netlist is read, naming the device and the limit; the search
       writes its record whatever ends it once the rule file is read, and
       a record without a layout ends with the reason.
     - Read-back: ``test_listing_field_of_the_wrong_type_fails``,
       ``test_metal1_path_only_in_gds_fails``,
       ``test_metal1_path_of_a_listed_box_passes``,
       ``test_port_label_at_the_edge_of_its_metal`` (0.615 and 0.825 pass,
       0.610 and 0.830 fail), ``test_pmos_activ_from_either_side`` (0.18
       from a side passes, 0.175 and 0.15 fail). Rule-file check:
       ``test_wrong_derived_value_and_bare_number_both_fail``,
       ``test_comparison_in_a_formula``,
       ``test_comparison_as_a_derived_value``. jutick-gen: ``netlist: a
       device wider than one finger is refused as it is read`` (0.74 and
       0.68 um pass, 0.745 and 0.685 um fail); ``search: a frame error ends
       the record with its reason, which the build names``; ``search
       record: a search that ended before its first call keeps its
       reason``; ``test_search_of_a_device_too_wide_for_a_finger_stops_before_any_call``.
       Each of these tests was run once outside CI against the mutant it
       is named for, or against the unrepaired code, and failed there.
   * - M6
     - A gate contact existed only centred on its gate, its pad 0.26 um
       across, so it came within M1.b of a line on either neighbouring
       contact column. A three-input NAND needed 5 gate columns, where the
       kit's sg13g2_nand3_1 fits 3.
     - high
     - Each gate contact is offered centred, or shifted left or right by
       ``routes.gate_contact_shift`` (0.085 um from M1.b + M1.a - 0.51 / 2,
       at most 0.115 um so that its GatPoly pad keeps Gat.b from the next
       gate). The shifted pad is M1.a wide with end caps above and below
       and joins the line of the contact column it moves toward; its
       shapes enter the candidate list and the pair table like any other.
       The three offers of one contact are exclusive. The pair table
       writes no clause for two options of one choice, nor a bridge
       between shapes of two fixed nets, and a bridge gets no clause
       against a shape that is near one of its two ends, whose own clause
       already holds; this took the NAND3's routing problem from 5.9 MB
       and an rlimit count of 1.07e7 to 0.56 MB and 1.77e6 in the search
       of the commit that adds the shift.
     - ``gate contacts: a shifted pad joins the contact column's line and
       keeps M1.b from the other``; ``pair table: a shifted pad 5 nm nearer
       than M1.b to a contact-column line conflicts, at M1.b not``; ``pair
       table: a shifted GatPoly pad at Gat.b from the next gate passes,
       5 nm nearer conflicts``; ``routing: a NAND3 at 3 columns routes,
       and not with its gate contacts centred``; ``pair table: every shape
       near a bridge of another owner has a clause or is near one of its
       ends``; rule-file check
       ``test_gate_contact_shift_derived_from_metal1_and_the_pitch`` and
       ``test_gate_contact_shift_kept_gat_b_from_the_next_gate``; the
       NAND3 generator case (3 gate columns, 5 sites) and its scratch
       sign-off run (drc, lvs, lef, abutment).
   * - M7
     - The placement split columns between two gate nets that then had to
       cross in the gap, and the natural placement of the NAND3 was never
       tried at 4 columns, where it routes.
     - high
     - At each width the first placement allows only the split columns
       that the gate nets force (a net's gates beyond its count in the
       other row pair up, one NMOS with one PMOS), and each unsat, of
       placement or routing, raises that bound by one. A placement unsat
       with no bound left steps the width. The record gives the bound of
       each placement call, and the build replays it.
     - ``split columns: a NAND3 at 3 columns gets none, and a split asked
       for is refused``; ``split columns: a clocked inverter still gets
       its forced split, and not one fewer``; ``split columns: the gate
       nets force one for each pair of surplus gates`` (both orders of
       surplus); ``width search: each placement unsat raises the split
       bound at the same width``; ``replay: a record that does not follow
       the search fails`` (an edited bound); the NAND3 generator case.

   * - M8
     - Metal1 and GatPoly gave the master latch no crossing layer, and the
       first plan for one put straps on any routing column and on tracks 1
       and 6.
     - high
     - A cell whose options allow it (``[metal2]`` in ``NAME.options``,
       with the search without Metal2 that found no route) may draw
       vertical Metal2 straps on the block's Metal2 tracks, each reached
       by Via1 from a Metal1 node with a pad like a pin's landing. The
       rule file holds M2.a to M2.d and V1.a to V1.c1 by name and derives
       ``routes.metal2_width``, ``routes.metal2_end_cap`` (0.055 um, so
       that one track step meets M2.d) and ``routes.metal2_edge_keepout``.
       Straps and Via1 are candidates of the pair table on their own
       layers. A strap carries no port's net, because its Via1 pad would
       be a landing of that pin under the strap's obstruction. Each strap
       is a LEF OBS on Metal2. The Via1 count is not bounded in the
       problem.
     - ``straps: a strap of an internal net is drawn with Via1 at each
       end, in the GDS shapes and as LEF OBS``; ``pair table: straps on
       neighbouring Metal2 tracks pair only past M2.b, Via1 on
       neighbouring tracks only past V1.b``; ``straps: one track step
       meets M2.d with the derived end cap and not with 5 nm less``;
       ``drawn check: Metal2 of two nets nearer than M2.b and Via1 nearer
       than V1.b are conflicts``; read-back
       ``test_strap_off_its_track_fails``,
       ``test_metal2_only_in_gds_fails``,
       ``test_strap_obstruction_in_the_lef`` and
       ``test_strap_missing_its_via1_at_one_end_fails``; the DLY_M2
       generator case and ``test_strap_case_draws_a_strap_on_its_internal_net``;
       scratch sign-off runs (drc, lvs, lef, abutment) of DLY_M2 and of
       the latch with Metal2 (section 4).
   * - M10
     - The search stopped at its first undecided call, so the latch never
       reached a width that routes.
     - medium
     - ``[start]`` in a cell's options gives the start width and the
       undecided call that set it. The search begins there, the record
       names it (``start N``), the build refuses a record whose start
       differs from the options, and the solver table says that narrower
       widths were not decided.
     - ``start width: the search begins at the options' width, and the
       replay needs the same``; ``start width: below the diffusion bound
       fails, naming both``; ``start width: solver.widths_tried counts
       from the start width``; ``options: Metal2 and a start width, each
       with its basis``; the latch's record (section 4).
   * - M12
     - The solver's effort on one routing problem is heavy-tailed in its
       seed.
     - high
     - The search runs each routing call with every seed of
       ``solver.seeds`` (7, 3, 4, 1) side by side and keeps the first in
       list order that decides. The record gives each call's seed, the
       problem text carries it, and the build replays with it. Placement
       uses the first seed.
     - ``seeds: the first seed undecided, the second decides, and the
       build replays that seed``; ``seeds: no seed decides, and the
       search fails with the first seed's answer``; ``replay: a seed
       outside the rule file's list, or another seed than the search's,
       fails``; ``solver runs: the first run in list order decides, even
       when a later one ends first``; the latch's record, in whose first
       full search seed 3 decided a 9-column call that seed 7 left
       undecided.
   * - W1
     - A search that tries every width without Metal2 first would stop
       on an undecided call before Metal2 could help, and a bound on Via1
       made a routable placement undecided.
     - high
     - Metal2 is a cell option with its basis, and a cell with it searches
       with Metal2 from the start. No Via1 bound; the Via1 and strap
       counts of each cell are in the solver table.
     - ``straps: a cell without the option has no Metal2 or Via1 in its
       problem``; ``options: an unknown or garbled entry, or a missing
       file, fails naming the file and the key``;
       ``test_report_with_seeds_and_straps``; ``straps: connected Metal2
       pieces and Via1 shapes are counted``.
   * - W2
     - A strap on its own pin's landing blocks the router's access to
       that pin under the strap's obstruction.
     - high
     - The Metal2 that the block router drops on a landing (the kit's
       Via1_XY pad) is a candidate foreign to every strap, and no strap
       carries a port's net.
     - ``straps: a strap keeps off every pin landing, and off the tracks
       beside it``; ``straps: a strap never carries a port's net``;
       read-back ``test_strap_on_its_own_pins_landings_fails`` and
       ``test_strap_near_a_landing_on_each_side_fails``. The routed
       block's DRC and LVS is not run yet.
   * - W3
     - Strap ends on tracks 1 and 6 meet the power grid's rail vias.
     - high
     - ``routes.metal2_edge_keepout`` = rail width / 2 + M2.b (0.36 um),
       so a strap reaches tracks 2 to 5 only.
     - ``straps: no strap reaches track 1 or 6; the keep-out passes
       exactly at it and refuses 5 nm more``; read-back
       ``test_strap_end_in_the_edge_keepout`` and
       ``test_strap_at_the_raised_keepout``. The routed block under the
       power grid's straps is not run yet.
   * - W5
     - Replaying every call in full would not fit CI once the flip-flops
       are in.
     - high
     - A sat call's record holds its model (the true Booleans, with their
       count), and the build replays it with every recorded Boolean true
       and every other declared Boolean false in ``check-sat-assuming``.
       Unsat calls are replayed in full. The search measures each
       certificate and records its count, and ``solver.rlimit`` is raised
       only to twice the largest replayed count, named in
       ``solver.rlimit_basis``.
     - ``replay: an edited model answers unsat and fails the build``;
       ``replay: a model that lost a name, or names a symbol the problem
       has no Bool for, fails``; ``certificate: a search whose
       certificate is not decided ends, and the build refuses its
       record``; ``test_build_limit_follows_the_committed_records`` and
       its cases; signoff's fault ``edited_search_model``; the latch's
       replay (section 4).

   * - N1
     - A three-input NOR routed at 3 gate columns passed the read-back
       and sign-off lvs and lef, and failed sign-off drc on M1.b: a gate
       contact pad of net C steps 50 nm out of C's vertical line
       (top edge at y = 1.820 um, x = 0.560 to 0.610) under C's bridge to
       its pin landing (lower edge at 1.995 um), a notch of 175 nm. The
       generator's own check judged spacing between nets and across
       layers only.
     - high
     - Notches are closed in the geometry stage. After a cell is drawn,
       the edges of the union of each net's GatPoly and Metal1 are found,
       and every two of them that face each other across the outside
       nearer than Gat.b or M1.b are joined by a fill of the net's own
       layer, at least the layer's width across. A fill must keep the
       layer's space from every other net, and a GatPoly fill also Gat.d
       from Activ and Cnt.f from a contact on Activ. Metal2 is never
       filled, because a strap stays one rectangle and one LEF
       obstruction. Where a fill cannot be drawn, where notches remain
       after four rounds of fills, or where the drawn check finds M1.e
       (which the routing problem does not hold), the drawing is refused:
       the search and the build count that routing as one that found no
       route, exclude its placement and go on, so a record replays the
       refusal. The geometry was chosen over clauses in the routing
       problem for three reasons. A notch belongs to the union of a net's
       shapes, which the pair table sees two at a time (this one lay
       between a bridge and a pad touching one of the bridge's ends, a
       pair for which the table writes no clause). A fill leaves the
       routing problem's text as it was, so every committed record
       replays without a new search. Every fill is judged afterwards by
       the same check as any drawn shape. The drawn check now also judges
       notches and gaps within one net on GatPoly, Metal1 and Metal2 from
       those edges, and M1.e against the parts of Metal1 wider than
       ``M1.e_width`` (shrunk by half that width and grown back, as the
       kit's deck finds them) where the two run side by side for more than
       ``M1.e_run`` (1.0 um). ``jutick-gen check`` runs the check on a
       shape listing.
     - ``drawn check: the NOR3 notch of 175 nm within net C fails, 180 nm
       passes``; ``drawn check: notches of GatPoly and Metal2 within one
       net``; ``drawn check: a block over 0.30 um wide 190 nm under VDD
       breaks M1.e`` (300 nm tall, a run of 1000 nm and a space of 220 nm
       pass; 305 nm, 1005 nm and 215 nm fail); ``notch fill: the NOR3
       notch is filled with C's own metal and the check passes``;
       ``notch fill: staggered pieces are joined at least M1.a wide``;
       ``notch fill: refused where the fill would come within M1.b of
       another net`` (180 nm kept, 176 nm refused); ``notch fill: GatPoly
       is never filled onto Activ, Metal2 never at all``; ``refused
       drawing: counts as no route, excludes its placement, and the build
       replays it``; ``listing: a missing, garbled or ill-typed listing
       fails``; ``tests/test_drawn_check.py`` on the listings of
       ``tests/cases/check``; the NOR3 generator case with
       ``test_notch_case_is_drawn_with_one_fill_of_its_own_net``. In a
       scratch sign-off run, NOR3 as drawn by main at 70dded6 from the
       same record failed drc (M1.b at (0.564, 1.907) um) and abutment,
       and as drawn with its fill passed drc, lvs, lef and abutment
       (section 5).
   * - N2
     - signoff's fault check builds each fault in a fresh copy of the
       project, where the Makefile removes ``build/gen`` (its CMake cache
       names another folder), so a fault that patches a source compiled
       jutick-gen and its unit tests from nothing on one job.
     - medium
     - ``ccache`` compiles every C++ source. Its cache lies outside
       ``build/`` (``$HOME/.cache/jutick-ccache`` unless ``CCACHE_DIR``
       is set), and its base folder is the project's root, so paths under
       the root are hashed as relative ones. The unit tests read the
       project's root from their working folder (ctest runs them there)
       instead of having it compiled in, since a compiled-in path differs
       in each copy. No fault was changed.
     - The fault stage before and after, and the cache's hits in the
       copies (section 5). ``make check`` prints the cache's figures of
       the signoff run.
   * - N4
     - A mutation draw of the project's own checks (seed 20261222) left
       two mutants alive: the read-back accepted a listing rectangle that
       is empty in one direction only, and the rule-file check accepted
       ``floor_to`` with three arguments.
     - low
     - A test for each.
     - Read-back ``test_listing_rect_empty_in_one_direction_fails``
       (no width, no height, inverted in x, inverted in y); rule-file
       check ``test_rounding_function_with_wrong_arity_fails`` (floor_to
       and ceil_to with three arguments, floor_to with one, ceil with
       two). Both were run once outside CI against their mutants and
       failed there.

4. Routing measurements of the master latch
===========================================

STDFF_ML is the master latch of STDFF: the two clock inverters, the input
clocked inverter, the storage inverter and the feedback clocked inverter,
14 devices, with the latch node as the port QM (``tests/cases/gen/latch.sp``).
The figures below come from scratch runs of ``jutick-gen`` at commit
7797c78 on a copy of the rule file with ``solver.rlimit`` raised to 4e8,
four widths and three placements at each width. Counts are z3 rlimit
counts.

All twelve routing calls at 8 to 11 gate columns answered ``unsat``, with
the rank form, between 2.1e7 and 5.3e7. With the flow form the same three
placements at 8 columns answered ``unsat`` in 2.2e7, 2.7e7 and 2.9e7,
against 2.1e7, 2.3e7 and 2.4e7 in the rank form.

The unsat cores below were read from the flow form, with one assumption
for each terminal's path. Each names the few paths that cannot be joined
together.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - Paths in the unsat core
   * - first model, 8 columns
     - D between its NMOS and PMOS gates, net013 between its NMOS and
       PMOS gates, net49 between two NMOS gates. The placement had put
       each gate pair in different columns, so the three crossed.
   * - pairs in one column, 9 columns
     - net45 from one end of the NMOS row to the other, and net49 from
       the gate of XMM3 to its diffusions. The placement had split the
       inner node of a series stack.
   * - both placement rules, 8 columns, three placements
     - net21 and net49 from the clock inverters at one end to the clocked
       stages at the other; in the third, net49 and QM.

The first two cores led to the two placement rules of M3. What remains is
the clock nets: net21 and net49 are driven at one end and must pass the
vertical NMOS-to-PMOS joins of QM and net013 to reach the clocked stages.
At such a column every Metal1 track is taken, the contact rows are held
by the gates on either side, and the margin lines by rail-edge gates of
other nets. The narrow feedback devices (0.19 um) cannot move to the gap
edge, because they share their diffusion with a device on a supply.

Partitions in four orders were tried next, in scratch runs of
``jutick-gen`` at the commit that adds ``--partitions``, with the same
limits: clock inverters, input stage, feedback stage and storage
inverter (39 routing calls in all, at 8 to 11 columns). Every call
answered ``unsat``, except one at 11 columns with the clock inverters
between the feedback stage and the storage inverter, which reached the
limit of 4e8.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Order, left to right
     - Routing unsat
     - Placement unsat
     - Undecided
   * - clock, input, feedback, storage
     - 12
     - 0
     - 0
   * - input, clock, feedback, storage
     - 9
     - 1
     - 0
   * - input, feedback, clock, storage
     - 8
     - 1
     - 1
   * - clock, input, storage, feedback
     - 9
     - 1
     - 0

In every order the clock nets or net013 must pass a column where an
output joins its NMOS and PMOS drains. In Metal1 that column is closed;
in GatPoly the contact rows are closed by the gates beside it, and a
margin line is closed by every rail-edge gate of another net, because no
GatPoly line can cross the diffusion band except at a gate. The latch
therefore needs one of the fallbacks of the architecture's section 4.3
(a Metal2 strap or a double-height cell), which are a later part.

The scaled STDFF and PLTGFF netlists (``tests/cases/gen/stdff.sp`` and
``pltgff.sp``, 24 devices each) were run the same way, without
partitions. With the build's own limit of 2e7 each stops at its first
routing call, which reaches the limit. With 4e8, every one of the twelve
routing calls of each (STDFF at 13 to 16 columns, PLTGFF at 14 to 17)
answered ``unsat``, between 3.0e7 and 4.7e7. The unsat core of STDFF's
first placement at 13 columns holds net21 and net49 on their way from the
clock inverters to the slave latch's clocked devices, the same limit as
in the master latch.

In the current model, with spacing, landing, least-area and degree
clauses removed, the 8-column latch was still undecided at 4e8.
The bare connectivity of the 10-column latch in the model before margin
lines (every spacing, landing, least-area and degree clause removed) was
not decided by either form within 4e8 (257 s in the rank form, 304 s in
the flow form), nor by the rank form rewritten over bit-vectors in 25
minutes, so whether it was infeasible or only slow is still open. On the
full problems neither form is faster by more than the spread between
placements, and the rank form stays the default. The two placement rules
and the contact options made AOI21 and OAI21 route, and both forms build
every other case with the same sites.

The latch's search record (``tests/cases/gen/STDFF_ML.search``, written by
``make search CASE=STDFF_ML`` at the commit that adds the recorded search,
in 531 s) takes eight widths with the search's limit of 4e8. Every routing
call at 8 to 11 columns answered ``unsat`` (2.1e7 to 4.6e7), and the first
at 12 columns reached the limit, which ends the search. The replaying build
stops at the first routing call, whose recorded 2.1e7 is more than half of
the build's limit.

With gate contacts off their gates and the split bound (M6 and M7), the
record was written again by ``make search CASE=STDFF_ML`` at commit
c6c7e94, in 271 s. At 8 gate columns the placements with at most 0 and 1
split columns were unsat, and the three placements that followed (2, 3
and 4 allowed) answered ``unsat`` in routing at 4.5e6, 4.3e6 and 4.9e6.
At 9 columns the first placement answered ``unsat`` in routing at 9.6e7,
and the second reached the search's limit of 4e8, which ends the search.
The replaying build stops at the 9-column call, whose recorded count is
more than half of the build's limit, so the latch stays a listed miss.

The widths past the search's stop were run in scratch copies of
``jutick-gen`` that start the search at a given width, one width each, with
the search's limit of 4e8 and up to three routed placements. Counts are
rlimit counts of the routing calls, in order.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Gate columns
     - Routing calls
   * - 10
     - undecided at 4e8
   * - 11
     - ``unsat`` 7.3e6, then ``sat`` 3.31e7
   * - 12
     - ``unsat`` 3.05e7, ``unsat`` 1.08e7, then undecided
   * - 13
     - undecided
   * - 14
     - ``unsat`` 7.6e6, then undecided
   * - 15
     - undecided

At 11 columns the latch routes in Metal1 and GatPoly alone: 14 sites and
19.76 um2, against 17 sites and 30.84 um2 for the kit's sg13g2_dlhq_1.
Built from its record with a copy of the rule file whose build limit was
8e7, that layout passed the read-back and signoff's drc, lvs, lef and
abutment in a scratch configuration. It does not enter CI, because the
search stops at 9 columns and the sat call needs more than half of the
build's limit. Undecided calls at 10, 13 and 15 columns between decided
ones show again how heavy the tail of the solver's effort is (M12).

With the seed list (M12), a full search from the diffusion bound (four
jobs, 397 s) decided every call at 8 and 9 columns: at 9 columns the
second placement's routing, undecided at 4e8 with seed 7, answered
``unsat`` at 4.9e6 with seed 3. It stopped at 10 columns, where the first
routing call was undecided at 4e8 with all four seeds. Scratch runs of that
call gave the figures below, one seed each, rlimit counts of the first
placement's routing unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Run
     - Limit
     - Answer
   * - Metal1 and GatPoly
     - 4e8
     - undecided with seeds 7, 3, 4 and 1
   * - Metal1 and GatPoly
     - 2e9
     - ``unsat`` at 5.05e8 (seed 1), 7.23e8 (seed 7) and 8.22e8 (seed 4);
       with seed 1 the second and third placements ``unsat`` at 2.50e7
       and 2.21e7
   * - Metal2 allowed
     - 4e8
     - undecided with seeds 7, 3, 4, 1 and 2
   * - Metal2 allowed
     - 1.2e9
     - undecided with seeds 7, 3, 4 and 1
   * - Metal2 allowed, 9 columns
     - 4e8
     - undecided with seeds 7 and 3

So 10 columns has no route in its three placements without Metal2, and
replaying a 5.05e8 unsat call would need a build limit of 1e9. The latch's
options therefore state a start width of 11 (M10), and its record
(``make search CASE=STDFF_ML`` at commit 2eafd2a, 19 s) holds four calls:
at 11 columns the first placement's routing is ``unsat`` at 7.3e6 and the
second's ``sat`` at 3.31e7, replayed by its certificate at 1.59e6. The
largest replayed count of every record is the unsat call, so the build's
limit stays at 2e7 (W5). The latch now builds in CI (README, section 4).

With Metal2 allowed and the edge keep-out (W3), the latch routed at 11
columns as well, after an ``unsat`` first placement at 2.5e7 (seed 3) and
3.2e7 (seed 7), with 8 Via1 with seed 7 and 12 with seed 3. That is the
width that the keep-out needs; the earlier probes had routed it at 12. Its
layout, built by a scratch copy of the generator, passed signoff's drc,
lvs, lef and abutment. Its routing problem at 11 columns is 3.0 MB, where
the earlier probe's at 12 columns, with Metal2 on every routing column,
was 57 MB. Metal2 gains the
latch no width, so the latch has no ``[metal2]`` option (W1).

5. Notch fills and the fault stage
==================================

The NOR3 case (``tests/cases/gen/gates.sp``) was searched with ``make
search CASE=NOR3``: one placement call and one routing call at 3 gate
columns, the routing call sat with seed 7 at an rlimit count of
1,206,901 (389,479 as its certificate replays). The fill left the routing problem's text unchanged,
so its record is the one that a scratch search made with main at 70dded6,
and every other committed record replays as it was; none of them draws a
fill or has a drawing refused. The NOR3 layout drawn from that record was
put through a scratch sign-off configuration with JU_TAP, once as main at
70dded6 draws it and once with its fill.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Drawing
     - Fills
     - Sign-off (drc, lvs, lef, abutment)
   * - NOR3 at 70dded6
     - none
     - drc and abutment fail on M1.b at (0.564, 1.907) um, the notch of
       finding N1; lvs and lef pass
   * - NOR3 with its fill
     - 1 (0.16 by 0.175 um of C)
     - all four pass

Four further gates were searched and drawn in scratch runs with the fill
in place, to see whether the drawn check and the kit's deck disagree:
NOR3 with its PMOS stack reversed (3 gate columns, 5 sites), AOI22 (6
columns, 8 sites), NAND4 (4 columns, 6 sites) and a buffer with a drive-2
output stage (4 columns, 6 sites). None drew a fill or had a drawing
refused, and all four passed sign-off drc, lvs, lef, logic and abutment in
one scratch configuration with JU_TAP. OAI22 (8 devices) and an XOR2 of
two inverters and two stacks (12 devices) found no route: every routing
call of OAI22 was unsat from 4 to 8 gate columns, and of the XOR2 from 7
to 10, until the search stopped on a call that no seed decided at 4e8
(OAI22 at 8 columns, the XOR2 at 10). No drawing was refused in either
search. This is the capacity limit of finding N3, not a notch.

The fault stage was timed on one machine, held to two cores with
``taskset -c 0,1``, with ``signoff run signoff/jutick.toml --only faults``
after ``make all`` in a fresh clone and an empty HOME. Before the cache
(main at 70dded6) the four faults took 117 s; the copy of
``solver_unknown``, whose patch changes ``src/gen/solver.cpp``, compiled
jutick-gen and its unit tests from nothing on one job. With the cache
(commit a0d0b14) the same faults took 5 s: in the copies 33 of the 34
compiler calls were hits, and the one miss was the patched
``solver.cpp``. A second run of the fault stage hit all 34.

6. Characterisation
===================

The findings X1 to X5 of the review of the characterisation and block
plan are kept below with the test or run that covers each. Sign-off here
means ``signoff run signoff/jutick.toml`` and the kit reference
``signoff run signoff/kitref.toml``, both run whole by ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The flip-flops' Liberty, clocked SDC and setup or hold check had
       no owner once characterisation came first.
     - high
     - The flop item owns its cells' Liberty and a clocked SDC for the
       block.
     - not built yet: the flip-flops (plan:cell:JU_DFF_STD_X1 and the
       others) and the sequential arcs (plan:part:jutick_char).
   * - X2
     - sg13g2_dfrbp_1 has a clear and two outputs that a clock-and-D
       characteriser would leave out.
     - high
     - Clock, clear and outputs found from the function; clear arcs,
       recovery, removal and the clear's pulse width.
     - not built yet: the sequential arcs (plan:part:jutick_char).
   * - X3
     - Windows cannot route a problem that is unsat.
     - high
     - A routing-room item ahead of the flops.
     - not built yet: the routing-room work and the flop cases.
   * - X4
     - A fault copy that characterises stops in characterisation, before
       the check that the fault names.
     - high
     - ``make cells`` and ``make rebuild-check`` build layouts only;
       characterisation is its own stage of ``make check``, run once.
     - The Makefile: neither target depends on ``build/char`` or
       ``build/lib``. The fault ``energy_edges_swapped`` runs the
       characteriser's unit tests (``make unit-char``) and no deck, and
       sign-off's faults check passed with it.
   * - X5
     - The CI budget had no line for characterisation.
     - high
     - Each deck is timed, and characterisation and the kit reference are
       their own stages with their own lines in the README's time table.
     - The deck times and stage times of the ``.ci/run`` given in the
       README, section 5. The flop decks: not built yet.

The grid and the time step were set by measurement. On a first grid of the
kit's seven slews with 0.05 ns added and nine loads, signoff's kit
reference passed, but its between-point items came within 3.6% of the 5%
bar (sg13g2_inv_1 at a slew of 0.485 ns, midway between 0.3294 and
0.6408). A scratch run of the characteriser on the midpoints of that grid,
compared with bilinear interpolation of its tables, gave up to 3.8%, every
worst case on a slew step that doubles. With a slew added in each such
step (the grid of ``char/jutick.toml``) the same comparison gave at most
2.7%, at the load midway between 0.001 and 0.004 pF.

The first time step was the ramp over 15 within 1 to 20 ps. It failed the
kit reference's arcs item of sg13g2_buf_1 at the slow corner: a fall slew
of 33.69 ps against signoff's 30.82 ps at a slew of 0.25 ns and 1 fF,
because the buffer's second stage gives a fast output edge at a small load
however slow the input, and 20 ps steps sampled it coarsely. The step is
now also at most 1 ps plus 100 ps for each pF of load. A scratch run of
all eight decks with steps four times finer (ramp over 60, 0.25 ps plus
10 ps/pF, at most 5 ps) moved no delay or slew entry by more than 0.4%
(0.04 ps) from the committed tables.

7. Core block
=============

The findings B1 to B3 came up while the core block core_fe was built.
Sign-off here means ``signoff run signoff/jutick.toml``, whose routed item
judges core_fe whole.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - OpenROAD's ``tapcell`` (26Q2) with ``-distance 19.2`` puts the
       taps of the bottom and top rows 18.72 and 37.44 um into the row,
       and those of the inner rows at 18.72 or 37.44 um alone, in turn.
       Every second inner row therefore has no tie of its own for its
       first 37 um, where the rule file assumed a tap at the distance
       from every row start.
     - high
     - None in the flow: a row's NWell is shared with the row across its
       VDD rail and the substrate with every row, so the checkerboard
       keeps each diffusion within 19.232 um of a tie of its well. The
       check counts an NWell tie only in the same connected piece of the
       block's merged NWell, and fails a row band with no NWell over it.
     - ``scripts/tap_distance.py`` in ``make block``; the case
       ``test_neighbour_row_ties_count_only_across_a_shared_rail`` (a
       row served across its VDD rail passes, one served only across a
       VSS rail has no NWell tie and fails) and
       ``test_cell_in_an_unfilled_gap_has_no_tie``.
   * - B2
     - A DEF that KLayout reads without the kit's technology LEF drops
       every routed via (``Invalid via name: Via1_XY``) and still writes
       a GDS.
     - high
     - ``block/scripts/stream.py`` takes the technology LEF first and
       fails on a missing file or a placed cell with no layout.
     - sign-off routed on core_fe (LVS, 96 devices), passed.
   * - B3
     - The delay stage rises and falls alike (0.1309 and 0.1314 ns in
       its Verilog), so the rise and fall delays of the whole line differ
       by 1.9% and a second simulation of the path alone cannot see a
       swapped edge.
     - medium
     - The second simulation also compares the path's last cell, the tap
       inverter, whose delays at the tap load differ by 15% in OpenSTA
       (0.0871 and 0.1005 ns), and builds
       every net from the SPEF's resistors and capacitors. Swapping its
       edges gives 8.3% and 15.8% against a limit of 10%.
     - ``tests/test_block_second.py`` (a doubled answer and swapped
       edges fail); the ``make block`` run of README section 6.
