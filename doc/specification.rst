=================================
juniper-tick specification
=================================

1. Corners
==========

Every binding row holds at both corners of sign-off on extracted netlists,
unless the row names the typical corner alone. The corners are listed
below.

================ ======= ======= =============== ==========================
Corner           Process VDD (V) Temperature (C) Use
================ ======= ======= =============== ==========================
typ_1p20V_25C    tt      1.20    25              sign-off, Qcrit, CI
slow_1p08V_125C  ss      1.08    125             sign-off, Qcrit, CI
fast_1p32V_m40C  ff      1.32    -40             views of a later release
================ ======= ======= =============== ==========================

2. Rows
=======

The specification rows are listed below with their limit. A row whose part
is not built yet stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Row
     - Figure
     - Limit
     - Status
   * - tap_supply_current
     - current between VDD and VSS through JU_TAP
     - at most 1 nA
     - bench ``supply_leakage``
   * - fill_supply_current
     - current between VDD and VSS through JU_FILL1
     - at most 1 nA
     - bench ``supply_leakage``
   * - static_power_ratio
     - mean static current of JU_DFF_FBTI_X1 over that of JU_DFF_STD_X1,
       over the four (D/Q, CP) states
     - at most 2.0
     - plan:spec:static_power_ratio
   * - qcrit_hardened
     - NMOS Qcrit of JU_DFF_PLTG_X1 and JU_DFF_FBTI_X1 at nodes 1 and 3 of
       the flip-flop paper's Table 1, each state, over STDFF's at the same
       node and state
     - at least 1.2
     - plan:spec:qcrit_hardened
   * - tdc_stage_spread
     - largest deviation of a stage delay from the mean, over the mean,
       typical corner
     - at most 3%
     - plan:spec:tdc_stage_spread
   * - tdc_clock_to_q_spread
     - the same for sampler clock-to-Q, with every D settled before STOP
     - at most 3%
     - plan:spec:tdc_clock_to_q_spread
   * - tdc_bin_width
     - largest deviation of a bin width from the mean, over the mean; a bin
       is the difference between neighbouring samplers of tap arrival minus
       STOP arrival, from the routed simulation, typical corner
     - at most 3%
     - plan:spec:tdc_bin_width
   * - tdc_matching
     - lengths in the placed line: every tap, every stage-to-stage
       connection and every sampler D to the next stage's input equal; the
       STOP branches to the samplers matched
     - equal
     - plan:spec:tdc_matching
   * - pfd_near_lock
     - UP and DN of JU_PFD_X1 at the largest Liberty load, REF to FB skew
       swept through zero, both corners
     - both pulses full swing; UP minus DN width monotonic in the skew
     - plan:spec:pfd_near_lock
   * - dco_code_delay
     - delay of JU_DCO_STG_X1 for each of the eight codes
     - each step within the hand value of its charge
     - plan:spec:dco_code_delay
   * - block_slack
     - setup and hold slack of the block from extracted parasitics, typical
       and slow corners
     - not negative
     - ``make block`` (``scripts/block_sta.py``) on core_fe, until
       jutick_fe replaces it

3. Notes on the rows
====================

The bin width, not the clock-to-Q spread, sets the TDC's linearity. A
sampler's code changes where its tap edge and its own STOP edge coincide,
so skew on the STOP net moves the bin edges directly, while a sampler's
clock-to-Q only delays when its output settles. The STOP net therefore
takes matching constraints of its own in the line's placement, and the
bin width is measured on the routed line.

Each stage output drives its sampler and the next stage on one three-pin
net. For three pins the sum of the three pairwise Manhattan distances is
twice the half-perimeter of their bounding box, which is the shortest
rectilinear tree. Holding all three distances equal from stage to stage
therefore holds the shortest wire of every such net equal as well, where
two of them alone would not.

The PFD is swept through zero skew at the largest load of its Liberty
table, because near lock the reset of both flip-flops can come before the
loaded outputs reach half the supply. The reset delay of JU_PFD_X1 is sized
so that both pulses reach full swing there.

The hardened flip-flops are ported from another process, so their
hardening is held by a ratio over the ported STDFF at the nodes that the
flip-flop paper hardens (nodes 1 and 3 for the NMOS side, Table 2 of that
paper), not only by the agreement of the 0.98 and 1.02 Qcrit runs.
