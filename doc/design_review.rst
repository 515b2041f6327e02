Design review
=============

The omdcvs cells are dual-rail DCVSL domino gates and a handshake cell, built
from gencell instances on one 4.08 um template and sized from one table.
Before any cell was drawn, the plan of this design (the architecture) was
reviewed against the requirements. Concrete cases were worked through it at
the worst corners with real loads, its time budget was recomputed, and only
faults that could be shown with a failing case were reported. The plan was
then fixed. The figures in the table are estimates from proxy netlists, made
with short ngspice runs on the PDK's models and a gencell probe in Magic before
any layout existed. They give signs and sizes, not final values. No fix eases
a requirement.

Rows 10 and 17 were not found by the review. They come from the project's
own runs, row 10 from its first sign-off run and row 17 from a probe layout
drawn to place the nwell edge. Rows 18 to 21 come from a schematic probe of
fa_1 and hs_1, and rows 22 to 29 from a review of the plan as those rows
changed it. A row whose covering test belongs to a later part of the work
says so, and gives the key under which signoff/pending lists it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_125C the off precharge pfet_01v8 was estimated to leak 0.3 to
       0.6 nA into a precharged node, and an off tree path to sink only about
       2 to 8 pA. A node with its keeper tied off would then stay within 8 mV
       of VDD for a whole millisecond, so the planted keeper fault could not
       fail a plain hold test.
     - Breaks a requirement, and the faults check would fail.
     - The retention bench first disturbs the node by charge sharing, with the
       inputs arriving in the worst order and stopping one device short of a
       path. It then holds the last device's gate at 0.4 V for the hold
       window, and the node must stay above 90 % of VDD. Without its keeper
       the node was estimated to fall in about 1.3 us. Dynamic nodes are
       labelled in the top cell so that a bench can probe them in a faulted
       layout.
     - Partly built. The retention bench (benches/retention.sp, rows
       retention_node and retention_sharing) runs every path of fa_1 and
       hs_1, and the fault keeper_gate_disconnected fails retention_node at
       both corners. The node falls to 0.861 of VDD while it shares its
       charge with the tree, before the hold, which
       ``omdcvs:spec:retention_sharing`` lists.
   * - 2
     - cmp42_1 has two DCVSL levels. At tt_027C its path from X1 to SUM was
       estimated at 220 to 290 ps and hs_1 at 140 to 175 ps, a margin of about
       -80 to -110 ps. No input pair that hs_1 could watch covers the inner
       level.
     - Blocks the design.
     - In a stage of cmp42 cells, hs_1 watches its pair through one dbuf_1
       enabled by the stage's EN, so the guarding path has two domino levels
       as the logic does. The margin bench pairs every logic cell with the
       path that guards it in the block.
     - Not built yet. The margin bench covers it once cmp42_1 and dbuf_1
       are drawn (``library:cell:omdcvs_cmp42_1``,
       ``library:cell:omdcvs_dbuf_1``, ``library:guard:cmp42``).
   * - 3
     - The margin of an intact fa over hs_1 was estimated at about one NOR
       delay, about 14 ps at ff_n40C (fa 91 ps, hs_1 105 ps). fa_4 at 20 fF
       would be slower than hs_1 if only its output stage grew.
     - Breaks a requirement at a further corner and a higher drive.
     - The margin is stated relative to the logic delay (at least 15 %) and
       must hold at all five corners. Each drive is benched at its rated load.
       The sizing table scales the trees, footer and precharge devices with
       the output stage, and the inverter and NOR of hs_1 are sized for
       ff_n40C.
     - Partly built. The margin benches of fa_1 against hs_1
       (benches/margin_input.sp and benches/margin_enable.sp) at the rated
       load at all five corners with ``make corners``, and fa_1's output
       stage with a second pull-up finger. The other drives wait for their
       cells (``library:cell:omdcvs_fa_2``, ``library:cell:omdcvs_fa_4``).
   * - 4
     - A 0.36 um nfet can be neither drawn, matched nor simulated. gencell
       raises W to its minimum of 0.42 um with only a message, so CDL and
       layout would differ by 17 %. Under 81/4 a narrower gate extracts as
       special_nfet_01v8, which netgen does not equate with nfet_01v8, and the
       nfet_01v8 model bins start at 0.42 um.
     - Blocks every cell sized at 0.36 um.
     - Every nfet is at least 0.42 um wide, which meets the requirement's
       floor, and no cell draws 81/4. The generator reads back every gencell
       instance and stops with an error naming the device when W, L or nf
       differs from the sizing table.
     - The sizing rules of tcl/sizing.tcl (``w_min`` 0.42 um, ``l_min``
       0.15 um), the read-back in ``proc device`` of tcl/layout.tcl, and
       tcltest case cell-2.2 in tests/cell.test, where a W of 0.30 um is
       raised by gencell to 0.42 um and the run stops naming device MN. The
       sizing check tests in tests/check.test also cover it.
   * - 5
     - A transient was estimated at about 0.22 s for an fa-sized extracted
       netlist and 0.5 s for a cmp42-sized one, at a 10 ps step on one thread
       after 9 s of model loading. At the plan's count the single cmp42 deck
       would take 83 min. The arcs, recounted, need about 730 transients for
       fa, 530 for ha and 1,900 to 2,400 for cmp42 per corner, which comes to
       about 66 min of CI on two cores.
     - Blocks every landing, because CI must end within 60 min.
     - Decks are split by cell, corner and input pin, each transient measures
       every output that its edge switches, and the grid is 4 slews by 4
       loads. The time step is set by measurement, so that halving it moves
       no delay by more than 0.5 ps. The budget gives the measured time per
       transient and the count, and ``make test`` is timed once on two cores
       before the budget is committed.
     - Built. Each transient measures every output that its edge switches.
       The grid is 3 slews by 3 loads and each stage of a cell and corner is
       one deck, both chosen from the projection of row 16. Halving the
       10 ps step moved no delay of fa_1, hs_1 or inv_1 by more than 0.1 ps
       and no transition by more than 0.6 ps at tt_027C and ss_125C
       (benches/hand/time_step.tcl, reference manual, Characterisation).
   * - 6
     - With A and A_N swapped, the arc from A to SUM never switches, so the
       strict reader of the characteriser stops, make fails and ``signoff``
       counts a crash rather than a catch. Rebuilding every view for five
       faults was estimated at about 70 min.
     - Breaks the fault requirement and the time limit.
     - Every ``[[fault]]`` entry builds with ``make cells``, which regenerates
       only the layouts and CDL. The checks that must catch the faults
       (logic, lvs and spec) work from those.
     - The faults check of ``signoff run``. The two tie faults of the tap
       already build with ``make cells``. The five faults of the requirements
       are not planted yet (``library:fault:fa_rails_swapped``,
       ``library:fault:cmp42_inputs_swapped``,
       ``library:fault:keeper_gate_disconnected``,
       ``library:fault:drive4_finger_short``,
       ``library:fault:hs_completion_tree_shortened``).
   * - 7
     - Run from the user's folder, ``signoff extract signoff/omdcvs.toml``
       finds no configuration. Run from the package's tree, it would extract
       the configured layout instead of the one just written, so
       ``omdcvs::views`` could not follow the user's calls.
     - Breaks the user's stated calls.
     - ``omdcvs::views`` extracts the cell from the folder that
       ``omdcvs::cell`` wrote, through a signoff configuration that it writes
       into its run folder with the project's extraction settings. make runs
       the user's sequence of calls, ending with ``omdcvs::library``, in the
       empty folder build/release, which signoff/omdcvs.toml names.
     - The user's calls of ``omdcvs::cell`` run in a scratch folder outside
       the repository in tcltest case cell-2.1 of tests/cell.test.
       The calls of ``omdcvs::cell`` and ``omdcvs::views`` for inv_1 and the
       tap run in a scratch folder in tcltest case views-2.1 of
       tests/views.test, and views-2.2 and views-2.3 compare inv_1's Liberty
       group at tt_027C and its abstract with lib/. tests/library.test
       reads what the user's sequence wrote in build/release; its case
       library-1.1 stays a listed miss while fa_2 and cmp42_1 are not drawn
       (``library:test:library-1.1``).
   * - 8
     - RESET does not initialise the last stage, whose EN comes from the
       consumer and is high at rest. An hs node that powers up low then stays
       low through its hold nfet, AO stays low, and the block deadlocks.
     - Breaks start-up.
     - The block's port table requires the consumer's acknowledge to be low
       and the data inputs to be the spacer while RESET is high. A
       transistor-level start-up bench starts every dynamic node at 0 V and
       requires the outputs at the spacer and AO high after reset.
     - Built for the first block. The start-up bench (benches/start_up.sp)
       releases a stage of fa_1 and hs_1 from RESET with every dynamic node
       at 0 V. The block's port table (reference manual, Routed block)
       requires ACK low and the operands at the spacer while RESET is high,
       and the block simulation starts from RESET under that rule. The block
       of the plan takes the same rule (``library:block:adder``).
   * - 9
     - With one gencell per transistor and no shared diffusion, fa_1 was
       estimated at about 28 um wide and cmp42_1 at about 56 um. A tap outside
       the cell reaches about 14.8 um, so a cell wider than about 29 um cannot
       be tapped from the row, and fa_1 would take about 5.7 times the kit's
       area.
     - Blocks cmp42_1 and degrades area.
     - Devices in a stack or a folded group share diffusion, with their
       gencell instances overlapped at the contacted pitch of 0.44 um and the
       gate contacts alternating between top and bottom. The p region may hold
       two rows of nfets, and no cell is wider than 29 um.
     - The template check limits every cell's width to 29 um (``width_max``
       in tcl/template.tcl), and its tests in tests/check.test try widths
       just past and just within the limit. The trees of fa_1 and the
       stack of hs_1 share diffusion, and both cells pass drc, lvs and
       abutment in ``signoff run``. fa_1 is drawn 25.30 um wide, in one
       nfet row, against the sketch's 9 um (rows 30, 32 and 40). A trial of
       the sketch's two nfet rows did not route on li1 and met1, so the
       width is on the pending list (``library:floorplan:fa_1_width``).
   * - 10
     - The plan put the tap's inverted implants at the y of the nwell edge and
       stopped every cell's implants at the cell edge. In the first
       ``signoff run``, the abutment check and the per-cell DRC failed nsdm.1,
       nsdm.2, psdm.1 and psdm.2 (0.38 um width and spacing) where a tap's
       implants met a neighbour's at a corner, at (0, 2.72), where the
       nwell edge then lay, and on the shared rail at y = 4.08.
     - Blocks every row with a tap.
     - Every cell's nsdm runs 0.19 um below its bottom edge and its psdm
       0.19 um above its top edge, so flipped rows share them. The tap inverts
       its implants only between bands of that depth at its edges, and keeps
       them 0.38 um back from the nwell edge (``implant_overhang`` and
       ``tap_implant_gap`` in tcl/template.tcl).
     - The drc and abutment checks of
       ``signoff run signoff/omdcvs.toml``, and the template check in
       tests/check.test.

Second review
-------------

A second review of the plan raised the six cases below. They were found by
reading the plan and its specification, the requirements. Nothing was
simulated for them, because none of the parts that they concern is built yet.
Each case held for the plan as written. The rule that answers a case is now
the reason of its part's row on the pending list, and the part must follow
that rule when it is built.

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Take 0.5 ns per logic level, 0.6 ns for hs_1, 0.2 ns from precharge to
       AO, and operands valid at 0. AO1 falls at about 1.2 ns and AO3 at about
       2.1 ns, so AO2, which is EN of stage 1, rises again at about 2.3 ns
       whether or not the operands have returned to the spacer. A producer
       that treats AO as a four-phase acknowledge may withdraw them later, and
       stage 1 then adds the old operands a second time. The ports also have
       no characterised delay from which the block generator could pick the
       last pair, so a pair that comes 2 ns after the watched one has already
       been acknowledged by AO1. A prompt producer with no skew, as in the
       Icarus simulation, shows neither fault.
     - Breaks the block's results with a slow or skewed producer.
     - The block's port table names the operand pair that must arrive last
       and the longest time from AO falling to all operands at the spacer.
       Both are derived over the corners, and the block is simulated at those
       limits.
     - Built for the first block at tt_027C. Its port table names CIN as
       the pair that arrives last and gives the withdrawal time at tt_027C
       and ss_125C. The simulation at the port limits (block/tb_adder4.v,
       tests block-2.1 and block-2.2) skews the operands with one pair
       arriving together with CIN, passes with the withdrawal at the table's
       1.50 ns, and fails 10 ps later. A first version of the block, whose
       later operand bits entered the later stages directly, could keep no
       such rule with one acknowledge, so every operand now enters at stage 0.
       The ff corners are carried by row 25.
   * - 12
     - When the consumer stalls and the pipeline fills, stage k waits
       precharged with valid inputs, and EN rising starts both its logic and
       hs k. In fa the precharge has charged every internal node of the
       conducting tree down to the footer, and all of them must discharge. In
       hs_1 the nodes between the series devices gated by EN stayed low from
       the last evaluation. The logic is therefore slower than after an input
       edge, while hs_1 is hardly slower. The margin bench applies only an
       input edge with EN already high, so it can pass at 1.15 while a full
       pipeline lacks the margin and precharges stage k-1 too early.
     - Breaks the timing rule of the pipeline whenever it stalls.
     - The margin also holds, against the same limit, when valid inputs are
       applied during precharge and EN rising is the common edge, for every
       code and drive.
     - Built. benches/margin_enable.sp, row margin_enable_edge, every code
       with each pair watched in turn, at tt_027C and ss_125C.
   * - 13
     - In an empty folder the user calls ``omdcvs::cell fa -drive 2``,
       ``omdcvs::cell cmp42 -drive 1``, ``omdcvs::views omdcvs_fa_2`` and
       ``omdcvs::library -out lib/``, as the requirements do. At the last
       call only fa_2 has views, cmp42_1 has only its layout and CDL, and no
       other cell exists. The plan assembles the release from every cell's
       views and stops on a missing input view, so the last call fails
       instead of writing the library. CI does not show this, because make
       builds every cell and view before it calls ``omdcvs::library``.
     - Breaks the user's stated calls.
     - ``omdcvs::library`` writes the release from the user's own calls in an
       empty folder, and generates every missing cell and view first. A test
       runs exactly those calls.
     - Built. make runs the user's four calls of examples/library.tcl in
       the empty folder build/release, and ``omdcvs::library`` draws and
       characterises every missing cell before it writes the release.
       tests/library.test inspects what the calls wrote. Its case
       library-1.1, that every call succeeds, is a listed miss while fa_2
       and cmp42_1 are not drawn (``library:test:library-1.1``).
   * - 14
     - The plan requires the guarding path to be as deep as the logic. Each
       of the two adder levels of cmp42_1 has four series devices, but its
       guard is dbuf_1, two devices deep (A and the footer), followed by hs_1
       with four. With one adder level as 1.0, hs_1 designed for 1.15 and
       dbuf_1 at about 0.6, the guard takes about 1.75 against logic of 2.0,
       where 2.3 is needed. The margin row of cmp42_1 cannot run before
       dbuf_1 is drawn in step 8, long after hs_1 is fixed and routed.
       Slowing hs_1 to about 1.7 instead would slow every stage, and could
       let the shortened hs fault pass the margin of fa_1.
     - Breaks the timing rule in every stage of cmp42 cells.
     - The guarding path of cmp42_1 is as deep as its logic. Its first guard
       level gets always-on series nfets that make it four devices deep, and
       that path is simulated at schematic level before hs_1 is fixed. This
       changes the fix of row 2.
     - Not built yet. The rule is carried by ``library:guard:cmp42``.
   * - 15
     - The noise bench pulses each tree input during Enable, when every input
       is at the spacer. Every SUM path of fa has three data devices in series
       and every COUT path has two, so with one input pulsed another device
       of each path is off, and even a full-swing pulse cannot discharge the
       node. The same holds for ha_1 and cmp42_1. The row therefore passes at
       any pulse height and with any keeper. It also reads only the output,
       while the requirement concerns the dynamic node.
     - Breaks the noise requirement, because its row cannot fail.
     - For each path, the other inputs are high and the last input is low,
       and the pulse goes on that last input. The limit holds on the dynamic
       node as well as on the output.
     - Built. benches/noise.sp, rows noise_node and noise_output, with the
       pulse on the last input of each path and the limit on the node and
       the output.
   * - 16
     - The two-core column of the architecture, section Build time, already
       sums to 60 min (2, 20, 5, 25 and 8) with no slack, and its
       characterisation is low. Per corner, three fa cells at 730 transients
       of 0.22 s take 482 s, ha_1 at 530 takes 117 s, and cmp42_1 at 2,200
       of 0.5 s takes 1,100 s, about 1,700 s together. Two corners on two
       cores then take about 28.3 min. One deck per input pin gives these
       cells 37 decks per corner (7 for each fa, 5 for ha_1 and 11 for
       cmp42_1), and their 9 s of model loading add about 5.6 min. The step
       takes about 34 min instead of 20, and the column about 74 min. If the
       730 transients cover all three fa cells together, the step still takes
       about 28.5 min and the column about 68.5 min. The 160 transients and 3
       decks of dbuf_1 add about 1 min more at the fa rate, and the tcltest
       files and the Icarus simulation are not counted. Row 5 put the total
       at about 66 min. The overrun shows only once cmp42_1 is built.
     - Blocks every landing once cmp42_1 is built, because CI must end within
       60 min.
     - The two-core budget must fit within 60 min with slack. Grids of 3 by 3
       and one deck per cell and corner are costed, and ``make test`` is
       timed on two cores, before cmp42_1 is drawn. The 4 by 4 grid and the
       decks per input pin of row 5's fix are recosted with them.
     - Partly built. benches/budget/two_core.sh timed ``make test`` of the
       first group on two cores (405 s at f0f9559), and ``make budget``
       projects the first release from measured times per transient and the
       counts of every planned cell (reference manual, Build time). With the
       10 ps step fa_1 takes about 0.4 s a transient. The 3 by 3 grid with
       one deck per stage of a cell and corner projects to 2814 s, over the
       45 min of the plan, and to 2273 s with cmp42_1's side states cut to
       complete codes, which must come with cmp42_1
       (``library:timing:cmp42_side_states``). The 4 by 4 grid does not fit
       even with the cut (3024 s). The block flow is the plan's estimate.

Found while placing the nwell edge
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The plan shares diffusion in a stack by overlapping gencell devices at
       the contacted pitch of 0.44 um with the gate contacts alternating.
       gencell draws each gate contact pad 0.33 um wide and 0.275 um from the
       gate, so at that pitch a pad lies 0.20 um from the neighbouring gate's
       poly end cap. Magic's DRC of a four-high stack drawn so reported
       poly.2 (0.21 um).
     - Blocks every evaluate tree.
     - Stacked devices place their gate contacts 0.36 um from the gate
       (gencell's ``gate_to_polycont``), which clears poly.2 at 0.44 um. The
       taller contact bands are part of the vertical budget from which the
       nwell edge was placed at 2.91 um.
     - tests/floorplan.test draws the slice of the reference manual, section
       Choice of the nwell edge, and holds it clean in Magic's DRC with the
       template's nwell edge and failing with the edge 0.02 um lower. The
       trees of fa_1 are drawn at L = 0.17 um and a pitch of 0.46 um with
       their gate contacts well above the diffusion (row 30), where the
       contacts clear poly.2 without the longer distance.

Schematic probe of fa_1 and hs_1
--------------------------------

fa_1 and hs_1 were run at schematic level as the plan draws them, with a
stated wiring capacitance and loads of 5 fF, at all five corners. The runs
found the four faults below. Their figures come from those schematic runs
and will move once the cells are drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A keeper of L = 0.5 um, which a tt estimate suggests, held a
       four-deep stack of 0.42 um nfets at 0.82 V at ss 125 C, and hs_1
       never fired at ss -40 C. The PDK's ss model gives a short
       pfet_01v8_hvt more current than tt, and between L = 0.4 um and
       0.55 um its current is not monotonic in L.
     - Breaks the keeper requirement and stops every stage at the slow
       corners.
     - The keeper bench sets the keeper's L at all five corners, and no L
       between 0.4 um and 0.6 um is used.
     - Built. benches/keeper.sp, row keeper_node, every path of fa_1 and
       both paths of hs_1, whose inner rail HB the deck holds at 0 V by a
       source on the flattened net. At the five corners, in ``signoff sim
       signoff/omdcvs-corners.toml keeper`` with the deck of 3894868, hs_1's node, the
       worst, settled at 0.025 to 0.068 of VDD and fa_1's at 0.009 to
       0.038, so both keepers at L = 1.09 um lose to their trees.
   * - 19
     - The ratio of hs_1's delay to fa_1's was lowest at the ff corners
       (1.21 at ff_125C and ff_n40C) and highest at ss_125C (1.44), against
       1.30 at tt_027C. The two corners of CI never show the binding case.
     - Hides the binding margin from CI.
     - hs_1 is sized against ff_125C and ff_n40C, and ``make corners`` is
       run after every change to the sizing of a logic cell or of hs_1.
     - Built. ``make corners`` runs the margin rows at all five corners at
       the rated load (on fe9697e the least ratio from the input edge was
       1.35 at ff_n40C), and the fault hs_always_on_nfet_removed fails only
       at ff_125C.
   * - 20
     - With the hs_1 stack as wide as the fa_1 tree the ratio was 1.06. One
       more NOR stage alone does not give 1.15.
     - Breaks the margin requirement.
     - The sizing table keeps the hs_1 stack weaker than the tree, narrower
       or with L = 0.20 um, and the reference manual records the reasoning
       with the sizing.
     - Built for drive 1. hs_1's stack is 0.42 um wide against the trees'
       0.64 um (reference manual, Sizing of the central cells), and the
       margin rows hold at all five corners at the rated load. The other
       drives wait for their cells (``library:cell:omdcvs_fa_2``,
       ``library:cell:omdcvs_fa_4``).
   * - 21
     - Row 12 expected the enable edge to slow the logic more than hs_1. For
       an hs_1 stack gated by EN the opposite held: hs_1 slowed by 13 to
       20 %, fa_1 by 4 to 11 %. Which run binds depends on where I sits in
       the stack (I at the top: 1.21 against 1.32; I next to the footer:
       1.20 against 1.35).
     - Would leave the binding run unchecked if only one run were kept.
     - Both margin runs stay, and the reasoning of row 12 is corrected.
     - Built for fa_1 against hs_1. benches/margin_input.sp and
       benches/margin_enable.sp, rows margin_input_edge and
       margin_enable_edge, at all five corners with ``make corners``. At
       the rated load, with EN rising over 0.4 ns, the input edge binds at
       every corner, with a least ratio of 1.35 at ff_n40C against 1.48 at
       tt_027C from the enable edge (on fe9697e).

Review of the changed plan
--------------------------

The sections of the plan changed by rows 10 to 21 were reviewed again,
against the requirements and the plan alone, and eight more faults were
found. Row 29 was run with the PDK's models before its fix was written.

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A grid of the characterisation chosen at build time from measured
       speed comes out 4 by 4 on the machine that committed lib/ and 3 by 3
       on a slower CI runner, so the rebuilt Liberty and specify delays
       differ from the committed ones.
     - Fails the rebuilt check on any machine of another speed.
     - The grid and the deck split are a choice committed in tcl/, made
       once from a measured two-core run. The projection of the build time
       is only reported.
     - Built. The grid and the decks are committed in tcl/characterise.tcl,
       chosen from the projection of row 16, and the rebuilt check of
       ``signoff run`` compares the committed Liberty files with rebuilt
       ones.
   * - 23
     - From the plan's own estimates, generation, the block, ``signoff run``
       and the faults take about 40 min on two cores whatever the grid, and
       the cheapest grid adds about 18 min, so 45 min cannot be reached on
       estimates alone.
     - Blocks every landing once the first release is built.
     - The projection covers the whole ``make test``, the sign-off step is
       measured on the first group, and the transient count is cut next,
       starting with cmp42_1, which takes about 60 % of the transient time.
     - Partly built. ``make budget`` projects every step of ``make test``,
       with the sign-off step scaled from its measured checks, and compares
       a cut of cmp42_1's side states to complete codes, which the last
       projection needs (``library:timing:cmp42_side_states``).
   * - 24
     - The test of the user's calls makes ``omdcvs::library`` generate every
       cell and view a second time inside CI, which adds about 18 to 36 min.
     - Breaks the CI time limit.
     - CI builds the library once, by the user's sequence of calls, and the
       test inspects that build. ``omdcvs::views`` and ``omdcvs::library``
       run their decks in a bounded parallel pool.
     - Built. CI runs the user's sequence once, in build/release, and
       tests/library.test reads calls.log and the release. The decks of
       every cell and corner of a command share one pool as large as the
       processor count.
   * - 25
     - The time in which the producer must withdraw its operands scales
       with the stage delay and is shortest at ff, 0.60 to 0.75 of its tt
       value. CI characterises no ff corner, so a limit derived at tt or ss
       lets stage 1 add old operands a second time at ff.
     - Breaks the block's results at the ff corners.
     - The limit is taken from the ff Liberty that ``make corners`` writes
       and names its corner, and the block simulation also runs with the ff
       delays.
     - Built. The port table reads the Liberty files of all five corners
       and names ff_125C as the withdrawal's binding corner (0.90 ns against
       1.23 ns at tt_027C). The block simulation runs each figure with the
       models of its binding corner (tests block-2.1, block-2.7), and a
       producer 20 ps late fails at ff_125C. A producer 10 ps late passes
       there, because the table rounds to 10 ps (block-2.2, a listed miss).
   * - 26
     - A consumer that lowers ACK as soon as the result is valid precharges
       the last stage before its hs_1 fires, whose margin is about 14 ps at
       ff_n40C. AO of the last hs_1 then never falls, stage N-1 never
       precharges, and the consumer receives the same result twice.
     - Breaks the block's results with a prompt consumer.
     - The port table gives ACK a least delay after the last result rail is
       valid and a least low time, and the simulation's consumer
       acknowledges at that limit.
     - Built for the first block in the models' simulation; at transistor
       level the ACK figures fail at ss_n40C. The port table gives
       the ACK delay (0.39 ns, bound at ss_125C) and the ACK low time
       (1.07 ns, bound at ss_n40C). The simulation at the port limits
       (block/tb_adder4.v, tests block-2.1 and block-2.8) passes with its
       consumer at those figures at their binding corners, and a consumer
       that drops ACK 20 ps sooner fails at ss_125C. One 10 ps sooner passes
       there, because the table rounds to 10 ps (block-2.3, a listed miss).
   * - 27
     - Guarded by hs_1 alone, dbuf_1 must take at most about 1.05 adder
       levels (hs_1 at 1.21 over 1.15). As the first guard level of cmp42_1
       it must take at least 2.3 - 1.21 = 1.09 adder levels. One cell cannot
       be both.
     - Blocks every stage of cmp42 cells.
     - A guard cell of its own, omdcvs_gbuf_1, a dual-rail buffer level
       four devices deep that feeds only hs_1, sized so that gbuf_1 and
       hs_1 together take at least 1.15 times the logic delay of cmp42_1 at
       every corner. This changes the fix of rows 2 and 14.
     - Not built yet. The cell (``library:cell:omdcvs_gbuf_1``), its
       schematic run (``library:guard:cmp42``) and the margin bench of
       cmp42_1, which comes with the cell (``library:cell:omdcvs_cmp42_1``).
   * - 28
     - Even with the pulse on the last device of a conducting path (row 15),
       a noise pulse of 0.4 V moved a node without its keeper by less than
       1 %, so the row could not fail at that height. At 0.8 V the node
       without its keeper fell to 0 V at ff_125C and the intact node to 73 %
       of VDD.
     - Breaks the noise requirement, because its row cannot fail.
     - The pulse height is stated from a run in which the node without its
       keeper fails the row and the intact node passes at every corner.
     - Partly built. benches/noise.sp with a pulse of 0.75 V, stated from
       runs of the intact fa_1 and of fa_1 with its keepers off (the layout
       of the fault keeper_gate_disconnected) at tt_027C and ss_125C. At the
       further corners no height separates the two
       (``library:bench:noise_height``, reference manual, Benches).
   * - 29
     - A pfet_01v8_hvt of W = 0.42 um with L between 0.5 um and 0.6 um stops
       ngspice on the ss model's parameter check (Pclm not positive), so
       every ss run of a cell with such a keeper aborts. The rule of row 18
       still allowed L = 0.6 um.
     - Stops every simulation of the cell at ss.
     - Every keeper has L of at least 0.65 um.
     - The sizing check's keeper rule (``keeper_l_min`` in
       tcl/sizing.tcl), with the cases table-keeper-short and
       table-keeper-minimum in tests/check.test. The keepers of fa_1 and
       hs_1 have L = 1.09 um. The keeper bench (benches/keeper.sp) runs fa_1
       and hs_1 at tt_027C and ss_125C in CI and at all five corners with
       ``make corners``.

Found while drawing fa_1 and hs_1
---------------------------------

The first layouts of the central cells found four more faults, by
Magic's DRC of the generated cells, by routing runs and by the logic
check.

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The routing pitch of the cell's tracks is 0.46 um, and the contacted
       pitch of the device generator at L = 0.15 um is 0.44 um, so contacts
       of a stack fall between routing columns. With the gate contacts of
       the trees alternating just above and below the diffusion, every
       contact of a strip was shut in on li1 by its neighbours' pads, and
       fa_1 could not be routed.
     - Blocks every DCVSL cell.
     - Every device has L = 0.17 um, or 1.09 um for keepers, so that its
       contacts lie on the 0.23 um columns. The gate contacts of a stack
       stand on tracks 7 and 9 in turn, high above the diffusion, and each
       contact can leave its strip on li1 below them.
     - The drawn checks of ``signoff run`` on fa_1 and hs_1, and the
       placement tests in tests/place.test.
   * - 31
     - Neighbours of different widths that share a contact overlap their
       generators' contacts in part, which Magic refuses between subcells,
       and the wider diffusion runs past the narrower gate's end cap
       (poly.4). An hvt keeper sharing a contact with a precharge pfet puts
       its hvt marker 0.1 um from that pfet's gate, under the 0.36 um of
       hvtp.4.
     - Blocks every DCVSL gate.
     - Neighbours share a contact only where their widths and thresholds
       agree. Otherwise each keeps its contact and the diffusion runs on
       between them, and a keeper stands at least 1.38 um from another
       pfet. The two keepers of a gate stand together.
     - The drawn checks of ``signoff run``, and tests place-2.1 and
       place-2.2 in tests/place.test.
   * - 32
     - fa_1, drawn with one nfet row, routing channels and the keeper's
       spacing, is 27.60 um wide, three times the sketch's 9 um. cmp42_1
       has two adder levels, and at this density it would be about 50 um
       wide, over the 29 um that a tap outside the cell reaches.
     - Blocks cmp42_1 and degrades area.
     - Redrawn with L = 0.15 um, breaks of three columns and each node's
       devices side by side, fa_1 is 25.30 um wide and hs_1 8.28 um. The
       two nfet rows of the sketch were tried first and did not route on
       li1 and met1 (row 40). The placer's estimate of cmp42_1 is 50.14 um.
     - ``library:floorplan:fa_1_width`` and ``library:cell:omdcvs_cmp42_1``
       carry the limit, and test place-6.1 the estimate.
   * - 33
     - The carry tree of eight nfets shared its inner nodes between COUT and
       COUT_N and reached COUT through A and B, or through CIN and one of A
       and B with the other rail of B. With A and CIN high and B still at
       the spacer, COUT stayed low, where the function of the architecture
       rises. The logic check of ``signoff run`` found three such steps.
     - Breaks the cell's function.
     - Each carry rail has a tree of its own rails, A over B or CIN and B
       over CIN, ten nfets in all, three devices deep with the footer.
     - The logic check of ``signoff run`` at tt_027C and ss_125C, and the
       fault fa_rails_swapped, which it catches.

Found while characterising
--------------------------

The first characterisation of inv_1, fa_1 and hs_1 found two more faults
in its own method, by the arcs check of ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Leakage was first taken at the end of a transient. With EN high and
       A, B and CIN just risen, NSN had shared its charge with the XOR
       tree, and its keeper of L = 1.09 um was still restoring it 2 ns
       later: 74 nW against the 0.14 nW that the state leaks. Solved at
       DC instead, the state with EN high and every input low settled with
       a node half way and gave 13 uW, because a node that only its keeper
       holds may settle either way.
     - Breaks the leakage of the Liberty files.
     - A state in which a rail's function is true, or EN is low, is solved
       at DC. A state in which a node holds only by its keeper is reached
       by a transient from precharge, with nothing moving.
     - The arcs check of ``signoff run``, leakage items of fa_1 and hs_1.
   * - 35
     - With EN falling 0.8 ns after hs_1's held input rose, AO at ss_125C
       had not yet fallen, so the precharge arc measured nothing and the
       build stopped on the missing figure.
     - Breaks the characterisation at the slow corner.
     - The measured edge comes 2.1 ns after the held inputs, with 3.5 ns
       to settle.
     - The strict reading of every figure, and the arcs check at ss_125C.

Found by measurements of the landed library
-------------------------------------------

Measurements of the first landed library found the faults below, each by
a bench or script written apart from the project's. Rows 36, 38 and 41
came from runs of the extracted cells and the routed block at all five
corners, row 37 from a run of random mutants over the topology of fa_1,
which found one fault that every bench row passed, row 39 from a
comparison of the characteriser with a second bench on the PDK's own
inverter and NAND, and row 40 from a split of fa_1's width by cause. The
numbers follow the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The margin bench loads fa_1's rails with 6 fF. With 12 fF, which a
       sum rail of the first block exceeds before routing, fa_1 slowed from
       339 to 429 ps at tt_027C while hs_1 stayed at 450 ps, and the margin
       from the input edge fell to 1.05 at tt_027C and 0.96 at ff_n40C in
       an independent run on the cells drawn at L = 0.17 um.
     - Leaves the margin of a loaded stage unguarded.
     - Every output rail of a dynamic cell is rated for a load, 10 fF at
       drive 1, written as max_capacitance in the Liberty files, and every
       input has a max_transition. fa_1's output pull-up has a second pfet
       finger on each rail, chosen by the schematic study of ``make
       rated``. The margin benches run every guarded fa_1 at the rated
       load with its last pair copied from the slowest rail at that load,
       and hs_1 fed from the fastest rail at the lightest load. The block's
       generator writes every net's load and picks each watched pair by
       its delay at its load, and ``make loads`` checks the routed block's
       parasitics with OpenSTA. 45 nets of the first block stay over their
       limits, most of them rails that carry an fa_1 buffer until dbuf_1
       replaces it.
     - The rows margin_input_edge and margin_enable_edge at all five
       corners in ``make corners`` (reference manual, All five corners),
       tests characterise-15.1 to 15.12 and loads-1.1 to loads-5.7, and the
       rows ``library:block:load:*`` on the pending list.
   * - 37
     - With the keeper of NS gated by SUM_N instead of SUM, the keeper is
       off once SUM_N has evaluated. With the code held and EN high, one
       input of a path of NS at 0.4 V pulled NS below half of VDD within
       0.28 us at ss_125C and 1.96 us at tt_027C and on to 0 V, and SUM
       rose beside SUM_N. The retention and noise benches disturb a path
       while neither rail of its pair has evaluated, and the hold bench
       returns the inputs to the spacer, so no bench held a node beside an
       evaluated rail with the operands present.
     - Leaves a broken keeper unseen. The intact cell keeps its nodes
       above 0.987 of VDD in that case.
     - The hold_present bench holds each of the 8 codes with EN high once
       the pairs have evaluated, and puts the missing input of each path
       of the node that did not evaluate that is one device short at
       0.4 V for 1 ms, 36 windows in all.
     - The row hold_present_node at tt_027C and ss_125C, and the fault
       keeper_gated_by_other_rail, which it catches.
   * - 38
     - hs_1 with one always-on nfet of its stack removed passed every row at
       tt_027C and ss_125C and failed the margin only at the ff corners, in
       an independent run on the cells drawn at L = 0.17 um.
     - Leaves a faster hs_1 unseen where CI does not run.
     - The fault is planted as hs_always_on_nfet_removed, a fault of
       signoff/omdcvs-corners.toml, and ``make corners`` runs it at all
       five corners. With the margin benches at the rated load, in
       ``signoff sim`` runs of a copy of the project with the patch
       applied, the faulted cell keeps 1.164 from the input edge at
       tt_027C, 1.246 at ss_125C and 1.213 at ss_n40C, and fails at
       ff_125C with 1.146. At ff_n40C it keeps 1.151, and the enable edge,
       which EN's slow transition of 0.4 ns evens out, holds at every
       corner. The catch is by 0.004.
     - The faults check of ``signoff run signoff/omdcvs-corners.toml``
       through margin_input_edge.
   * - 39
     - The characteriser took an input's capacitance with EN high and every
       other input low, a state in which a data input of fa_1 switches
       nothing, so the Miller charge of the devices that it turns was
       missing (a NAND of the PDK's devices draws 1.50 fF on A with B low
       and 2.14 fF with B high). A plain largest step of 10 ps sampled every
       edge 10 ps apart, because ngspice's default chgtol never shortened a
       step, and made the fastest transitions up to 2.8 % slow. The deck
       also connected the cell in the port order of the topology, so a
       netlist with its ports in another order stopped the run on a
       missing figure.
     - The tables stay within signoff's tolerances, which pass all three,
       but the pin capacitances read low and every block load taken from
       them is light.
     - Capacitance is the greatest charge of a pin's own edges over the
       side states of the search, each of which switches an output. The
       decks set chgtol 1e-16 and trtol 1 and lift the step limit until
       0.4 ns before the measured edge. The deck reads the ports from the
       netlist's .subckt line and stops on a missing or extra one.
     - characterise-11.1 to 13.1, benches/hand/time_step.tcl at the
       fastest grid point, and the hand check of inv_1 at that point
       against a second simulation at 0.1 ps.
   * - 40
     - The placer's grid was taken to force L = 0.17 um and drew one nfet
       row with 42 % of the pfet row empty, so fa_1 was 27.60 um wide
       against the sketch's 9 um, with 48 fF of wiring.
     - Blocks cmp42_1 and degrades area, delay and energy.
     - The generator is told the contact distance that puts each contact
       on a column, so every device but the keepers has L = 0.15 um.
       Breaks are three columns, and each node's inverter, footer finger
       and hold stand side by side under their pfets. A trial of fa_1 in
       two nfet rows, 16.56 um wide with a cut density of 11 nets, left
       at least 128 crowded places on li1 and met1 after every pass of
       the router's four settings, so the cells stay in one row, fa_1 at
       25.30 um and hs_1 at 8.28 um.
     - Tests place-2.3, place-2.4 and place-5.1 to place-5.4, the width
       measurement of ``make width``, and ``library:floorplan:fa_1_width``.
   * - 41
     - The routed first block ran at 72 % of the throughput of the same
       netlist with ideal wires (3.53 against 2.55 ns a set at tt_027C) in
       an independent transistor-level run, below the plan's 80 %.
     - Degrades the throughput of every routed block.
     - None in the plan itself. The redraw lowered fa_1's wiring from 48 fF
       to 44 fF, and the second pull-up finger speeds every rail at its
       load. The throughput was not measured again.
     - Nothing in the project's flow runs the routed block at transistor
       level.


Found while redrawing fa_1 and hs_1
-----------------------------------

The redraw at L = 0.15 um found two more faults, by the drc, faults and
routed checks of ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The poly column that joins an nfet's gate to the pfet's above it
       was drawn 0.17 um wide whatever the devices' L. Over gates of
       L = 0.15 um it ran 0.01 um past each gate's edge where it met the
       diffusion, and Magic's DRC found 136 poly.4 errors in fa_1 and 50
       in hs_1.
     - Blocks every cell with shared gate columns.
     - The column is drawn at the least L of 0.15 um. A first fix drew it
       as wide as the shortest L of its devices, which made a keeper that
       stands alone in its column, as in the layout of the fault
       keeper_gate_disconnected, draw a column 1.09 um wide. It reached
       the gate contact of the hold nfet beside it and joined SUM_N and
       COUT_N to VPWR, which DRC cannot see and the extraction of the
       faults check found.
     - The drc and abutment checks of ``signoff run``, and the faults
       check on keeper_gate_disconnected.
   * - 44
     - Magic writes no cut layer into a cell's abstract, so the block's
       router could drop its own mcon on a pin's li1 0.23 um from one of
       the cell's mcons. After the redraw it did so at four fa_1 cells of
       the block, and the routed check found mcon.2 (12 errors in Magic's
       rules, 6 in the KLayout deck).
     - Blocks the routed block.
     - Every mcon of a cell away from its rails is an obstruction of layer
       mcon in the cell's abstract.
     - The routed check of ``signoff run`` and tests lef-1.1 to lef-1.5.

Found at the further corners
----------------------------

The first run of ``make corners`` found one more fault, by the arcs check
of ``signoff run signoff/omdcvs-corners.toml``.

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The characteriser solved a leakage state at DC whenever some rail's
       function was true. With EN and the first rail of each pair high,
       the complementary nodes are held by their keepers alone, and at
       ff_125C the DC solution left them low: 212 nW in the Liberty file
       against 307 nW in signoff's run. A state held by a keeper was read
       2 ns after the edge, and at ss_n40C, where fa_1 leaks 43 pW, it read
       -16 pW while the node still settled.
     - Breaks the leakage of the Liberty files at the further corners.
     - A state with EN high in which some rail's function is false is
       reached by a transient of 200 us from precharge, and the current is
       averaged over its second half. At ss_n40C the first fix, 2 us, read
       154 pW where the cell settles to 50.7 pW, because a keeper restores
       a shared node only over tens of microseconds at -40 C.
     - The arcs check of ``signoff run signoff/omdcvs-corners.toml``, and
       tests characterise-14.1 and characterise-14.2.

