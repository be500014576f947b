Design review table
===================

This table repeats each finding of the Design review of the plan, DR1 to DR7
from its first part, DR8 to DR12 from its part "Review before the block
layout" and DR13 to DR19 from its part "Review of the resistive sign-off".
The last two rows, on the conditions under which the rows hold and on the
layout rules that the kit's deck misses, are not from that review. For each we give the case that fails, its severity, the fix taken
into the plan, the test or run that covers it, and its status. Until a
finding's test or run is built and passes, its part keeps a row in
``signoff/pending``, and the Status column names the rows.

.. list-table::
   :header-rows: 1
   :widths: 14 22 7 22 24 11

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Design review of the plan, DR1: the tables leave out almost all of the drain capacitance
     - A 6.5/0.13 µm pair device (ng 2) at 61 µA, ss_hot: 0.02 fF of intrinsic cdd
       against 4.6 fF measured on its drain, so the predicted bandwidth is
       46 % high, and the off pair's source (0.64 to 0.74 V) lies beyond a
       0.4 V VSB axis.
     - high
     - Tables store node capacitances (Cgd = cgd + cgdol,
       Cdd = cdd + cgdol + cjd, Css = css + cgsol + cjs). The VSB axis runs to
       0.8 V, and check-lookup compares Cdd too.
     - ``gemsize check-lookup`` on tests/cases/offgrid.csv, run by ``make test``:
       ID, gm, gds, Cgg and Cdd at 54 points between the grid lines, among
       them the off pair's bias (``n_*_offpair``, VSB 0.718 V), and the point
       ``n_ss_hot_pair`` held against an AC run that measures the drain
       capacitance of a single device.
       ``tests/test_conventions.py`` holds PSP's operating-point variables of
       both devices against an AC run (gm, gds, Cgg and Cdd) and checks that
       the intrinsic cdd is under 2 % of the overlap and junction terms.
     - Built. In ``make test`` at commit 8421114, the table's Cdd at
       ``n_ss_hot_pair`` is 1.1 % under the AC value (tolerance 3 %). Cdd at the tail's bias (2.5 µm on the
       saturation knee) misses at tt and ff_cold and stands in
       ``signoff/pending`` as ``gemsize:check_lookup:n_tt_l25:cdd`` and
       ``gemsize:check_lookup:n_ff_cold_l25:cdd``.
   * - Design review of the plan, DR2: gain × bandwidth at ss_hot cannot absorb the output wiring
     - At ss_hot, 3.96 GHz of gain × bandwidth before layout against the
       3.98 GHz needed, less 42 to 75 fF of wiring per half circuit, gives
       0.95 to 0.98 GHz at 12.0 dB.
     - high
     - The sizer adds a wiring term (50 fF per half circuit until the first
       extraction, OUTP to OUTN coupling counted twice), and a VSS track
       separates OUTP and OUTN. RL holds the gain row with margin and the
       bandwidth row carries the shortfall. The smaller-IREF and
       drain-sharing levers are dropped.
     - A sizer test of the wiring term (coupling counted twice, gain row met,
       shortfall on the bandwidth row), and the bandwidth row at ss_hot, whose
       three recorded attempts begin with the first full layout and which
       carries the out_of_reach record if they fail.
     - The unit layout runs OUTP and OUTN on Metal3 tracks with a VSS track
       between them (``tests/test_layout.py::test_vss_track_between_outputs``).
       The sizer adds the spec file's 50 fF wiring term, with coupling
       counted twice
       (``tests/test_predict.py::test_cout_terms_add_up_and_set_the_bandwidth``),
       and sets RL so that the gain row holds with the spec file's margin at
       every binding corner. The first attempt (commit 9f10580, 0.2 dB of
       margin, IREF fixed at 65 µA) gave 0.965 GHz at ss_hot on the schematic
       in the ``signoff run`` at commit aa63170. The second spends the whole
       current budget, holds 0.05 dB of gain margin and chooses IREF, MREF
       and the switches, and gives 1.020 GHz at ss_hot in the ``signoff
       run`` at commit 1552549, so ``vga:spec:bandwidth/schematic`` has left
       ``signoff/pending``. ``gemsize size`` prints the wiring each output can
       take, 18.7 fF at ss_hot. The block layout puts 70 to 73 fF on each
       output (VGA block layout, section Output capacitance). On the
       finger-merged extraction it misses the row at ss_hot with 0.996 GHz
       and meets it at tt and ff_cold (``signoff run`` at commit 7cb7613), so
       ``vga:spec:bandwidth`` stands in ``signoff/pending`` until the third
       attempt (VGA sizing report, section Bandwidth records).
   * - Design review of the plan, DR3: three planted faults cannot be caught as first planned
     - Swapped axis vectors make RegularGridInterpolator reject the grid, so
       ``gemsize agree`` crashes (no catch), and a Python patch with no build
       step is judged on the old build and an old predictions.csv.
     - high
     - Both table faults patch the forward lookups that predict.py makes after
       sizing. Agree recomputes the predictions on every run, ends a miss with
       ``agree: miss`` and exits with another code on an exception. Patches
       to the sizer or the layout carry ``build = "make vga"``.
     - The ``[[fault]]`` entries ``pmos_table`` and ``swapped_axes``, each
       caught by ``gemsize agree`` with ``agree: miss``, and ``load_halved``,
       caught by the gain_max row once the block is sized, drawn and
       extracted again (DR11).
     - Built. The patches of the two table faults in ``tests/faults`` are
       planted only in predict.py and in corner_tables.py, which loads the
       tables that predict.py reads. ``pmos_table`` loads the PMOS table in
       place of the NMOS one, and ``swapped_axes`` exchanges VGS and VDS in
       the pair's lookups at its solved bias. Swapping them in every lookup
       was tried first, and the bias search then ends in an error, which is
       no catch. In the ``signoff run`` at commit 1552549, on the second
       design, the faults check passes both. ``swapped_axes`` misses gain and
       bandwidth at all three corners (gain 65 to 88 % low), and
       ``pmos_table`` misses the gain at tt (15.3 % low against 15 %) and at
       ff_cold (16.9 % low), with 13.8 % at ss_hot. Its catch is still
       narrow. On the first design (``signoff run`` at commit aa63170) it
       missed only at ff_cold (16.5 %). ``tests/test_agree.py`` holds the limits of the
       gate and the exit codes (a miss exits 1 with ``agree: miss ROW
       CORNER``, a failure to run exits 2 with ``agree: error``).
       ``load_halved`` is planted from commit 21a668e, which took
       ``gemsize:fault:load_halved`` out of ``signoff/pending``, and signoff's
       faults check catches it on the gain_max row (DR11).
   * - Design review of the plan, DR4: the gain spread cannot be measured, and MREF alone exceeds it
     - gain_max_db printed at codes 0 and 31 gives two values per run, so
       the gain_spread row is never measured. MREF as a 0.53 copy of one MT
       gives 0.13 to 0.19 dB against 0.05 dB.
     - medium
     - The ac bench prints the lower of codes 0 and 31 once for each figure.
       MT and MREF are lengthened together at constant W/L (about 4.8 times)
       so that MREF's share is about 0.04 dB.
     - The ac bench printing gain_max_db and bw_ghz once each, the lower of
       codes 0 and 31, read by the gain_spread row over 40 mismatch samples,
       and a sizing check that MT and MREF share one length long enough for
       gain_spread.
     - ``benches/ac.sp`` runs codes 31 and 0 in one ngspice run, and its
       post script prints gain_max_db and bw_ghz once each, the lower of the
       two codes (``tests/test_post.py`` checks both orders). The first
       sizing's mismatch model predicted twice the spread that signoff
       measured. ``gemsize mismatch`` runs the samples with mismatch on one
       device group at a time, which showed that the gain follows a common
       current or load change at about half of gm's exponent, because the
       outputs move, and that ΔL raises the pair's current. The corrected
       model is held against those runs in
       ``tests/test_montecarlo.py::test_group_shares_hold_the_committed_runs``.
       The sizer now picks the fewest MREF fingers that keep the predicted
       spread within the row less a quarter for sampling. In the ``signoff
       run`` at commit 1552549 the 40 samples give 0.0374 dB at tt on the
       schematic against 0.0373 dB predicted. A ``[[goal]]`` in
       ``signoff/vga.toml`` holds the row's figure to 0.05 dB, because a
       stretch row gates nothing. From commit 21a668e the row is judged on
       the extracted block, and ``gemsize:spec:gain_spread`` has left
       ``signoff/pending``. Its figure after extraction is not recorded in
       the VGA sizing report or the VGA block layout note.
   * - Design review of the plan, DR5: the CI time budget counted one block and eight cores
     - Two blocks need 172 bench runs and ten fault entries: 39 to 73 minutes
       on 8 cores and 80 to 160 minutes of benches alone on 2 cores.
     - medium
     - The ac bench runs codes 0 and 31 only. Every change that adds a bench
       records one block's ``signoff run`` time on 8 cores and under
       ``taskset -c 0,1``, and the budget is kept per block and per core count.
     - ``doc/ci_time.md`` with one block's ``signoff run`` time on 8 cores and
       under ``taskset -c 0,1``, renewed by each change that adds a bench.
     - The ac bench runs codes 0 and 31 only, and the codes bench steps the
       bits with ``alter`` in one ngspice run (9 s a run, against 32 s with
       ``alterparam`` and ``reset`` at each code). The times of one block's
       ``signoff run`` with all six benches on the schematic, on 8 cores and
       under ``taskset -c 0,1``, are in ``doc/ci_time.md``.
   * - Design review of the plan, DR6: the Verilog-A check cannot see the output sign
     - Since A(31 − k) = −A(k), a Verilog-A model with every bit inverted (or
       OUTP and OUTN exchanged) matches every gain magnitude and the bandwidth.
     - medium
     - The check compares the signed gain per code (real part at 10 MHz), and
       a model with inverted bits is planted to fail it.
     - The Verilog-A check (openvaf, ngspice beside the transistor netlist):
       signed gain per code within 0.2 dB and bandwidth within 10 %, with the
       inverted-bit model planted and required to fail.
     - Not built yet. Its part keeps the row ``gemsize:veriloga`` in
       ``signoff/pending``.
   * - Design review of the plan, DR7: the pulse row cannot catch a fault of this design
     - With a 1 GHz pole the residue 267 ns after a 1 ns pulse is many orders
       below 1 %, so no plausible fault of this design moves the pulse row.
     - low
     - None to the row. It guards against a slow node a design could add (an
       input coupling capacitor, a filtered bias line).
     - The settling measurement tests of measure.py against single-pole hand
       calculations, with a residue just above and just below 1 %.
     - Built. ``tests/test_measure.py`` holds ``settling_residues`` to
       e^(−(T−w)/τ) with τ set for 1.01 % and 0.99 %, and
       ``tests/test_benches.py`` runs ``benches/pulse.sp`` on a one-pole
       stand-in whose exact residue is 1.023 %. On the schematic the
       ``signoff run --only spec`` at commit 36f4e12 leaves at most
       1.3e-4 % (ff_cold). From commit 21a668e the row is judged on the
       extracted block, and ``vga:spec:pulse_settling`` has left
       ``signoff/pending``.
   * - Design review of the plan, Review before the block layout, DR8: the extracted netlist drops gate overlap that the layout budget counts
     - signoff's extracted netlist sets pre_layout = 0 on every MOS. The
       ss_hot ac bench on the schematic then gives 1.0222 GHz against
       0.9653 GHz, so a block could pass the bandwidth row after extraction
       while the kit's schematic model misses it.
     - high
     - The bandwidth is also run on the extracted netlist with pre_layout = 1
       at the three corners and printed beside signoff's figure. The layout
       budget and attempt 3 are judged on that run.
     - ``gemsize postlayout`` (``src/gemsize/postlayout.py``), run by
       ``make postlayout`` in CI on the merged and on Magic's per-finger
       netlist, with ``tests/test_postlayout.py``, and a ``tool:`` row where
       signoff meets a row that this run misses.
     - Built. On the merged netlist at ss_hot the bandwidth is 0.996 GHz with
       pre_layout = 0 and 0.9445 GHz with pre_layout = 1 (CI run of 7cb7613).
       pre_layout = 0
       removes about 54 fF of overlap from each output, and Magic puts 6.5 fF
       back (VGA block layout, section Bandwidth on both models).
   * - Design review of the plan, Review before the block layout, DR9: a compression miss in agree would break CI and both table faults
     - The first sizing predicted 664 mVppd at ss_hot against about 1.1 Vppd
       from a DC sweep. If agree gated compression and missed, it would print
       ``agree: miss`` and exit 1, and signoff would refuse both table faults.
     - high
     - Compression is printed and held to a tolerance written once. A miss
       that survives the model work is a listed miss under the project's name
       that does not fail the run and never prints the faults' words.
     - ``gemsize agree``, which runs ``benches/p1db.sp`` at the three corners
       and holds compression within 10 % (``FIGURES`` in agree.py). Misses may
       stand in ``signoff/pending`` as ``gemsize:agree:op1db:CORNER``, are
       printed as ``agree: listed``, and exit 0. ``tests/test_agree.py``
       holds the 10 % either way, the listed, unlisted and stale cases, and
       checks that none of them prints ``agree: miss``.
     - Built. The compression model now solves the block's large-signal
       transfer from the tables (VGA sizing report, section Compression),
       and the sized block agrees at all three corners, so no
       ``gemsize:agree:op1db`` row is needed.
   * - Design review of the plan, Review before the block layout, DR10: per-finger extraction multiplies the bench time
     - Magic extracts one instance per finger, and one block's spec check on
       a finger-split copy needs about 4,000 core-seconds, about 34 minutes on
       two cores.
     - medium
     - The first extracted signoff run is timed on 8 cores and under
       ``taskset -c 0,1``, and the transient benches are set as short as their
       measurement allows. Where the time exceeds the budget, the block is
       signed off on its own finger-merged netlist.
     - ``doc/ci_time.md``, and the step and length of each transient bench.
     - Built. The transient benches are short: p1db runs about nine levels
       of 110 ns, iip3 two of 1.01 µs and pulse 545 ns, each with a 2 ns
       largest step. A codes run on Magic's per-finger netlist took about ten
       times as long as on the merged one, so the block is signed off on the
       netlist of ``gemsize merge-fingers`` (VGA block layout, section Merged
       fingers, and ``doc/ci_time.md``).
   * - Design review of the plan, Review before the block layout, DR11: two layout faults could not fail
     - ``make vga`` leaves the old GDS in place, so a patch to the layout
       generator never reaches lvs, and a GDS edited in a copy is never read.
     - high
     - Both patch faults build the block's layout again through a make
       target, and output_short edits build/vga/vga.gds in place.
     - The ``[[fault]]`` entries ``load_halved``, ``output_short`` and
       ``tail_half_width``.
     - Built. load_halved sizes, draws and merges the block again in signoff's
       copy, tail_half_width draws the block again, and output_short edits the
       GDS in place. signoff's faults check catches all three.
   * - Design review of the plan, Review before the block layout, DR12: the gain-spread goal would stop the run once the block has a layout
     - ``spec.gain_spread.schematic`` exists only while the cell has no
       layout, so the goals check would find no figure.
     - low
     - The goal becomes ``spec.gain_spread`` in the change that gives cell
       vga its layout.
     - The ``[[goal]]`` of ``signoff/vga.toml``.
     - Built. The goal reads ``spec.gain_spread`` from the change that gave
       cell vga its layout.
   * - Design review of the plan, DR13: a capacitance-only extraction hides the rail drops
     - On the first layout (commit 0111c8d), Magic's RC netlist put VSS nodes
       113 mV above the pin and VDD nodes at 1.086 V at ss_hot, and the gain
       fell from 12.05 to 10.56 dB, while signoff judged capacitance alone.
     - high
     - Rails and current-carrying tracks drawn for their currents against a
       written drop budget, MREF's source on the tails' VSS, and the
       resistive extraction brought into CI.
     - ``make drops`` in ``.ci/run`` (``gemsize rc`` and ``gemsize drops``),
       ``tests/test_drops.py``, ``tests/test_resistive.py``, and the fault
       ``rail_thin``.
     - Built. On the layout of commit 883db45 the largest VSS rise is 3.4 mV and the VDD
       fall 5.8 mV at ss_hot, and the RC netlist gives 11.926 dB against
       12.052 dB on the merged netlist. ``gemsize:rc:gain_max:ss_hot``, the
       three ``gemsize:rc:bandwidth`` rows and
       ``gemsize:drops:source_lead`` stand in ``signoff/pending`` (VGA block
       layout, sections Drop budget and Wire resistance).
   * - Design review of the plan, DR14: the sizer can choose a design that the layout cannot draw
     - A held-out 450 fF load gave a 2-finger MREF and a 6-finger pair, which
       the layout refused or drew with DRC and LVS errors.
     - high
     - The layout's finger limits become constraints of the sizer's search,
       and every retarget is drawn through DRC and LVS in its tests.
     - Not built.
     - Open. ``check_design`` in the layout refuses such a design, but the
       sizer does not yet search within the same limits.
   * - Design review of the plan, DR15: the drop budget spent the gain margin more than once
     - A 2 mV mirror drop and 4 Ω source leads, each within the plan's
       budget, cost 0.061 dB together against 0.05 dB.
     - high
     - One written budget in which the simulated netlist's error, the mirror
       drop and the source leads add to at most 0.05 dB, with ff_cold's
       current reserve in it, and MREF seeing the tails' mean source.
     - The ``[drops]`` table of ``specs/vga.toml`` and ``gemsize drops``.
     - Built. The budget is 0.01 dB, 0.5 mV (0.012 dB) and 4.5 Ω (0.028
       dB). The mirror drop is 0.125 mV at ss_hot and ff_cold, and the source
       lead 10.3 Ω, which stands in ``signoff/pending``.
   * - Design review of the plan, DR16: a resistive sign-off may not fit the CI budget
     - One ac run on Magic's per-finger RC netlist takes minutes, and a pass
       runs ac 43 times and codes 23 times.
     - medium
     - Time one ac and one codes run before choosing the route. If it does
       not fit, stay on the capacitance-only netlist and run the operating
       point and the ac bench on the RC netlist in CI.
     - ``doc/ci_time.md``, section Sign-off with wire resistance, and
       ``make drops`` in ``.ci/run``.
     - Built. One codes run took 3,986 s and one ac run 440 to 650 s, so the
       block stays signed off on the merged capacitance-only netlist.
   * - Design review of the plan, DR17: the merged netlist's comparison either fails or proves nothing
     - The kit's per-instance gate fringe makes the merged netlist 4.5 %
       faster, and tolerances as wide as the margins pass a block that
       misses.
     - medium
     - Compare on every layout at three corners, each tolerance a fifth of
       its margin, with the fringe put back by hand calculation before the
       bandwidth is compared.
     - ``make compare`` (``gemsize compare-merged``) in ``.ci/run``, and
       ``tests/test_merged_compare.py`` with its one-device fringe
       simulation.
     - Built. On the layout of commit 883db45 the current agrees within 0.01 µA, the gain
       within 0.0001 dB and the bandwidth within 0.03 % at all three
       corners.
   * - Design review of the plan, DR18: rail_thin could pass or be uncatchable
     - A gain row already pending cannot fail, and a thin trunk beside
       parallel straps may cost under 0.05 dB.
     - medium
     - The fault's command is the rail-drop measurement held to the budget,
       and a netlist with no VSS resistors fails that measurement.
     - The ``[[fault]]`` ``rail_thin`` and
       ``tests/test_drops.py`` (capacitance-only cases exit 2).
     - Built. The patch draws the VSS straps at 0.2 µm, and ``gemsize
       drops`` reports ``drops: miss vss``.
   * - Design review of the plan, DR19: the Verilog-A model put noise and compression on the wrong side of the gain
     - Output noise and input compression do not change with the code, so a
       model checked at code 31 alone misses by 29.8 dB at codes 15 and 16.
     - high
     - Output-referred noise, compression ahead of the signed gain, both
       checked at codes 31 and 16.
     - Not built.
     - Open. ``gemsize:veriloga`` stands in ``signoff/pending``.
   * - Unstated conditions of the rows
     - Rows miss at 125 °C with typical devices, with IREF slightly off, and
       under mismatch.
     - medium
     - State the conditions.
     - VGA sizing, section Design point.
     - Done. Benches hold IREF exact, at the limits file's corners.
   * - Layout rules that the kit's deck misses
     - The deck passes 0.4 µm Metal3 tracks at 0.22 µm (M3.e) and tail
       rows whose middle lies 45 µm from any tie (LU.b).
     - high
     - 0.38 µm tracks, tie strips in the tail array and the switches, and
       an own check of both rules.
     - ``gemsize rules`` in ``make test``, ``tests/test_rules.py`` and the
       faults ``track_wide`` and ``tail_ties_left_out``.
     - Built. Both cells are clean.
