Design review
=============

The first plan of the library was read by three reviewers before any cell was
drawn, and a second review added one more case. This table keeps each finding
in our own words, with what we changed and the test or run that covers it. A
finding whose part is not built yet names that part, and it stands in
signoff/pending as a ``review:`` row until the part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The flow's buffer removal and repair treat every cell with Y = A as a
       buffer. Our delays, buffers and filters vanish from the routed block,
       which then fails the routed check.
     - high
     - set_dont_touch on every pe_* instance and on the monitor's kit cells
       before floorplanning, and the pe_* cells in DONT_USE_CELLS.
     - The routed check of ``signoff run`` on pe_port4, built by
       flow/pe_port4 with keep.tcl setting set_dont_touch before
       floorplanning: uses/pe_sfdly_1, DRC and LVS pass. The fault
       block_without_dont_touch removes set_dont_touch from keep.tcl, and
       routed:uses/pe_sfdly_1 then fails because the block holds no
       pe_sfdly_1 (``signoff run --only faults`` of this change). A flow run
       without the hook showed where they go: the resizer removed all three
       cells of the monitor ring at global placement (RSZ-0026). pe_psf_4
       is kept the same way in lane 0 (routed:uses/pe_psf_4), and the other
       filters and the buffers join the block with their cells.
   * - 2
     - The 4:1 tap select delays only the tap path, so each threshold grows by
       about 140 ps and no stage delay meets all four windows.
     - high
     - A reaches the AND through a matched copy of the select. The stage is
       aimed at about 415 ps and the AND's overlap kept under 90 ps.
     - The filter_spikes bench of ``signoff run`` on the extracted pe_psf_4
       prints the threshold of every code. At the typical corner they are
       1.049, 1.012, 1.023 and 0.996 times the settings, with 57.7 ps of
       overlap at the AND. The first layout had no inverters on the AND's
       inputs, and the filter_spikes bench on its extraction gave 1.15 at
       code 0, because the select's slow edges stretched the overlap to
       about 87 ps. Each AND input therefore gained two small inverters.
       pe_nsf_4 comes with its cell.
   * - 3
     - Three inverters invert, so taps alternate in polarity and Y = A fails.
     - high
     - pe_sfdly_1 has four inverter stages.
     - The logic check of pe_sfdly_1 in ``signoff run``.
   * - 4
     - Core cells tap the substrate under VSS and the pad's guard ring under
       IOVSS, so extraction shorts the two grounds and the bench's two ground
       leads act as one.
     - high
     - One ground, VSS, carried where the kit's pads carry both grounds. The
       pad bench has one VSS lead.
     - pe_iopad_ws carries VSS on the heights of both of the kit's grounds,
       which tests/test_pad_template.py reads from the kit's LEF, and its
       lvs in ``signoff run`` finds one VSS with the guard rings and the
       rails on it. The other ring cells and the routed slice come with
       their cells.
   * - 5
     - A fault patched only into the schematic either crashes extraction or
       leaves the layout unchanged, so the named row passes.
     - high
     - Every fault patch edits the schematic and the layout script, and its
       build remakes CDL, GDS and extraction. Each names a row that passes
       on a clean copy.
     - The fault psf_select_swap swaps S0 and S1 in the schematic and the
       layout script, its build remakes CDL, GDS and extraction, and
       spec:psf_spikes_kept must fail (``signoff run``, faults). The fault
       of pe_iopad_ws comes with the pad_ring bench, whose row it must fail,
       and that of pe_vbgen with its cell.
   * - 6
     - A positive filter followed by a negative one passes a low spike whole,
       because the AND repeats it one setting later.
     - high
     - One filter per lane, never two in series.
     - Lane 0 of pe_port4 holds one pe_psf_4. The other lanes and
       filter_spikes on each lane's chain come with pe_nsf_4 and the pad
       slice.
   * - 7
     - VBN and VBP come from ladder taps of tens of kilohms. Three pads
       switching together pull VBN down for several nanoseconds.
     - medium
     - A few picofarads of thick-oxide MOS capacitance on VBN and VBP in
       pe_vbgen.
     - pe_vbgen and the pad_ring_shared bench, not built yet.
   * - 8
     - The driver on 30 nH and 5 pF rings to 4.2 to 5.3 V, above the
       thick-oxide rating.
     - medium
     - Equal clamp diodes from PAD to IOVDD and to VSS in both pads, and a
       project row on the peak voltage across each final device.
     - pe_iopad_ws has two equal clamps of 20 um, thick-oxide MOS devices
       held off whose drain junctions conduct beyond the rails, because the
       kit's diode models stall ngspice on the pad bench. pe_iopad_plain and
       the peak-stress rows of pad_ring come in the next pad issue.
   * - 9
     - Four 8-site stages leave no room for the select and the AND in
       67.5 um2.
     - high
     - The filter area row allows 84.4 um2 with 67.5 um2 as a stretch, and
       the unit delay is bounded by the kit's dlygate4sd3_1.
     - sfdly_area is met at 14.515 um2 (8 sites, ``signoff run``).
       pe_psf_4 misses psf_area at 121.56 um2 (67 sites, peak_damper.area),
       because its select, the select's copy and the AND take 35 sites, and
       the row stands in signoff/pending. pe_nsf_4 comes with its cell.
   * - 10
     - Characterising one grid point per ngspice process costs 48 minutes on
       2 cores before anything else runs.
     - high
     - One ngspice process sweeps a whole grid for each arc and corner, and
       every CI stage prints its time.
     - .ci/run prints the time of each stage.
   * - 11
     - The kit's 16 mA pad gives only 6.7 mA at 0.4 V, so a 16 mA row at
       0.4 V asks for twice the kit's largest pad.
     - medium
     - Drive is rated as the kit rates its pads, with the pad held at the
       opposite rail.
     - The pad_drive bench of ``signoff run`` on the extracted pe_iopad_ws:
       16.377 mA sink and 16.488 mA source at the typical corner, 9.685 and
       9.741 mA at the slow one. pe_iopad_plain comes with its cell.
   * - 12
     - No stage ratio from 3 to 8 beats sg13g2_buf_8 on delay and energy at
       once.
     - medium
     - Delay ratio bound at 1.05, energy at 1.0, parity as a stretch, and the
       kit buffer simulated extracted too.
     - tbuf_vs_kit, not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pe_clamp is held only to DC leakage and area. A clamp whose RC
       trigger lasts 1 ns, or whose NMOS is far too narrow, passes both rows
       and still lets IOVDD rise unchecked in a discharge.
     - high
     - pe_clamp gets a transient bench with a stated discharge, a human-body
       pulse of 2 kV, with rows on the peak IOVDD voltage and on the clamp
       staying off during a normal IOVDD ramp. The rule is in the clamp's
       description below.
     - pe_clamp, not built yet. The case stands in signoff/pending.

Found in use
------------

These were found in the built views and documents, after the cells were drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pe_psf_4.v dropped every pulse shorter than its rise delay, so no
       pulse of 1.1 times a setting passed.
     - high
     - The view filters at the typical thresholds, one edge at a time in its
       path.
     - tests/test_verilog.py in Icarus Verilog.
   * - 2
     - The README and datasheets gave pe_psf_4's settings and pulse energy,
       and pe_iopad_ws's supplies, without their corner, load, integration
       window or supply order.
     - medium
     - Each statement names its condition.
     - The README, and tests/test_datasheet.py for the datasheets.

Rules for parts still to come
-----------------------------

pe_clamp
   The clamp is sized against a 2 kV human-body discharge (1.33 A peak,
   150 ns decay) applied from IOVDD to VSS of the extracted cell. Its bench
   reports the peak IOVDD voltage, which is held to the thick-oxide rating of
   the process specification, and the current drawn while IOVDD ramps up in
   normal operation, which must stay at leakage level. Both rows are added
   with the clamp.
