omdcvs reference manual
=======================

omdcvs generates a SKY130 standard-cell library of dual-rail DCVSL domino cells and the handshake cell that times each stage of a self-timed pipeline, following the pipeline of the thesis "An ALU Design using a Novel Asynchronous Pipeline Architecture" (sections 2.1.2, 2.1.3 and 3.2). The package runs inside Magic. Every transistor is a ``magic::gencell`` instance of a sky130_fd_pr device, placed and wired on li1 and met1 by Tcl procedures, and the CDL of each cell is written from the same sizing table and topology that the layout generator reads.

The cells drawn so far are the full adder omdcvs_fa_1 and the handshake cell omdcvs_hs_1, which every stage needs, and omdcvs_inv_1, omdcvs_tap and omdcvs_fill, which fixed the template that every cell is drawn on.

Template
--------

Every row cell is drawn on one template, whose numbers are kept in tcl/template.tcl. The layout generator and the project's template check both read them from there.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - omdcvs_site, 0.46 um by 4.08 um, CLASS CORE, SYMMETRY Y
   * - horizontal tracks
     - 12 at a pitch of 0.34 um, the first at y = 0.17 um
   * - vertical li1 columns
     - pitch 0.46 um, the first at x = 0.23 um
   * - rails
     - VGND and VPWR on met1, 0.48 um wide, centred on y = 0 and y = 4.08 um, with a 0.34 um li1 rail and one mcon a site under each
   * - signal pins
     - li1, 0.17 um square, centred on a crossing of the track grid
   * - nwell
     - from y = 2.91 um to 0.19 um above the top edge, and 0.19 um past each side
   * - implants
     - nsdm from 0.19 um below the bottom edge up to y = 2.91 um, psdm from there to 0.19 um above the top edge
   * - cell width
     - a whole number of sites, at most 29 um
   * - keep-outs
     - diffusion at least 0.135 um inside every edge of the cell

Flipped rows share their rails, and the well and implants that run 0.19 um past the edges overlap the same layers of the neighbouring row. The tracks file gives li1 the column and track pitches of the template and the layers above li1 the pitches of the PDK's technology LEF (sky130_fd_sc_hd__nom.tlef), which the rows use for routing. The rows do not abut sky130_fd_sc_hd, because the heights differ.

The tap cell inverts the implants, with psdm over its p tie and nsdm over its n tie. It keeps bands of the ordinary implants 0.19 um deep at its top and bottom edges and stands its inverted implants 0.38 um back from the nwell edge. Where a tap's implants met a neighbour's at a single point, the PDK's nsdm and psdm width and spacing rules failed at that corner, so this spacing is part of the template (tap_implant_gap).

The width limit comes from the latch-up rule. Cells have no well ties of their own, and a tap outside the cell reaches about 14.8 um, so no diffusion may lie farther than that from the cell's sides.

Choice of the nwell edge
~~~~~~~~~~~~~~~~~~~~~~~~

The nwell edge is at y = 2.91 um. It was chosen once, from floorplan sketches of fa_1 and cmp42_1 and a probe layout of a DCVSL gate slice, before any DCVSL cell was drawn, and it does not move for one cell.

The sketches count the devices of the DCVSL cells that the architecture describes. Each output pair is one DCVSL gate with two precharge pfets, two hvt keepers, two output inverters, two hold nfets and one footer. The sum pair uses a shared XOR3 tree of ten nfets and the carry pair a shared majority tree of eight.

.. list-table:: Device counts of the sketches
   :header-rows: 1

   * - cell
     - DCVSL gates
     - tree nfets
     - other nfets
     - pfets
     - estimated width
   * - fa_1
     - 2
     - 18
     - 10
     - 12
     - about 9 um (20 sites)
   * - cmp42_1
     - 4
     - 36
     - 20
     - 24
     - about 17 um (37 sites)

The sketches put the nfets in two rows. The lower row holds the evaluate trees, whose stacks share diffusion at the contacted pitch of 0.44 um with their gate contacts alternating below and above the diffusion. The upper row holds the nfets whose gates are also the gates of pfets (output inverter, hold nfet with keeper, footer with precharge pfet), so each such gate runs up as one poly column to a single contact in the band between the upper row and the pfets. With 0.44 um per tree device and about 0.6 um per poly column, fa_1 comes to about 9 um and cmp42_1 to about 17 um. In one row, the 56 nfets of cmp42_1 alone would need about 27 um, which leaves no room under the 29 um limit. The sketch counts devices and pitches only. A routing trial of fa_1 in two nfet rows did not complete on li1 and met1, and the cells are drawn in one nfet row (Two nfet rows, under Drawing from a placement).

gencell draws a gate contact pad 0.33 um wide, 0.275 um from the gate by default. At the 0.44 um pitch such a pad lies 0.20 um from its neighbour's poly end cap, under the 0.21 um of poly.2, so the trees place their gate contacts 0.36 um from the gate (gencell's gate_to_polycont). The vertical budget follows from that geometry and the PDK's spacing rules.

.. list-table:: Vertical budget with the nwell edge at 2.91 um
   :header-rows: 1

   * - y (um)
     - what lies there
   * - 0 to 0.17
     - VGND li1 rail
   * - 0.34 to 0.51
     - tree gate contacts below the trees (li1)
   * - 0.79 to 1.21
     - tree diffusion, W = 0.42 um
   * - 1.41 to 1.74
     - tree gate contacts above the trees (poly pads)
   * - 2.08 to 2.50
     - upper nfet row, W = 0.42 um, its poly end cap 0.21 um clear of those pads
   * - 2.50 to 3.09
     - the shared gate contact band, with the contact 0.19 um from the ndiff and 0.235 um from the pdiff
   * - 3.09 to 3.72
     - pfet diffusion, W up to 0.63 um, 0.18 um inside the nwell
   * - 3.91 to 4.08
     - VPWR li1 rail, 0.17 um clear of the pfet drain li1

tests/cases/floorplan.tcl draws that slice: a four-high stack of tree nfets with alternating contacts, and three nfets under three pfets of W = 0.63 um on shared gates. With the nwell edge at 2.91 um the slice is clean in Magic's DRC, which tests/floorplan.test runs in every ``make test``, and with the edge 0.02 um lower it is not. The same slice between two taps also passed the drc and abutment checks of ``signoff`` (the PDK's KLayout deck and Magic's full rules) in a separate configuration of that one probe cell. A lower edge therefore breaks the rules, and a higher one only narrows the pfets, which at 0.63 um already need two fingers for an output stage of the kit's drive-1 strength.

Devices
-------

.. list-table::
   :header-rows: 1

   * - role
     - device
   * - evaluate tree, footer, hold nfet, output pull-down
     - sky130_fd_pr__nfet_01v8
   * - precharge, output pull-up
     - sky130_fd_pr__pfet_01v8
   * - keeper
     - sky130_fd_pr__pfet_01v8_hvt

Every L is at least 0.15 um and every W at least 0.42 um. No cell draws the standard-cell marker (81/4), because a narrower gate under it extracts as special_nfet_01v8, which Netgen does not match to nfet_01v8. The sizing table, tcl/sizing.tcl, gives the model, W, L and nf of every device of every cell at every drive, and W is per finger.

gencell raises a W below the device's minimum with only a message. The generator therefore reads the parameters of each placed instance back and stops with an error that names the device when W, L or nf differ from the table. The gencell devices draw no well of their own, because the template draws the nwell.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - devices
     - width (um)
     - area (um²)
   * - omdcvs_fa_1
     - dual-rail full adder
     - 48
     - 27.14
     - 110.73
   * - omdcvs_hs_1
     - handshake cell, AO = !RESET & !(EN & (I | I_N))
     - 14
     - 8.28
     - 33.78
   * - omdcvs_inv_1
     - Y = !A
     - 2
     - 1.38
     - 5.63
   * - omdcvs_tap
     - ties VPB to VPWR and VNB to VGND
     - 0
     - 0.92
     - 3.75
   * - omdcvs_fill
     - filler
     - 0
     - 0.46
     - 1.88

The areas are those of ``signoff run signoff/omdcvs.toml``, recorded in doc/results/signoff.txt. omdcvs_inv_1 is as wide as sky130_fd_sc_hd__inv_1 (1.38 um by 2.72 um, 3.75 um²) and 1.5 times its area, which is the ratio of the heights. omdcvs_fa_1 takes 5.5 times the area of sky130_fd_sc_hd__fa_1 (7.36 um by 2.72 um, 20.02 um²), for 48 devices against the kit cell's 28 and a static circuit. Its width by cause and the trial of a denser floorplan are under Drawing from a placement, and the comparison of delay and energy with the kit cell is under Comparison with the kit's full adder.

.. list-table:: Ports of omdcvs_inv_1
   :header-rows: 1

   * - port
     - direction
     - layer
     - position (um)
   * - A
     - input
     - li1
     - 0.69, 1.87
   * - Y
     - output
     - li1
     - 1.15, 1.87
   * - VPWR
     - supply
     - met1
     - rail at y = 4.08
   * - VGND
     - ground
     - met1
     - rail at y = 0
   * - VPB
     - nwell
     - nwell
     -
   * - VNB
     - substrate
     - pwell
     -

omdcvs_inv_1 has an nfet of W = 0.42 um and a pfet of W = 0.63 um, both with L = 0.15 um. The pfet is the widest that the p region takes with its gate contact below the diffusion, and the nfet keeps the kit's ratio of about 1.5 between the two. The output is jogged on li1 to the column right of the drains, so that the gate contacts keep their spacing.

DCVSL cells
~~~~~~~~~~~

Each output pair of a DCVSL cell is one gate with two dynamic nodes. Each node has a precharge pfet (gate EN), an hvt keeper whose gate is the node's own output, a hold nfet from the node to the top of the footer with the same gate, and an output inverter. The two evaluate trees of a gate stand on one footer, drawn as two fingers, each under one of the precharge pfets. The output of a gate rises only while EN is high and falls only when EN falls. The dynamic nodes carry labels of their own names in the top cell, so that a bench can probe them in a faulted layout.

omdcvs_fa_1 has a sum gate and a carry gate. The sum pair shares one XOR3 tree of ten nfets (A, B and CIN levels, with CIN next to the footer). Each carry rail has a majority tree of five nfets of its own rails, A over B or CIN and B over CIN, so that it rises as soon as two of its inputs have, whatever the third. SUM = A ^ B ^ CIN and COUT is the majority of A, B and CIN, each rail gated by EN as the architecture gives. An earlier carry tree of eight nfets that shared nodes between the two rails waited for B even when A and CIN had decided the carry; the logic check found it (design review, row 33).

.. list-table:: Ports of omdcvs_fa_1
   :header-rows: 1

   * - port
     - direction
     - function
   * - A, A_N, B, B_N, CIN, CIN_N
     - input
     - dual-rail operands, both low at the spacer
   * - EN
     - input
     - precharge while low, evaluate while high
   * - SUM, SUM_N
     - output
     - dual-rail sum
   * - COUT, COUT_N
     - output
     - dual-rail carry
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails on met1, wells

.. list-table:: Dynamic nodes
   :header-rows: 1

   * - cell
     - node
     - falls when
   * - omdcvs_fa_1
     - NS, NSN
     - SUM, SUM_N is asserted
   * - omdcvs_fa_1
     - NC, NCN
     - COUT, COUT_N is asserted
   * - omdcvs_hs_1
     - NH
     - EN is high and I or I_N is high

omdcvs_hs_1 has one dynamic node, NH, precharged by EN. Its completion stack is two always-on nfets with their gates tied to VPWR, then I and I_N in parallel, then the footer with gate EN, so that it is four devices deep like the deepest path of fa_1. NH drives an inverter, HB, and AO is the NOR of HB and RESET. AO falls a delay after I or I_N rises while EN is high, and stays low until EN falls. RESET high forces AO low.

.. list-table:: Ports of omdcvs_hs_1
   :header-rows: 1

   * - port
     - direction
     - function
   * - I, I_N
     - input
     - the rails of the pair that the cell watches
   * - EN
     - input
     - the stage's enable
   * - RESET
     - input
     - forces AO low while high
   * - AO
     - output
     - acknowledge, the enable of the stage before
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails on met1, wells

Sizing of the central cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - devices
     - model
     - W (um)
     - L (um)
   * - evaluate trees of fa_1, footer fingers
     - nfet_01v8
     - 0.64
     - 0.15
   * - hold nfets, inverter nfets, all nfets of hs_1
     - nfet_01v8
     - 0.42
     - 0.15
   * - precharge pfets
     - pfet_01v8
     - 0.42
     - 0.15
   * - inverter pfets (two on each rail of fa_1), NOR pfets of hs_1
     - pfet_01v8
     - 0.63
     - 0.15
   * - keepers
     - pfet_01v8_hvt
     - 0.42
     - 1.09

Each output inverter of fa_1 has two pull-up pfets of 0.63 um side by side on one output contact, VPn and VPnB, because the pfet row holds no wider diffusion. The section below gives the reason for the second. Every device has one finger and the PDK's least L of 0.15 um, except the keepers. The PDK's device generator puts a contact at least 0.145 um from the edge of its gate, and the placer tells it the larger distance that brings the contact onto a routing column (``gate_to_diffcont``), 0.155 um at L = 0.15 um. The contacts of a device therefore lie one column (0.23 um) either side of its gate, and devices that share a contact stand 0.46 um apart. The keepers keep the L of 1.09 um that was first chosen for the contact grid, at least the 0.65 um that the sizing check requires of every keeper, until the keeper bench at all five corners sets it. At 1.09 um the keeper bench puts the node at 0.028 of VDD at ss_125C, against a limit of 0.20. A keeper's contacts lie three columns from its gate at any L from 0.65 um to 1.09 um. The cells were first drawn at L = 0.17 um, in the belief that the generator's contact grid forced it. At L = 0.15 um the cells leak more, fa_1 0.82 nW against 0.15 nW at tt_027C and 14.4 nW against 5.0 nW at ss_125C in the committed Liberty files.

The margin of the handshake comes from the widths. The completion stack of hs_1 is 0.42 um wide against the 0.64 um of the trees, and hs_1 adds the NOR after its inverter. The order of its stack was chosen from three that a schematic study compared at all five corners, with the earlier carry tree of eight nfets: I next to NH under always-on devices gated by EN, the EN-gated devices above I, and the always-on devices above I with their gates tied to VPWR. The first order fell under the margin's limit of 1.15 at ff_n40C when A, then next to the footer in the carry tree, arrived last, and the second kept the least headroom in the enable-edge run. With the present carry tree the binding path is the sum's, with CIN arriving last, and the worst ratio is 1.42 at ff_n40C in the study on c4b4c21. ``make sizing`` reruns the study on the present schematics, and doc/results/sizing.txt holds its figures per corner. It simulates the schematics that the CDL emitter writes, with 5 fF on every output and 1 fF on every internal node, so its delays are rough and the margin after extraction is the margin bench's to show. The extracted wiring of fa_1 is 47 fF in all (the pex check in doc/results/signoff.txt), far more than the study's allowance.

Margin at the rated load
~~~~~~~~~~~~~~~~~~~~~~~~

Every output rail of a dynamic cell is rated for a load, which the Liberty files give as its max_capacitance. At drive 1 the rated load is 10 fF, what a stage of the block puts on a rail: one input of a logic cell (fa_1's B_N, 6.8 fF in lib/omdcvs__tt_027C.lib, is the largest), hs_1's I (1.15 fF) and about 2 fF of wire. A cell of drive N is rated for N times as much, and a rail that must carry more is the job of a stronger drive. fa_1's logic delay grows with the load on its rails while hs_1's delay does not, so the margin must hold at the rated load.

Every input pin has a max_transition. An input that takes a rail (the pairs of fa_1 and hs_1) is rated at each corner for the slowest transition of either edge that a rail of drive 1 gives at its rated load there, rounded up to 10 ps with at least 5 % to spare, so that a rail within its load is within its inputs' limit. The falling edge, at precharge, is the slower, because only the pull-up has a second finger. The characteriser stops the build where a rail at its rated load is slower than its corner's figure. EN, RESET and inv_1's A are rated for 0.4 ns, the top of the slew grid. hs_1's AO and inv_1's Y, which are not rails, are rated for the load at which their slowest transition reaches 0.4 ns at that corner, at most the 18 fF at the top of the load grid.

.. list-table:: Pin limits of the Liberty files (lib/ and lib/corners on 1063934)
   :header-rows: 1

   * - pin
     - limit
     - tt_027C
     - ss_125C
     - ff_125C
     - ff_n40C
     - ss_n40C
   * - SUM, SUM_N, COUT, COUT_N of fa_1
     - max_capacitance (fF)
     - 10
     - 10
     - 10
     - 10
     - 10
   * - AO of hs_1
     - max_capacitance (fF)
     - 12.8
     - 9.2
     - 18.0
     - 17.2
     - 6.4
   * - Y of inv_1
     - max_capacitance (fF)
     - 18.0
     - 18.0
     - 18.0
     - 18.0
     - 16.7
   * - A to CIN_N of fa_1, I and I_N of hs_1
     - max_transition (ns)
     - 0.15
     - 0.25
     - 0.14
     - 0.11
     - 0.20
   * - EN, RESET, A of inv_1
     - max_transition (ns)
     - 0.4
     - 0.4
     - 0.4
     - 0.4
     - 0.4

fa_1 was sized for the rated load by a schematic study, ``make rated``, which runs benches/sizing/rated.py on the schematics and benches of the sizing study and writes doc/results/rated_load.txt. Every rail of the guarded fa_1 carries the rated load. In the input-edge run the guarded fa_1's last pair copies, through a voltage source, the rail of a driving fa_1 at the rated load, the rail that rose slowest in a slew run at the same corner. hs_1 watches the rail of a driving fa_1 that carries only hs_1's pin and 0.35 fF of wire, the lightest load the block gives it, on the rail that rose fastest at that load. Each delay runs from the 50 % point of its own input. In the enable-edge run the inputs are steady long before EN rises, so they come from ramps as in the sizing study. Each candidate edits the emitted schematic inside the study only. The run below was made before the second pull-up finger was drawn, so its candidate a is the fa_1 of that time, and ``make rated`` now takes the finger out to reach it.

.. list-table:: Candidates at the rated load, worst ratio over the five corners (run on fa7c597)
   :header-rows: 1

   * - candidate
     - change
     - input edge
     - enable edge
     - hs_1 from EN at tt_027C
     - added devices
   * - a
     - today's cells
     - 0.980 (ss_n40C)
     - 1.136 (ff_n40C)
     - 286 ps
     - none
   * - b1
     - second pfet finger of W 0.63 um on each VP of fa_1
     - 1.362 (ff_n40C)
     - 1.525 (ff_n40C)
     - 286 ps
     - 4 pfets
   * - b2
     - b1, and each VN of fa_1 at W 0.64 um
     - 1.331 (ff_n40C)
     - 1.488 (ff_n40C)
     - 286 ps
     - 4 pfets
   * - c1
     - MA1, MA2, MI and MIN of hs_1 at L 0.18 um
     - 1.004 (ss_n40C)
     - 1.193 (ff_n40C)
     - 305 ps
     - none
   * - c2
     - MA1, MA2, MI and MIN of hs_1 at L 0.20 um
     - 1.006 (ss_n40C)
     - 1.214 (ff_n40C)
     - 309 ps
     - none
   * - c3
     - a third always-on nfet in hs_1's stack
     - 1.144 (ss_n40C)
     - 1.323 (ff_n40C)
     - 337 ps
     - 1 nfet
   * - d1
     - b1 and c1
     - 1.407 (ss_n40C)
     - 1.602 (ff_n40C)
     - 305 ps
     - 4 pfets
   * - d2
     - b1 and c3
     - 1.597 (ff_n40C)
     - 1.777 (ff_n40C)
     - 337 ps
     - 4 pfets, 1 nfet

The fa_1 of the time fell under the margin's limit from the input edge at four corners and from the enable edge at ff_n40C. The worst code is 000 with CIN last at every corner for every candidate. Slowing hs_1 alone does not reach the limit. A longer L raises hs_1's delay by only 19 ps to 23 ps at tt_027C, and the third always-on nfet raises it by 51 ps and still leaves 1.144 at ss_n40C. Doubling fa_1's output pull-up holds the limit at every corner in both runs. It speeds the rail that the guarded fa_1 drives and also the rail that drives it, whose 20 % to 80 % rise at the rated load falls from 170 ps to 95 ps at tt_027C. Widening the pull-down as well makes the margin slightly worse, because the wider VN only loads the dynamic node and does not drive the rising rail.

Candidate b1 is drawn. A slower hs_1 would add its extra delay to the cycle of every stage of the pipeline, while the second finger costs fa_1 four pfets and 0.77 fF more gate on each dynamic node (W*L*Cox), adds nothing to fa_1's input pins or to hs_1, and widens fa_1 by four sites, from 25.30 um to 27.14 um (103.22 um² to 110.73 um²). No keeper fight changed by more than 1.7 % of VDD for any candidate in the study. The schematics carry no diffusion areas, and the study did not simulate the precharge of the heavier dynamic nodes or place the cell.

The margin benches (benches/margin_input.sp and benches/margin_enable.sp, written by ``tclsh benches/decks.tcl``) run the drawn cells after extraction in the same way. Every guarded fa_1 carries 10 fF on each rail. From the input edge, its last pair copies through a voltage source SUM_N of a driving fa_1 with the code 000 at the rated load, the rail that rose slowest in the study, and the earlier pairs are valid before it. The hs_1 watching that pair takes it from COUT_N of a driving fa_1 whose COUT and COUT_N carry hs_1's own pin and 0.35 fF of wire, and its AO drives an inv_1 over 0.35 fF of wire. One hs_1 watches a pair that is true and one a pair that is false. From the enable edge, every pair is valid during precharge and EN rises over 0.4 ns (20 % to 80 %), its max_transition. Each bench prints the ratio of the 24 cases of every code with each pair last or watched, and the rows margin_input_edge and margin_enable_edge take the least.

Charge sharing
~~~~~~~~~~~~~~

When the upper inputs of a path rise while its lowest device stays off, the dynamic node shares its charge with the inner nets of the tree, which the last evaluation left at 0 V. The retention bench raises the inputs of every path in this order, and the node falls below the 0.90 of VDD of retention_sharing at every corner (All five corners). The same sharing lowers the noise node, which fails at ff_125C. ``make sharing`` runs benches/sizing/sharing.py, a schematic study of the remedies on the framework of the sizing study, and writes doc/results/sharing.txt.

The study edits the emitted schematic of each candidate inside the study only, as ``make rated`` does. Every internal node of fa_1 carries its extracted wiring as one capacitor to ground, the sum of the net's coupling capacitors in build/extracted/omdcvs_fa_1.spice, which ``make hand`` wrote from the cells with the second pull-up finger. hs_1 keeps the sizing study's 1 fF on each internal node.

.. list-table:: Wiring of fa_1's internal nodes in the study (fF)
   :header-rows: 1

   * - NS, NSN
     - NC, NCN
     - SX0, SX1
     - SC0, SC1
     - CA, CB
     - CAN, CBN
     - FS, FC
   * - 2.98, 2.72
     - 3.36, 3.27
     - 0.80, 0.85
     - 1.17, 0.86
     - 0.67, 0.18
     - 0.73, 0.18
     - 2.39, 2.47

At each of the five corners the study runs, for each candidate, the retention bench's procedure on the 14 paths of fa_1 with the last input at 0.4 V for 1 ms, and the same with each path's inputs rising in the block's order of arrival. It runs the noise bench's procedure on the intact cell and on the cell with every keeper's gate tied to VPWR, at pulse heights of 0.70 V to 0.85 V, the sizing study's keeper fight, the delay runs of ``make rated`` at the rated load of 10 fF on each rail, and an energy run. The energy of a cycle is VDD times the charge that VPWR gives over one precharge and evaluate cycle, with each rail at 10 fF, and that the sources of the inputs and EN give while they are high, averaged over the 8 codes. On today's cells the study gives retention_sharing 0.851 of VDD at ss_125C and 0.876 at tt_027C, against 0.862 and 0.879 of the bench on the extracted cell, and a noise node of 0.780 at ff_125C against 0.792. The schematic reads low by up to 0.015, and its margin ratios lie 0.15 or more below the margin benches' (1.200 at ff_n40C against 1.35 from the input edge).

.. list-table:: Candidates, worst over the five corners (make sharing on bd3ec21)
   :header-rows: 1

   * - candidate
     - change
     - retention_sharing
     - noise node at 0.75 V
     - keeper fight
     - logic delay from the last pair, from EN
     - margin ratio
     - energy at tt_027C
     - added devices
   * - today
     - today's cells
     - 0.851 (ss_125C)
     - 0.780 (ff_125C)
     - 0.038
     - 364 ps, 334 ps
     - 1.200 (ff_n40C)
     - 195.3 fJ
     - none
   * - all8
     - a precharge pfet on each of SX0, SX1, SC0, SC1, CA, CB, CAN and CBN
     - 0.997 (ff_125C)
     - 0.797 (ff_125C)
     - 0.038
     - 421 ps, 380 ps
     - 1.062 (ss_n40C)
     - 243.4 fJ
     - 8 pfets
   * - upper6
     - precharge pfets on SX0, SX1, CA, CB, CAN and CBN
     - 0.985 (ff_125C)
     - 0.797 (ff_125C)
     - 0.038
     - 393 ps, 363 ps
     - 1.126 (ss_n40C)
     - 233.9 fJ
     - 6 pfets
   * - sx2
     - precharge pfets on SX0 and SX1
     - 0.916 (ss_125C)
     - 0.780 (ff_125C)
     - 0.038
     - 393 ps, 363 ps
     - 1.125 (ss_n40C)
     - 210.4 fJ
     - 2 pfets
   * - sx2c1
     - sx2, and MA1, MA2, MI and MIN of hs_1 at L 0.18 um
     - 0.916 (ss_125C)
     - 0.780 (ff_125C)
     - 0.038
     - 393 ps, 363 ps
     - 1.154 (ss_n40C)
     - 210.4 fJ
     - 2 pfets
   * - sx2c3
     - sx2, and a third always-on nfet in hs_1's stack
     - 0.916 (ss_125C)
     - 0.780 (ff_125C)
     - 0.038
     - 393 ps, 363 ps
     - 1.319 (ss_n40C)
     - 210.4 fJ
     - 2 pfets, 1 nfet in hs_1
   * - order
     - both trees B over A over CIN
     - 0.851 (ss_125C)
     - 0.780 (ff_125C)
     - 0.038
     - 364 ps, 334 ps
     - 1.200 (ff_n40C)
     - 195.3 fJ
     - none
   * - k065
     - keepers at L 0.65 um
     - 0.875 (ss_125C)
     - 0.842 (ff_125C)
     - 0.066
     - 361 ps, 330 ps
     - 1.226 (ss_n40C)
     - 189.5 fJ
     - none

Each precharge pfet is a pfet_01v8 of W 0.42 um and L 0.15 um from VPWR to its net with EN on its gate, so that the net starts each evaluation at VDD. A precharged net right under the node isolates it. When the input above rises, its nfet stays off until the net has given up charge to the nets below and fallen a threshold under VDD, so the node keeps its level. Precharging SX0 and SX1 lifts every sum path above the carry paths, and the worst path becomes NCN with A_N and B_N open, at 0.916 of VDD at ss_125C, which is the carry tree of today's cells. Precharging SC0 and SC1 as well changed no figure of retention_sharing and made the cell 28 ps slower at ss_125C (candidate sum4 in the run on 512e012). Precharging the carry tree's nets too lifts the worst node to 0.985 or more.

Every precharged net is discharged again by the path that evaluates, so the candidates cost delay and energy. SX0 and SX1 add 16 ps and 14 ps at tt_027C to fa_1's logic delay from the last pair and from EN, 29 ps to both at ss_125C, and 15.1 fJ (7.7 %) to the energy at tt_027C. Precharging the carry nets adds no delay to the worst case, which is the sum's, but 23.5 fJ more energy. In the study the slower fa_1 brings the margin ratio under its limit of 1.15 at tt_027C, ff_n40C and ss_n40C. A slower hs_1 restores it, by 1.154 at ss_n40C with its completion stack at L 0.18 um and by 1.319 with a third always-on nfet.

In stages 1 to 3 of the block the carry arrives first and the operands A and B within about 30 ps after it (Routed block). B is taken as the later, because its rail carries B_N, fa_1's heaviest pin. The present order, A over B over CIN, already puts the earliest input next to the footer, and the order that the arrival gives is B over A over CIN. The bench raises the inputs from the top of the tree down whatever they are, so the new order changes no figure of the bench. With the inputs rising in the block's order instead, the new order keeps the node at 0.979 of VDD or more, because every input below the missing one ties its nets to the footer, while today's cells fall to 0.873 at ss_125C. At stage 0 the producer presents CIN last, and both orders see the bench's case.

The keeper at L 0.65 um, the sizing rule's least, still loses to every path at every corner (0.066 of VDD at ff_125C against the limit of 0.20). It holds the noise node at 0.842 of VDD at ff_125C, but it cannot stop the sharing, which is over before the keeper acts, and leaves retention_sharing at 0.875.

.. list-table:: Noise thresholds of candidate sx2c1 (make sharing on bd3ec21)
   :header-rows: 1

   * - corner
     - intact node under 0.80 of VDD from
     - node without keepers under 0.80 of VDD from
     - heights from 0.75 V that tell the two apart
   * - tt_027C
     - 0.819 V
     - below 0.70 V
     - 0.75 V, 0.80 V
   * - ss_125C
     - 0.799 V
     - below 0.70 V
     - 0.75 V
   * - ff_125C
     - 0.738 V
     - below 0.70 V
     - none
   * - ff_n40C
     - 0.815 V
     - below 0.70 V
     - 0.75 V, 0.80 V
   * - ss_n40C
     - above 0.85 V
     - 0.766 V
     - 0.80 V, 0.85 V

The thresholds are interpolated between the heights of the run. With SX0 and SX1 precharged, a height from 0.75 V tells the intact node from the node without keepers at four corners, but no single height does at all of them, and at ff_125C none does, because the intact node falls under 0.80 of VDD from 0.738 V. The noise row at 0.75 V therefore still fails at ff_125C. Precharging more nets makes the node without keepers harder to upset, so that with upper6 it passes at 0.75 V at four corners and at ss_n40C up to 0.85 V.

Candidate sx2c1 is the recommended fix. It is the cheapest candidate that holds retention_sharing at every corner, by 0.916 of VDD at ss_125C, and keeps the margin ratio above 1.15 in the study, by 1.154 at ss_n40C. It adds two pfets to fa_1 and 1.03 fF of gate on EN, costs 29 ps of logic delay at ss_125C and 15.1 fJ a cycle at tt_027C, and slows hs_1 by about 19 ps at tt_027C (Margin at the rated load), whose width at L 0.18 um was not estimated. Each pfet stands on a gate column of its own, as the second pull-up finger does, so fa_1 grows by an estimated two sites (0.92 um), from 27.14 um to 28.06 um. The schematic's margin ratios lie about 0.15 below the margin benches', so the extracted cell with SX0 and SX1 precharged may hold the margin with hs_1 unchanged, and the margin benches on the drawn cell decide whether hs_1 changes. Neither candidate was drawn or extracted, and the study did not run the codes, hold, hold_present or start-up benches on them.

Comparison with the kit's full adder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make kit`` simulates omdcvs_fa_1 and sky130_fd_sc_hd__fa_1, each from the netlist that ``signoff extract`` writes, at tt_027C with every input edge a ramp of 0.1 ns (20 % to 80 %) and 6 fF on every output, and writes doc/results/kit.txt.

.. list-table:: omdcvs_fa_1 against sky130_fd_sc_hd__fa_1 (make kit on ab32c70)
   :header-rows: 1

   * - figure
     - omdcvs_fa_1
     - sky130_fd_sc_hd__fa_1
   * - area
     - 110.73 um² (27.14 um by 4.08 um)
     - 20.02 um² (7.36 um by 2.72 um)
   * - worst delay from an input edge
     - 0.230 ns
     - 0.624 ns
   * - worst delay from EN rising
     - 0.250 ns
     - none
   * - energy per operation
     - 249.4 fJ
     - 41.3 fJ
   * - of which from VPWR
     - 161.3 fJ
     - 26.3 fJ
   * - of which by the drivers of the inputs
     - 46.9 fJ
     - 15.0 fJ
   * - of which by the driver of EN
     - 41.2 fJ
     - none

The delay of omdcvs_fa_1 from an input edge is the worst over the 8 codes and over which pair arrives last, with EN high and the other pairs present, to the rail that rises. The delay from EN is the worst over the codes with the operands present while EN is low. The kit cell's delay is the worst over its 24 single-input transitions, both edges, to SUM and COUT. An operation of omdcvs_fa_1 is one precharge and evaluate cycle, averaged over the 8 codes, and an operation of the kit cell is a new code, averaged over all 64 ordered pairs of codes. Each input and EN is charged as a CMOS driver would be, VDD times the charge that its source sends into the cell while it is high, because an ideal source takes back at its falling edge the charge that a driver's pull-down would return to ground.

omdcvs_fa_1 is about 2.7 times as fast as the kit cell from its last input, because its outputs are precharged and only the evaluation remains, and it takes 5.5 times the area and 6.0 times the energy of an operation. Its energy is that of every DCVSL gate: each cycle precharges two dynamic nodes and one rail of each pair rises and falls whatever the code, and EN and the input rails carry 32.8 fF of gates and wiring. The second pull-up finger of each rail, drawn for the rated load, cut the delays from 0.275 ns and 0.292 ns in the run on 73751a0 and raised the energy from 237.4 fJ, mostly by the heavier dynamic nodes (14.0 fF against 11.3 fF in the hand count).

As a hand check, the capacitance of the nets that one cycle charges, from the extracted wiring and the model cards' gate and junction capacitance at zero bias, times VDD², comes to 247.9 fJ against the 249.4 fJ simulated. The close total comes partly from two errors of opposite sign: the nets that VPWR charges count 141.5 fJ against 161.3 fJ drawn from VPWR, which leaves out the current through the rail inverters and between each keeper and its tree while the edges pass, and EN with the input rails count 106.4 fJ against 88.1 fJ drawn by the drivers, a difference whose cause was not traced. The two delays of omdcvs_fa_1 agree with the tt_027C Liberty file within 4 %, at 0.233 ns and 0.242 ns.

Behavioural models
~~~~~~~~~~~~~~~~~~

tcl/verilog.tcl writes each cell's Verilog model from its topology. A dynamic cell lists its rails, each an expression that the rail's tree pulls down its node for, and the model keeps state as the circuit does: a rail rises while EN is high once its expression is true and holds until EN falls, even when the inputs return to the spacer. hs_1's internal rail HB rises on I or I_N, and AO = !(HB | RESET). Under monotonic inputs the models agree with the functions of the architecture. The logic check of ``signoff run`` drives every cell's extracted netlist through its input vectors with EN as the precharge and both rails of a pair high as illegal (``precharge`` and ``legal`` in signoff/omdcvs.toml), and compares the outputs with the model. The specify lines of each model give the delays of the tt_027C tables at the reference point, both edges where an arc has both and one where it has one, so that no delay is typed in. In Liberty, an output rail of a dynamic cell has the function EN and its expression, which holds under monotonic inputs. An internal rail such as HB is a latch group with clear ``!EN`` and preset ``EN & (I | I_N)``, and AO's function ``!(HB | RESET)`` reads it, so that AO stays low when I or I_N falls back while EN is high, as in the circuit. A combinational function of AO failed the logic check in that case.

Characterisation
~~~~~~~~~~~~~~~~

tcl/characterise.tcl characterises each cell with logic at each corner of the specification's limits file, from the netlist that ``signoff extract`` writes and with the PDK's combined models, so that the tables describe the very netlist that ``signoff`` simulates again. ``omdcvs::views`` and ``omdcvs::library`` run it for omdcvs_fa_1, omdcvs_hs_1 and omdcvs_inv_1 at tt_027C and ss_125C, and the release holds one Liberty library per corner (lib/omdcvs__tt_027C.lib, lib/omdcvs__ss_125C.lib), the Verilog models with their specify lines, and a datasheet of each cell in lib/datasheets.

Every transient moves one input while the others are held. A dynamic cell first precharges with every input low; EN rises at 1 ns, the held data inputs rise at 1.4 ns, and the measured edge comes at 3.5 ns, with 3.5 ns after it to settle, because hs_1 at ss_125C takes about a nanosecond from its input to AO. Data inputs rise only, EN has a rise arc into evaluation and a fall arc into precharge, and hs_1's RESET moves both ways. The arcs and their side states follow from the cell's rails and logic: a side state counts where the held inputs are legal and the moving edge switches the output. Each transient is run once at the reference point of the grid (0.1 ns, 6 fF), the slowest side state of each arc is kept, and only that one is swept over the grid.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - input transition (20 % to 80 %), ns
     - 0.02, 0.1, 0.4, driven as straight ramps
   * - output load, pF
     - 0.002, 0.006, 0.018, on every output at once
   * - delay and transition
     - 50 % of VDD, and 20 % to 80 % of VDD
   * - time step
     - at most 10 ps from 0.4 ns before the measured edge, with ``chgtol=1e-16`` and ``trtol=1``
   * - decks
     - one for the side-state search and one for the grid of each cell and corner
   * - ngspice runs at once
     - as many as the processors that ``nproc`` counts, one thread each, for every cell and corner of a command together

The energy of a transient is what VPWR supplies from 50 ps before the edge to the end of the window, less the current before the edge over the same time and the C·V² of every load that rises, shared among the outputs that the edge switches. Pin capacitance is the greatest charge that an input's own edge draws from its source, over VDD, among the transients of the side-state search, each of which switches an output. The charge is taken from 50 ps before the edge to the end of the window, so it holds the Miller charge of the devices that the edge turns while their drains move. A side state in which the pin switches nothing reads low: a test NAND of the PDK's devices (tests/cases/netlists/nand2.spice, case characterise-13.1) draws 1.50 fF on A with B low and 2.14 fF with B high at tt_027C. An earlier rule, with EN high and every other input low, gave the data inputs of fa_1 the first of these kinds of figure. Leakage is taken in three states: every input low, EN alone high, and EN high with the first rail of each pair. A state with EN high in which some rail's function is false leaves that rail's node held by its keeper alone, and such a node may settle either way at DC, so the state is reached by a transient of 200 us from precharge and the supply current is averaged over its second half. At -40 C a keeper restores a node that shared its charge with the tree only over tens of microseconds, against a leakage of tens of pA: in the state with the first rails high at ss_n40C, fa_1 read 154 pW after 2 us, 56.6 pW after 20 us and 50.7 pW after 200 us, which is the DC value of the same state. That transient runs under ngspice's default truncation control and takes a few seconds. The other states are solved at DC. An earlier rule solved the state with the first rails high at DC, where the complementary nodes may settle either way, and at ff_125C they settled low, 212 nW against the 307 nW of the cell as it is reached in operation. At ss_n40C a window of 2 ns after the edge read -16 pW, the node still settling, where the cell leaks 43 pW.

The deck connects the cell by the port names of the netlist's ``.subckt`` line, in its order, and a port that the netlist lacks or one that the cell does not have stops the build with its name. Every figure is printed by name and read by name, and a figure that is missing, printed twice or no number stops the build with the deck that printed it. The grid and the decks are fixed in tcl/characterise.tcl from the projection under Build time below.

The time step follows the edges. ngspice's default ``chgtol`` of 1e-14 C is larger than any charge in these cells, so its truncation-error control never shortens a step, and with a plain largest step of 10 ps every edge was sampled 10 ps apart. The 20 % and 80 % points of a fast output lie where the edge bends, and ``meas`` interpolates linearly between the samples, so the fastest transitions came out up to 2.8 % slow (inv_1's fall transition at 0.02 ns and 2 fF at tt_027C, 22.13 ps against 21.53 ps at a step of 0.1 ps). Each deck now sets ``chgtol=1e-16`` and ``trtol=1``, which shorten the steps along every edge to 1 ps to 2.5 ps for an inverter's output. Each transient runs in two parts: up to 0.4 ns before the measured edge ngspice's step limit is lifted (``set nostepsizelimit``, which lets a step grow to a fiftieth of the run), and from there on 10 ps bounds it. The split lies before the 0.3 ns window that the quiescent current is averaged over. The coarse settling pays for the finer edges, and the characterisation takes the same time as with a plain 10 ps step. Lifting the limit on ``resume`` depends on ngspice's own transient set-up and was run on ngspice 45 only.

``tclsh benches/hand/time_step.tcl CELL CORNER`` runs every side state at the fastest point of the grid (0.02 ns, 2 fF) with the largest step of 10 ps and with 5 ps, and prints the largest move of a delay and of a transition. In its run on 3d933c4 no transition moved by more than 0.27 % and no delay by more than 0.07 ps.

.. list-table:: Largest move when the largest step is halved at the fastest point, delay and transition (3d933c4)
   :header-rows: 1

   * - corner
     - inv_1
     - hs_1
     - fa_1
   * - tt_027C
     - 0.024 ps, 0.08 %
     - 0.056 ps, 0.11 %
     - 0.045 ps, 0.19 %
   * - ss_125C
     - 0.065 ps, 0.05 %
     - 0.063 ps, 0.27 %
     - 0.041 ps, 0.14 %

The same method agrees with runs at a plain 1 ps step within 0.61 % in every transition and 0.13 ps in every delay over the whole grid of the three cells at both corners. A study of other methods found that ``chgtol`` alone left 1.4 % in the transitions, ``trtol`` alone 0.7 ps in the delays, both options without the split cost 27 % more Newton iterations, and a fixed step of 2.5 ps after the split 2.2 times the time points.

Build time
^^^^^^^^^^

The grid and the split of the decks were chosen once, from a projection of the whole ``make test`` of the first release on two cores, which must stay within 45 minutes. ``benches/budget/two_core.sh``, run from the project's root on an otherwise idle machine, times each step of ``make test`` from a clean build on cores 0 and 1 and prints the times in the form that ``make budget`` reads, kept in doc/results/two_core.txt. ``make budget`` then times ngspice decks of inv_1, hs_1 and fa_1 at both corners, each run alone with one thread, and projects every step from those times and from the transient counts that the characteriser's own procedures give for each cell of the plan, into doc/results/budget.txt. The projection is a report and gates nothing, and no build picks its grid from a time that it measures.

.. list-table:: Measured times, median of three trials (doc/results/budget.txt, make budget on 3d933c4)
   :header-rows: 1

   * - cell
     - loading the models and netlist, tt_027C and ss_125C
     - time per transient, tt_027C and ss_125C
   * - omdcvs_inv_1
     - 8.38 s and 7.47 s
     - 0.049 s and 0.045 s
   * - omdcvs_hs_1
     - 7.18 s and 7.44 s
     - 0.165 s and 0.161 s
   * - omdcvs_fa_1
     - 7.96 s and 8.66 s
     - 0.543 s and 0.512 s

The two-core run of f0f9559 (doc/results/two_core.txt) took 190 s to build the release, 9 s for the project's checks, 83 s for the tcltest cases and 123 s for ``signoff run``, 405 s in all, while other simulations ran on the other cores. The same run of 4a119c0, with decks of 40 transients, took 409 s. The model of the projection gives 245 s for the characterisation of the f0f9559 run, against the 190 s of a step that also draws and extracts the cells, so it errs on the slow side.

The cells that are not drawn yet take their transient counts from their functions in the plan, and their time per transient from fa_1 (from inv_1 for inv_4 and buf_2) in proportion to their devices: 44 for fa_2 and fa_4, 34 for ha_1, 88 for cmp42_1, 14 for dbuf_1 and 18 for gbuf_1. Each arc counts as a transient of its own on the grid, which bounds the sweep from above. Drawing, extraction and the drawn checks of ``signoff run`` scale with the devices, abutment with the square of the number of cells, logic and arcs with the characterisation, and the faults with their number, seven against three. The block flow is the plan's estimate of 5 minutes, because nothing of it is measured yet. The benches are in the measured ``signoff run`` of the first group only.

.. list-table:: Projected make test of the first release on two cores, in seconds (make budget on 3d933c4)
   :header-rows: 1

   * - grid
     - decks
     - cmp42_1 side states
     - characterisation
     - make test
   * - 4 by 4
     - 40 transients each
     - all
     - 3593
     - 4810
   * - 4 by 4
     - one for each stage of a cell and corner
     - complete codes only
     - 2330
     - 3380
   * - 3 by 3
     - 40 transients each
     - all
     - 2592
     - 3676
   * - 3 by 3
     - one for each input pin
     - all
     - 2756
     - 3863
   * - 3 by 3
     - one for each stage of a cell and corner
     - all
     - 2112
     - 3133
   * - 3 by 3
     - one for each stage of a cell and corner
     - complete codes only
     - 1562
     - 2510

doc/results/budget.txt holds all twelve combinations. The largest grid that fits within 2700 s is 3 by 3, with one deck for each stage of a cell and corner, and tcl/characterise.tcl fixes both. The projection made on 4a119c0, when the machine measured faster (loading 4.6 s to 6.0 s), gave 2532 s for that choice with every side state of cmp42_1, and the one on f0f9559 gave 2814 s. The one on 3d933c4, with the time step that follows the edges, gives 3133 s, and fits only when cmp42_1's side states are cut to those in which every other pair holds a valid code, 224 a corner instead of 748, which gives 2510 s. That cut comes with cmp42_1, and signoff/pending carries it. A run of the same code a few minutes earlier measured fa_1's transients 13 % faster and projected 2300 s, so the times of this machine move by that much between runs. The projection still takes the times of ``signoff run`` from the two-core run of f0f9559, which had neither the bench of the hold with the operands present nor its fault, about 14 s and 40 s more on eight cores. One deck for each stage loads the models least often, but runs fewer decks side by side. Each run in a deck drops its vectors once it has printed its figures, without which a deck of 240 runs of fa_1 took 126 s against 106 s. The build of the release on eight cores (``make views``) took 4 min 18 s on 634a7d1, most of it in fa_1's two sweep decks of 237 transients, which ran for about 110 s each.

Hand checks
^^^^^^^^^^^

benches/hand/inv_1.sp simulates omdcvs_inv_1 once more at tt_027C in a deck of its own, at the grid's reference point, and ``ngspice -b benches/hand/inv_1.sp`` from the project's root prints the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty (tt_027C)
     - second simulation
   * - A rise to Y fall
     - 79.70 ps
     - 79.79 ps
   * - A fall to Y rise
     - 108.01 ps
     - 107.92 ps
   * - internal energy of Y rising
     - 6.10 fJ
     - 6.11 fJ (25.55 fJ from VPWR less 19.44 fJ for the load)

The second simulation takes a step of 1 ps against the characterisation's 10 ps. benches/hand/inv_1_fast.sp does the same at the fastest point of the grid (0.02 ns, 2 fF) with a fixed step of 0.1 ps, where the transitions are shortest.

.. list-table::
   :header-rows: 1

   * - figure at 0.02 ns and 2 fF, tt_027C
     - Liberty
     - second simulation
   * - A rise to Y fall, delay and transition
     - 29.01 ps, 21.58 ps
     - 28.99 ps, 21.53 ps
   * - A fall to Y rise, delay and transition
     - 41.47 ps, 40.79 ps
     - 41.44 ps, 40.78 ps

The energy also agrees with a C·V² estimate: the 6 fF load and the 0.49 fF of extracted wiring on Y take (6 + 0.49) fF × (1.8 V)² = 21.0 fJ, against the 25.55 fJ that VPWR supplies; the remainder is the drains' junctions and the current through both devices during the edge. A factor of 2 in either figure, or a swapped edge, would show.

Drawing from a placement
~~~~~~~~~~~~~~~~~~~~~~~~

The DCVSL cells are drawn from their topology, their sizing and a placement, all data in tcl/topology.tcl and tcl/sizing.tcl. The placement lists blocks from left to right. A stack block lays its nfets in strips of shared diffusion, found as the fewest trails that cover the block's devices (each device an edge between its drain and source nets), with their gate contacts high above the diffusion on tracks 7 and 9 in turn. A column block puts an nfet under a pfet on one gate, drawn as one poly column with its contact between the rows on tracks 5 and 7 in turn. Neighbours share a contact where their widths and thresholds agree, and otherwise keep their own contacts with the diffusion running on between them. A contact shared between unequal widths would put the wider diffusion, which ends 0.145 um past the contact's centre, 0.01 um from the narrower gate's end cap, under the 0.075 um of poly.4, so the 0.46 um pitch leaves no room for it. An hvt keeper stands at least six columns (1.38 um) from another pfet, because the hvt marker reaches 0.18 um past its gate and keeps 0.36 um from other pfet gates.

The wiring is routed on a grid of li1 and met1 with a node at every column (0.23 um) of every track (0.34 um), and an mcon may join the two layers at any node. The grid keeps the spacing rules as three conditions: no net takes a node beside another net's node on the same layer and track, no two mcons lie within one node of each other, and drawn geometry (contacts carried onto tracks 2 to 4 and 8 to 10, gate contacts, rails) keeps other nets a column away. The router connects each net's terminals in turn and negotiates the places where nets crowd each other, raising their cost pass by pass, and finishes by routing the last crowded nets again around the others in orders drawn from a fixed seed. tcl/place.tcl holds the router settings that it tries in turn, so every build draws the same cell. EN of fa_1 runs on a met1 trunk along track 10. Each signal pin is then placed on li1 of its routed net at a crossing of the track grid with no met1 over it or beside it, reached where needed by a short li1 stub, so that the block's router can drop its own mcon there. Where no such place exists the label goes on the net's li1 at a crossing all the same. The abstract gives all of a port's li1 as its pin and every other shape as it is, so the block's router can reach a pin wherever the cell's met1 leaves room. Shapes of one net that would stand closer than the spacing rule are joined.

The router ends with an error naming the net or the crowded places when a cell cannot be routed. fa_1 takes about 15 s to draw, most of it routing.

omdcvs_tap and omdcvs_fill have the ports VPWR, VGND, VPB and VNB. The tap has a p tie of 0.41 um by 0.47 um over the substrate and an n tie of 0.41 um by 0.35 um in the nwell, each with one contact and li1 to its rail. Each tie lies inside its inverted implant with the implant's 0.125 um enclosure. It is two sites wide, because a tie with its contact enclosure does not fit in one site with diffusion 0.135 um inside the sides. The filler draws the rails, the nwell and the implants.

Width by cause
~~~~~~~~~~~~~~

``omdcvs::width::measure`` takes a plan from ``omdcvs::place::plan`` and gives every column step of the cell, 0.23 um each, counted from its left edge, to one cause. A device's contacts lie as many columns either side of its gate as ``omdcvs::place::contact_columns`` gives for its L, and each device of the plan carries the index of its placement block, counted from 0 at the left, which tells a break inside a block from one between blocks.

.. list-table::
   :header-rows: 1

   * - cause
     - columns it takes
   * - contacted pitch
     - the column either side of each gate column, 0.46 um for a gate column however many devices share it
   * - long gates
     - the columns that a device with its contacts more than one column from its gate spans beyond the column either side of the gate, which are the keepers' columns
   * - bridges
     - the columns under a bridge of diffusion between two contacts of one net
   * - breaks inside a block
     - the columns from the last contact of one diffusion to the first contact of the next in one row, where the devices on either side belong to one block, which are the gap columns and the half contact column at each end that the contacted pitch leaves out
   * - breaks between blocks
     - the same where the devices on either side belong to different blocks
   * - edges
     - the columns before the first contact of either row and after the last, up to the width

A column that several causes explain goes to the one that comes first in the table. A keeper's column under a device of the other row whose contacts lie one column from its gate is therefore contacted pitch, a bridge under a keeper's long gate in the other row gives those columns to the long gate, and a column where one row holds diffusion and the other a gap goes to the diffusion. Where both rows leave a gap, the shorter gap gives the cause, because it is the one that sets the spacing, and of two gaps of one length the one inside a block does. Where the rows do not overlap, the gap runs from the last contact of one row to the first of the other. The measurement stops with an error when the causes do not add up to the plan's width, and with an error that names the fault when the plan lacks its width, shapes or contacts, a device lacks its row or block, a contact belongs to no device, two devices overlap in a row, or two gate columns stand one column apart.

``make width`` runs benches/width.tcl, which writes the split of fa_1 and hs_1 to doc/results/width.txt with the count of the columns that had a second cause.

.. list-table:: Width by cause (make width on 6c7db62)
   :header-rows: 1

   * - cause
     - fa_1
     - hs_1
   * - contacted pitch
     - 72 columns, 16.56 um
     - 18 columns, 4.14 um
   * - long gates
     - 16 columns, 3.68 um
     - 4 columns, 0.92 um
   * - bridges
     - 16 columns, 3.68 um
     - 4 columns, 0.92 um
   * - breaks inside a block
     - none
     - none
   * - breaks between blocks
     - 9 columns, 2.07 um
     - 6 columns, 1.38 um
   * - edges
     - 5 columns, 1.15 um
     - 4 columns, 0.92 um
   * - width
     - 118 columns, 27.14 um
     - 36 columns, 8.28 um

Neither cell has a break inside a block, because each stack block is one strip and the gaps between the nfets of a column block lie under the keepers' long gates. In fa_1 these are 8 columns, and a further 8 columns of bridges between nfets lie under the keepers and count as long gates.

Two nfet rows
~~~~~~~~~~~~~

The floorplan sketch (Choice of the nwell edge) puts a second row of nfets in the p region. Before any layout changed, a trial placed fa_1 in two nfet rows and ran the package's own router on li1 and met1 over it. tests/cases/two_row.tcl builds the floorplan for the router from the placer's own strips, contact distances, breaks and hvt clearance, and tests place-5.1 to place-5.4 keep it. The trial models the rows for the router only. It was not drawn, and no DRC was run on it.

.. list-table:: Floorplan of the trial
   :header-rows: 1

   * - row
     - diffusion from y (um)
     - contacts on tracks
     - gate contacts
     - devices, left to right
   * - lower nfet row
     - 0.785
     - 2 to 4
     - track 1, below the row
     - the XOR3 tree's strip, then the carry trees' strip
   * - upper nfet row
     - 1.895
     - 5 to 7
     - track 8, shared with the pfet above
     - VN1, F1, H1, H2, F2 and VN2 of the sum gate, then of the carry gate
   * - pfet row
     - 3.165
     - 9 and 10
     - track 8
     - VP1, P1, K1, K2, P2 and VP2 above them

Each row of gate contacts has one track, and pads 0.46 um apart break poly.2, so the gates of a row stand at least three columns apart. Neighbours in a tree share one contact, which lies one and two columns from their gates in turn. The pfets start at 3.165 um, so that the gate contacts on track 8 keep 0.19 um from the pdiff.

fa_1 so placed was 36 sites (16.56 um) wide, and the trial's routing runs below were made at that width. With the second pull-up finger of each rail, drawn since (Margin at the rated load), the same floorplan is 42 sites (19.32 um), and its routing was not run again. Its cut density, the most nets other than the rails with terminals on both sides of one cut between columns, is 11 in both. met1 has nine free tracks over the cell, 1 to 9, with EN's trunk on track 10. li1 has almost none, because contacts fill tracks 2 to 7, 9 and 10, and gate contacts stand on tracks 1 and 8 at every third column. Every net of the upper rows that reaches a tree or the VGND rail must also cross the lower row on met1. With the placer's four router settings, 40 to 100 passes each, no pass left fewer than 128 crowded places, and the last setting ended with 131.

A second floorplan kept the column blocks in one nfet row, as the placer draws them, and put each tree in two rows of its own between them, the first half of each strip low and the rest above it (``two_row::beside_plan``). It is 49 sites (22.54 um) wide with a cut density of 11. No pass of the four settings left fewer than 33 crowded places, and the last ended with 45. This run is not kept as a test, because it takes about 20 minutes.

Neither floorplan routes on li1 and met1 in the template's 12 tracks. fa_1 and hs_1 are therefore drawn in one nfet row, the densest floorplan that routes, with L = 0.15 um, breaks of three columns and each node's devices side by side. fa_1 was 25.30 um wide with one pull-up finger a rail and is 27.14 um (59 sites) with two, over the 14.72 um (32 sites) that cmp42_1 needs, and the width stays on the pending list as an unmet figure (``library:floorplan:fa_1_width``). A template with more tracks, or a router that joins both trees' devices of one input on one vertical poly, are the remedies left. The pfet of the output inverter was already the template's widest, 0.63 um, so the second finger is a device of its own beside the first, on a gate column of 0.46 um.

The placer's estimate of cmp42_1 places two fa_1 levels side by side, each with its own devices and nets (tests/cases/estimate/cmp42.tcl, test place-6.1). It comes to 117 sites (53.82 um) with the second pull-up finger (109 sites, 50.14 um, without it), over the 28.52 um (62 sites) between the block's taps and over the width limit of 29 um. cmp42_1 is not drawn at this density (``library:cell:omdcvs_cmp42_1``).

Package
-------

``package require omdcvs`` loads tcl/pkgIndex.tcl, which Magic finds through TCLLIBPATH (the Makefile sets it) or after ``make install``.

.. list-table::
   :header-rows: 1

   * - command
     - writes
   * - ``omdcvs::cell fa -drive 1 ?-out DIR?``
     - omdcvs_fa_1.mag with its gencell subcells, and omdcvs_fa_1.cdl
   * - ``omdcvs::cell hs -drive 1 ?-out DIR?``
     - omdcvs_hs_1.mag with its gencell subcells, and omdcvs_hs_1.cdl
   * - ``omdcvs::cell inv -drive 1 ?-out DIR?``
     - omdcvs_inv_1.mag with its gencell subcells, and omdcvs_inv_1.cdl
   * - ``omdcvs::cell tap ?-out DIR?``
     - omdcvs_tap.mag and omdcvs_tap.cdl
   * - ``omdcvs::cell fill ?-out DIR?``
     - omdcvs_fill.mag and omdcvs_fill.cdl
   * - ``omdcvs::views CELL ?-corners LIST? ?-config FILE? ?-out DIR?``
     - CELL.lef, CELL.v, CELL__CORNER.lib for each corner, and CELL.rst for a cell with logic
   * - ``omdcvs::library -out DIR ?-from DIR? ?-config FILE?``
     - the release in DIR: lef/omdcvs.lef, lef/omdcvs_site.lef, omdcvs.tracks, cdl/omdcvs.cdl, verilog/omdcvs.v, omdcvs__CORNER.lib for each corner, datasheets/CELL.rst and gds/CELL.gds

The folder is the current one unless ``-out`` names another, which is created if needed. An unknown cell, a drive that the cell does not have, an option that the command does not take or that is given twice, or an ``-out`` that is a file or cannot be created stops the command with an error that names it and the command. ``omdcvs::views`` and ``omdcvs::library`` take cells by their full names and list the release's cells in such an error. The layout is written into a staging folder and renamed into place, and the CDL is written to a temporary name and renamed, so a failing call leaves the files already in place untouched.

``omdcvs::views`` writes the views of a cell that ``omdcvs::cell`` has drawn in the same folder. It writes the abstract, extracts the cell with ``signoff extract`` in a run folder beside the layout, characterises it at each corner named in ``-corners`` (by default every corner of the configuration), and writes a Liberty library of the one cell per corner, its Verilog model and its datasheet. The views are the ones that ``make`` builds into the release, and the tests compare the tt_027C Liberty group and the abstract of omdcvs_inv_1 from the user's calls with those in lib/. A corner that the limits file does not hold, an empty ``-corners``, a missing layout or CDL, or a failing extraction stops the command with an error that names it. The abstract is written into the run folder, and the views are moved into the folder only once all of them are written, so a call that fails leaves the folder's own views as they were. Each Liberty file of one cell is a library named after the cell and corner (omdcvs_inv_1__tt_027C), so that a tool can read the files of several cells together. The model's specify lines come from the first corner named, and the model says which in a comment line above them.

Both commands take their corners from a signoff configuration, signoff/omdcvs.limits.toml unless ``-config`` names another, with the corners of the files that it includes first and the blocks of one corner's name added together. A ``-config`` that is no file, a corner without its process, vdd or temperature, two values of one key, or a file that includes itself stops the command. ``omdcvs::library -config signoff/omdcvs-corners.toml`` writes a release at all five corners.

``omdcvs::library`` assembles the release from the cells and views in the ``-from`` folder, by default the current one, which must exist. It first draws every cell of the release that the folder lacks and writes the views of every cell whose views are missing, older than its layout, short of a corner of the limits file, in a Liberty form that the package would not write as it stands, or whose model or datasheet comes from other corners than the limits file's, so a user's own sequence of calls ends with a complete library. A folder that holds every cell and view is only read, and one that lacks some and cannot be written stops the command with the names of the cells. The cells whose views are made together are characterised in one pool of ngspice runs. Every file's text and the GDS of every cell are made before the first file of the release is written, so a failure leaves the release folder as it was.

Both commands print a line for each cell and step, and the characteriser prints a line when each deck starts and ends, with its count of transients, and every 30 s the count that each running deck has finished, which ngspice appends to a file in the deck's folder after each transient. The release of the repository is this command's output, built by ``make views`` from the calls in examples/library.tcl.

.. code-block:: tcl

   omdcvs::cell fa -drive 2
   omdcvs::cell cmp42 -drive 1
   omdcvs::views omdcvs_fa_2 -corners {tt_027C ss_125C}
   omdcvs::library -out lib/

make runs these calls in an empty folder, build/release, each on its own as a user types them, writes the outcome of each into build/release/calls.log, and goes on after a call that fails. The first three fail today, because fa_2 and cmp42_1 are not drawn yet, so the library holds the five cells that exist. tests/library.test reads calls.log and the release that the calls wrote, and its case library-1.1, that every call succeeds, is a listed miss until fa_2 and cmp42_1 exist.

Session
~~~~~~~

Every command leaves the user's Magic session as it found it. It draws in internal units and snap, and when it returns, whether it succeeds or stops with an error, it restores the current folder, the units and snap, the loaded cell, the edit cell, the view, the box and the selection. The units are changed before the snap, because Magic prints a deprecation warning when a change of snap also changes the default units. Magic names the edit cell only by its definition, in the window caption, so where that definition has several instances below the loaded cell the command picks the one in whose coordinates the box reads as it did before. The selection is saved with ``select save`` and selected again by area on each layer and by instance name, so a selected label comes back together with the paint of its layer under the label. The PDK's device generator prints one diagnostic line for each device that it draws. The package's own lines all begin with the name of the command or namespace that prints them (``omdcvs::views:``).

The cells that a command writes stay loaded in the session, with their mask hints, so a GDS written from the session right after the call has the same layers as one written from the saved files.

Folders with spaces
~~~~~~~~~~~~~~~~~~~

Magic splits a file path at a space when it saves a cell, so the package hands Magic only bare names from inside the output folder and moves the files into place itself. An ``-out`` folder may therefore have spaces in its name. Each written cell's file path in the session names its output folder, and where that name has a space, a later ``save`` or ``writeall`` of the cell from Magic writes to a file named after the part of the path before the space. That is Magic's own behaviour, and saving under another name avoids it.

Mask hints
~~~~~~~~~~

The implant edges are drawn as the mask hints MASKHINTS_NSDM and MASKHINTS_PSDM, and the cells keep them in the string form that Magic itself writes. Magic 8.3.629 prints ``Mask-hint property number of values is not divisible by four.  Truncated.`` once for each box of such a hint when it loads a cell, although it reads every value back and the layout is complete. The smallest file that shows it is tests/cases/maskhints/string_form.mag, a single metal rectangle with one hint of two boxes. Magic reads the same hint without a message in the dimension form, but then crashes when it writes the cell to GDS, so that form cannot be used. tests/maskhints.test holds both behaviours, and its case that requires a silent load of every built cell is a listed miss in signoff/pending until Magic reads its own form without the message.

Build
-----

.. list-table::
   :header-rows: 1

   * - target
     - what it makes
   * - ``make`` or ``make views``
     - the release in build/release/lib, built by the calls of examples/library.tcl in the emptied folder build/release, which also holds the cells, their views and calls.log
   * - ``make cells``
     - the layouts and CDL alone, drawn again into build/release, which a planted fault uses
   * - ``make block``
     - the routed block in build/block: its netlist, the OpenROAD database, DEF, routed netlist, SPEF and log, and the GDS that Magic writes
   * - ``make netlist``
     - block/omdcvs_adder4.v from the Liberty files of the five corners in lib/
   * - ``make loads``
     - the load check of the routed block against every Liberty file in lib/
   * - ``make check``
     - the project's template, pin-grid and sizing checks on every built cell
   * - ``make test``
     - views, checks, the block, tcltest cases, the load check, ``signoff run`` and the pending list
   * - ``make release``
     - copies build/release/lib, without its GDS, into the committed lib/
   * - ``make ports``
     - the block's port figures from the Liberty files in lib/, into doc/results/ports.txt
   * - ``make hand``
     - the extracted netlists in build/extracted that the hand checks and the budget use
   * - ``make budget``
     - the projection of the build time of the first release, into doc/results/budget.txt
   * - ``make sizing``
     - the schematic sizing study of fa_1 and hs_1, into doc/results/sizing.txt
   * - ``make rated``
     - the sizing candidates of fa_1 and hs_1 at the rated load of fa_1's rails, into doc/results/rated_load.txt
   * - ``make sharing``
     - the charge sharing candidates of fa_1's trees on the schematic with the extracted wiring, into doc/results/sharing.txt
   * - ``make kit``
     - omdcvs_fa_1 against sky130_fd_sc_hd__fa_1 at tt_027C, area, delays, energy per operation with the drivers of the inputs and EN counted as CMOS gates, a hand check of the energy and a check of two delays against lib/omdcvs__tt_027C.lib, into doc/results/kit.txt. It simulates the netlist that ``FA_NETLIST`` names (build/extracted/omdcvs_fa_1.spice unless set, which ``make hand`` writes) and the kit cell's netlist from ``signoff extract``
   * - ``make width``
     - the placed width of fa_1 and hs_1 split by cause, into doc/results/width.txt
   * - ``make corners``
     - the release's cells at all five corners in build/corners, and ``signoff run signoff/omdcvs-corners.toml`` on them
   * - ``make corners_release``
     - copies the Liberty files of ff_125C, ff_n40C and ss_n40C and the datasheets of build/corners into lib/corners
   * - ``make install``
     - links tcl/ into a folder on Magic's auto_path

Verification
------------

``signoff run signoff/omdcvs.toml`` judges the library. For these cells it runs DRC (the PDK's KLayout deck and Magic's full rules, with each cell between taps), abutment of every pair in every flip, LVS against the emitted CDL, extraction, the LEF against the layout, originality against the PDK's cells, the logic of each cell's extracted netlist against its Verilog model and Liberty function, the Liberty files and their arcs against fresh ngspice runs, the committed views against rebuilt ones, the tap and filler benches as spec rows, and the faults. The project writes no runner or test for any of these.

signoff/omdcvs.toml includes signoff/omdcvs.limits.toml, the specification's locked file with the kind, the PDK and the corners. The project keeps an equal copy and never edits it, and the lock check of ``signoff run`` compares the two.

The project's own checks read the GDS that Magic writes from each built cell, the cell's .mag file and the sizing table.

.. list-table::
   :header-rows: 1

   * - check
     - what it holds
   * - template
     - the nwell, nsdm and psdm edges lie where the template puts them, the width is a whole number of sites and at most 29 um, the rails are met1 of the template's width across the cell, and every diffusion keeps its distance from the edges
   * - pin grid
     - every signal port has one pin on li1, centred on a crossing of the track grid
   * - sizing
     - every entry of the sizing table keeps the device rules and the model of its role, and every gencell instance of a built cell matches its entry

The tcltest files under tests/ hold the project's own checks and the package's behaviour in a user's Magic session. ``make unit`` runs them through tests/all.tcl, which prints the closing line ``N passed, N failed``. A case that fails for a known reason carries the constraint ``listedMiss`` and has a row in signoff/pending. It runs apart from the others, its failure is counted apart, and a listed miss that passes fails the run until it is taken off the list.

Tap and filler benches
~~~~~~~~~~~~~~~~~~~~~~

A tap and a filler have no logic, so a bench stands in for the logic check of each. Both benches ramp VPWR from 0 V to VDD in 1 ns with VGND at 0 V, leave VPB and VNB on 1 TΩ to ground, and report the charge drawn from VPWR divided by VDD.

.. list-table::
   :header-rows: 1

   * - spec row
     - limit
     - tt_027C
     - ss_125C
   * - tap_rail_capacitance
     - at least 0.30 fF
     - 0.429 fF
     - 0.429 fF
   * - fill_rail_capacitance
     - 0.04 fF to 0.15 fF
     - 0.077 fF
     - 0.077 fF

In the tap, the ties merge the nwell into VPWR and the substrate into VGND, so the junction between the nwell and the substrate lies between the rails. Without a tie it hangs on a floating node in series. In ``signoff sim`` runs on copies of the project with one tie removed, the figure fell to 0.220 fF without the n tie and to 0.159 fF without the p tie, and the limit of 0.30 fF lies between those and the intact 0.429 fF. Both copies are kept as the faults tap_without_n_tie and tap_without_p_tie, which must fail the row. Netgen does not judge a tap's ties in its own cell, so this row is the check that does.

The filler's figure is the load that it adds between the supplies, through the rails' coupling and the floating nwell and substrate. Its limits are half and twice the extracted value. A short between the rails would draw a current through the whole ramp and read far above the upper limit. No fault of the filler is planted yet.

The figures do not move between the corners, because the extracted netlist holds only capacitors for these cells. Each was compared with a calculation from the extracted netlist. The tap's netlist holds one capacitor of 0.42862 fF between VGND and VPWR, and the bench reports 0.42864 fF. The filler's netlist holds six capacitors among VPWR, VGND and its two floating well nodes. A nodal solution of that network for the two floating nodes gives 0.07702 fF between the rails, and the bench reports 0.07703 fF.

Benches of the dynamic cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches of fa_1 and hs_1 are ngspice decks written by ``tclsh benches/decks.tcl`` from the topology, so that their paths and codes follow the trees, and committed under benches/. ``signoff run`` runs each deck on the extracted netlists at tt_027C and ss_125C. Each deck prints one figure for each path, code or case, and ``tclsh benches/worst.tcl``, run by ``signoff`` after each deck, prints the worst of them under the row's figure. It fails where a figure is missing, printed twice or no number, or where fewer or more cases print than the deck runs. Inputs are driven as 100 ps ramps, and outputs and AO carry the datasheet's reference load of 6 fF, except in the margin benches, which run at the rated load as Margin at the rated load describes.

.. list-table:: Bench rows, from the run of ``signoff run signoff/omdcvs.toml`` in doc/results/signoff.txt
   :header-rows: 1

   * - row
     - what the bench does
     - limit
     - tt_027C
     - ss_125C
   * - codes_wrong_rail, codes_right_rail
     - fa_1 through all 8 codes in one run, each a precharge and evaluate cycle with A, B and CIN arriving 0.5 ns apart from the top of the trees down; the highest wrong rail over each cycle and the right rail before the inputs return to the spacer
     - wrong rail at most 0.10 VDD, right rail at least 0.90 VDD
     - 0.009 and 1.000
     - 0.014 and 1.000
   * - keeper_node
     - each of the 14 paths of fa_1 and the 2 of hs_1 alone, with EN high and the rails held at 0 V so that each keeper stays fully on, hs_1's inner rail HB by a source on its net; the node where the path and the keeper balance
     - at most 0.20 VDD
     - 0.046
     - 0.054
   * - retention_node, retention_sharing
     - each of the 16 paths of fa_1 and hs_1 evaluates once, precharges, then takes its inputs from the top down but the last, whose gate stays at 0.4 V for 1 ms; the lowest node over the hold, and over the whole disturbance
     - at least 0.90 VDD
     - 0.983 and 0.879
     - 0.946 and 0.862
   * - hold_output
     - fa_1 with both codes 111 and 000, and hs_1 watching CIN, evaluate and hold 1 ms with the inputs back at the spacer; the lowest evaluated rail, HB for hs_1
     - at least 0.90 VDD
     - 1.000
     - 1.000
   * - margin_input_edge
     - fa_1 at the rated load for each of the 8 codes and each pair arriving last from the slowest rail at the rated load, against hs_1 fed from the fastest rail at the lightest load; hs_1's delay to AO falling over fa_1's delay to its later rising rail, each from its own input's edge
     - at least 1.15
     - 1.388
     - 1.534
   * - margin_enable_edge
     - the same cells with every pair valid during precharge and EN rising over 0.4 ns as the common edge, for each code and watched pair
     - at least 1.15
     - 1.476
     - 1.572
   * - noise_node, noise_output
     - each of the 16 paths with its other inputs high, and a pulse of 0.75 V, flat for 500 ps, on its last input with EN high; the lowest node and the highest output
     - node at least 0.80 VDD, output at most 0.10 VDD
     - 0.918 and 0.001
     - 0.884 and 0.002
   * - start_up_outputs, start_up_ao
     - a stage of fa_1 and hs_1 with every dynamic node at 0 V, RESET high, EN low and the inputs at the spacer, 3 ns after RESET falls
     - outputs at most 0.10 VDD, AO at least 0.90 VDD
     - 0.000 and 1.000
     - 0.000 and 1.000

The limits have these reasons. A wrong rail below 10 % of VDD and a right rail above 90 % leave the next stage's trees and hs_1 a full noise margin. A keeper that holds a node above 20 % of VDD against a single path would slow or stop the evaluation. The retention, hold and hold_present rows ask for 90 % of VDD after the longest stall that the pipeline may see, a millisecond. The margin of 1.15 is the plan's, so that hs_1 never acknowledges before the logic it guards has evaluated. The noise row's 80 % on the node keeps the output inverter well below its switching point, and its 10 % on the output is the codes row's limit.

The retention bench reads the node over two windows. Over the hold, from 0.5 ns after the last input on, the keeper holds every node above 0.946 of VDD. Over the whole disturbance, when the upper inputs of a path rise, the node shares its charge with the tree's inner nets, which the first evaluation left at 0 V, and falls to 0.862 of VDD at ss_125C for about a nanosecond before the keeper restores it. That fails retention_sharing, which signoff/pending lists. The codes row shows the same sharing leaving the wrong rail below 0.014 of VDD.

hs_1's keeper takes its gate from the inner rail HB. The keeper deck holds HB at 0 V with a source on the node xhs.hb, the name that ngspice gives the cell's own net once it flattens the instance, so that the two are one node and no switch enters the cell. hs_1's node is the row's worst, because its stack of four nfets of 0.42 um is weaker than fa_1's trees. In ``signoff sim signoff/omdcvs-corners.toml keeper`` with the deck of 3894868, NH settled at 0.046 of VDD at tt_027C, 0.054 at ss_125C, 0.068 at ff_125C, 0.048 at ff_n40C and 0.025 at ss_n40C, so hs_1's keeper at L = 1.09 um loses to its completion tree at every corner.

The hold_present bench (benches/hold_present.sp) covers the hold phase with the operands still present, a case of normal operation that the retention and hold benches leave out. For each of the 8 codes, fa_1 evaluates with the code held and EN high. The node of each pair that did not evaluate then has only its keeper to hold it, and each path of that node that lacks exactly one literal of the code is disturbed in turn. That input rises to 0.4 V for 1 ms while its complementary rail stays high, and the bench prints the node's lowest level over the hold. The sum pair has three such paths for every code and the carry pair two for every code but 000 and 111, 36 windows in all. hs_1 has a single dynamic node and no complementary node, so it has no such case. The row hold_present_node asks for at least 0.90 of VDD. In the run of doc/results/signoff.txt the lowest node was 0.998 of VDD at tt_027C and 0.989 at ss_125C, at ss_125C on NSN with the code A, B, CIN and CIN_N at 0.4 V. On the cells drawn at L = 0.17 um, in ``signoff run signoff/omdcvs.toml --only spec -v -j 3`` on 230cbab, it was 0.997 and 0.987. The deck simulates 36 ms with a step of at most 1 us, and in that run ngspice took 14.0 s for it at tt_027C and 13.5 s at ss_125C, against 7.8 s and 9.4 s for the retention deck.

The noise pulse was chosen from runs of the noise bench on the intact fa_1 and on fa_1 with every keeper's gate tied to VPWR, the layout of the fault keeper_gate_disconnected. The pulse of 0.75 V is the one at which the node without its keeper fails the row and the intact node passes at both corners of CI. The table was run on the cells drawn at L = 0.17 um. At 0.75 V the redrawn intact cell gives 0.913 and 0.872, the bench rows above, and the faults check still catches the cell without its keepers.

.. list-table:: Lowest node of the noise bench against the pulse height (runs of ``signoff sim signoff/omdcvs.toml noise``)
   :header-rows: 1

   * - pulse
     - intact, tt_027C
     - intact, ss_125C
     - keepers off, tt_027C
     - keepers off, ss_125C
   * - 0.6 V
     - 0.939
     - 0.918
     - 0.867
     - 0.846
   * - 0.7 V
     - 0.939
     - 0.915
     - 0.786
     - 0.753
   * - 0.75 V
     - 0.909
     - 0.862
     - 0.688
     - 0.658
   * - 0.8 V
     - 0.838
     - 0.780
     - 0.557
     - 0.545
   * - 1.0 V
     - 0.000
     - 0.000
     - -0.002
     - 0.000

The further corners of the plan are not in signoff's configuration, so ``tclsh benches/noise_corners.tcl build/extracted`` runs the same deck on the extracted netlists at ff_125C, ff_n40C and ss_n40C, once for the intact cells and once in a copy of the project with the patch of keeper_gate_disconnected applied. No height separates the two at all five corners. The intact node fails at ff_125C above about 0.73 V, and the node without its keepers passes at ss_n40C below about 0.81 V, so the row at 0.75 V, stated from tt_027C and ss_125C, does not hold at ff_125C and cannot tell a missing keeper at ss_n40C. signoff/pending lists this, and a stronger keeper is the likely remedy.

The table below was run on the cells drawn at L = 0.17 um. On the cells drawn at L = 0.15 um with two pull-up fingers a rail, ``make corners`` on fe9697e gave the intact node 0.792 of VDD at ff_125C, 0.926 at ff_n40C and 0.935 at ss_n40C at 0.75 V, and the cells without their keepers were not run again.

.. list-table:: Lowest node of the noise bench at the further corners (benches/noise_corners.tcl)
   :header-rows: 1

   * - pulse
     - intact, ff_125C
     - intact, ff_n40C
     - intact, ss_n40C
     - keepers off, ff_125C
     - keepers off, ff_n40C
     - keepers off, ss_n40C
   * - 0.70 V
     - 0.868
     - 0.964
     - 0.932
     - 0.603
     - 0.802
     - 0.900
   * - 0.75 V
     - 0.787
     - 0.932
     - 0.932
     - 0.508
     - 0.692
     - 0.871
   * - 0.80 V
     - 0.670
     - 0.863
     - 0.927
     - 0.000
     - 0.548
     - 0.804
   * - 0.85 V
     - 0.508
     - 0.739
     - 0.856
     - 0.000
     - 0.000
     - 0.675

The faults keeper_gate_disconnected and hs_completion_tree_shortened are caught. In the run of doc/results/signoff.txt, with every keeper of fa_1 off, retention_node read -0.005 of VDD at ss_125C and -0.003 at tt_027C, the node fully discharged. With hs_1's completion tree cut to I and I_N over the footer, the margin from the input edge fell to 0.952 at tt_027C and 0.984 at ss_125C.

The fault keeper_gated_by_other_rail gates the keeper of NS by SUM_N instead of SUM, so that the keeper is off once SUM_N has evaluated. In the run of doc/results/signoff.txt, hold_present_node read -0.001 of VDD at both corners. On the cells drawn at L = 0.17 um, in ``signoff run signoff/omdcvs.toml --only faults -v -j 4`` on 230cbab, it read -0.006 at ss_125C and -0.0007 at tt_027C. In ``signoff sim signoff/omdcvs.toml hold_present`` on a copy of 230cbab with the patch applied, NS fell to 0 V in all 12 of its windows at both corners, while the other 24 windows stayed above 0.985 of VDD. In ngspice runs of that copy's deck with added measures, NS crossed half of VDD between 0.07 us and 0.28 us after its input began to rise to 0.4 V at ss_125C, and between 0.55 us and 1.96 us at tt_027C, and SUM rose beside SUM_N. In ``signoff run signoff/omdcvs.toml --only spec -v -j 4`` on the same copy, every other spec row passed at both corners but retention_sharing, which fails on the intact cell too. The retention and noise benches disturb a path while neither rail of its pair has evaluated, so that every keeper is on, and the hold bench returns the inputs to the spacer.

Hand checks of the benches
^^^^^^^^^^^^^^^^^^^^^^^^^^

Each kind of bench figure was compared once with a second simulation, each deck under benches/hand and run with ``ngspice -b`` from the project's root after ``make hand``. The figures below are from the cells drawn at L = 0.15 um. The margin's row is from the cells with the second pull-up finger, its bench figures from the run of doc/results/signoff.txt, and the other rows are from the cells with one finger and were not run again.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second simulation
   * - keeper: NS against the path A & B & CIN, tt_027C
     - 0.0250 of VDD
     - 0.0251 of VDD, the DC point of the schematic (benches/hand/keeper.sp)
   * - margin from the input edge, tt_027C and ss_125C
     - least ratio over every case 1.388 and 1.534
     - 1.418 and 1.574, hs_1's fastest delay from I or I_N to AO over fa_1's slowest delay from CIN or CIN_N to SUM or SUM_N in the Liberty tables, at the rated load and the slew of SUM_N at the rated load for fa_1, and at the slew of COUT_N at 2 fF and an inv_1's pin with 0.35 fF of wire for hs_1 (``tclsh benches/hand/margin.tcl LIBERTY``)
   * - retention: NS with A and B_N open and CIN_N at 0.4 V, ss_125C
     - lowest node 0.871 of VDD over the disturbance
     - 0.842 on the schematic with the extracted wiring of NS, SX0 and SC0 added as capacitors to ground (benches/hand/retention.sp)
   * - noise: NS with A and B_N high and the pulse on CIN_N, tt_027C
     - lowest node 0.928 of VDD
     - 0.911 on the schematic, whose node is lighter by its missing wiring (benches/hand/noise.sp)
   * - hold with the operands present: NS with the code A, B_N, CIN held and CIN_N at 0.4 V, ss_125C
     - lowest node 0.990 of VDD over the hold
     - 0.994 on the schematic with the extracted wiring of NS, SX0 and SC0 added as capacitors to ground, over 20 us (benches/hand/hold_present.sp)

All five corners
~~~~~~~~~~~~~~~~

CI characterises and judges the cells at tt_027C and ss_125C, the corners of the specification's limits file. ``make corners`` adds ff_125C (ff, 1.95 V, 125 C, low resistance and capacitance), ff_n40C (ff, 1.95 V, -40 C, low) and ss_n40C (ss, 1.60 V, -40 C, high), which signoff/omdcvs-corners.toml declares over signoff/omdcvs.toml. It copies the release's cells into build/corners, writes a release there with ``omdcvs::library -config signoff/omdcvs-corners.toml``, and runs ``signoff run signoff/omdcvs-corners.toml``, which judges logic, the Liberty files, their arcs and every spec row at all five corners, and the faults of both configurations. The Liberty files of the three further corners and the datasheets of all five are committed in lib/corners, which ``make corners_release`` fills, and only signoff/omdcvs-corners.toml compares them with the build, so that CI's rebuilt check compares exactly what CI builds. ``make corners`` is not part of ``make test``. On this machine's 8 cores, in the run on fe9697e, its release took 4 min 45 s and its signoff run 9 min 15 s, beside a run of ``make results``.

.. list-table:: Spec rows at the five corners (make corners on fe9697e)
   :header-rows: 1

   * - row
     - tt_027C
     - ss_125C
     - ff_125C
     - ff_n40C
     - ss_n40C
   * - codes_wrong_rail
     - 0.009
     - 0.014
     - 0.008
     - 0.006
     - 0.010
   * - keeper_node
     - 0.025
     - 0.028
     - 0.038
     - 0.025
     - 0.013
   * - retention_node
     - 0.983
     - 0.946
     - 0.987
     - 0.996
     - 0.963
   * - retention_sharing
     - 0.879
     - 0.862
     - 0.887
     - 0.888
     - 0.882
   * - margin_input_edge
     - 1.39
     - 1.53
     - 1.37
     - 1.35
     - 1.44
   * - margin_enable_edge
     - 1.48
     - 1.57
     - 1.52
     - 1.52
     - 1.52
   * - noise_node
     - 0.918
     - 0.884
     - 0.792
     - 0.926
     - 0.935
   * - hold_present_node
     - 0.998
     - 0.986
     - 0.995
     - 0.999
     - 0.991

The keeper_node row of that run holds fa_1's 14 paths only. hs_1's two paths were added to the keeper deck afterwards, and their figures, the row's worst at every corner, are under Benches of the dynamic cells. codes_right_rail, hold_output and start_up_ao are 1.000 of VDD and noise_output and start_up_outputs at most 0.011 of VDD at every corner. Two rows fail. noise_node fails at ff_125C, where the pulse of 0.75 V stated from tt_027C and ss_125C pulls the intact node to 0.792 of VDD, and retention_sharing fails at every corner, as at the two corners of CI. Both stand in signoff/pending. The margin rows hold at every corner at the rated load, with the least from the input edge at ff_n40C.

The fault hs_always_on_nfet_removed takes one of the two always-on nfets out of hs_1's completion stack (tests/faults/hs_always_on_nfet_removed.patch). ``signoff sim`` runs of a copy of the project with the patch applied gave the faulted cell 1.164 from the input edge at tt_027C, 1.246 at ss_125C, 1.213 at ss_n40C and 1.151 at ff_n40C, and 1.146 at ff_125C, the only corner where it fails. The faults check of ``make corners`` catches it there, by 0.004, through margin_input_edge. From the enable edge, where EN rises over its slowest rated transition of 0.4 ns, the faulted cell held at every corner, and on the cells with one pull-up finger, at the bench's former 6 fF, it held everywhere.

Routed block
------------

block/omdcvs_adder4.v is a pipelined dual-rail ripple adder of four stages, written by ``make netlist`` (``tclsh block/generate.tcl block/omdcvs_adder4.v 4`` with the Liberty files of the five corners) from the first group of cells. Every operand enters the block at stage 0 and every result leaves it from the last stage, so the producer and the consumer each see a single acknowledge. Stage k adds bit k of A and B to the carry with one fa_1, the adder of the stage. The later operand bits and the finished sum bits move one stage on at each stage through fa_1 buffers. A buffer is an fa_1 with its three inputs on one pair, whose SUM is X xor X xor X, which is X, and whose COUT is left open. The buffers give way to dbuf_1 once it is drawn.

Each stage has one hs_1. The hs_1 of stage 0 watches CIN, which the producer presents last. Every later hs_1 watches the pair entering its stage whose rail rises last from EN, by the cell_rise table from EN at the reference slew of 0.1 ns, interpolated linearly at the rail's load with the hs_1's own pin on it, the worst over the Liberty files. Every pair that feeds a buffer carries the same pins, so these pairs tie, and a tie goes to sum bit 0, which comes first in the generator's order. Sum bit 0 waits for CIN at stage 0 and passes one fa_1 at every stage after it. Every other pair that enters a stage has passed as many fa_1 since CIN or since its own earlier arrival, so it comes at most the spread of the fa_1 delays after sum 0, about 20 ps at tt_027C by the specify delays of the models. The stage before precharges only a hs_1 delay, two inverters and a precharge after sum 0 arrives, which covers that spread many times over. A carry rises on two of its three inputs and can run ahead of the sums, so a hs_1 that watched a carry would precharge the stage before it while that stage still waits for its last input. A carry that came out slowest from EN would leave no pair that is last in every case, and the generator then stops with an error. In the committed Liberty files the pairs that feed a buffer take 0.673 ns from EN at ss_n40C, the operands that enter the adder 0.46 ns to 0.49 ns and the carry 0.41 ns.

AO of stage k+1 passes one inv_1 and then one inv_1 for each fa_1 of stage k, whose output is the EN of that fa_1 alone, because the EN of one fa_1 (13.8 fF) is already near the top of the load grid (18 fF). The hs_1 of stage k shares the EN of its adder. ACK is the EN of the last stage without a buffer, and AO of stage 0 is the port AO. The reset tree is a chain of inv_1 pairs, so RESET falls at stage 0 first and one pair of inverters later at each stage after it.

The generator writes the load of every net that a cell output drives at the head of the netlist, with the driver's max_capacitance, or none where no Liberty file gives one. A load is the capacitance of each pin that the net drives, the largest over the Liberty files, with 0.35 fF of wire for each pin, the shortest wire of the rated-load study. An output port counts as one data input of the same cells, the largest of the library (fa_1's B_N). Every rail that feeds a buffer carries three input pins, 15 fF to 17.5 fF, and 16.9 fF to 20.4 fF in the netlist's figures with the estimated wire and hs_1's pin, over the 10 fF that fa_1's rails are rated for, and no cell of the library can carry such a load until dbuf_1 and the cells of drive 2 are drawn. The generator writes these nets as they are and does not fail on them.

``make block`` places and routes the netlist with OpenROAD (block/flow.tcl), reading the PDK's technology LEF (sky130_fd_sc_hd__nom.tlef), the release's site LEF, cell LEF, tracks file and tt_027C Liberty. It makes the floorplan on omdcvs_site at 35 % utilisation, places omdcvs_tap, builds the power grid on the met1 rails with met4 straps and pins, places, routes the signals on met1 to met4, and fills the rows with omdcvs_fill. OpenRCX then extracts the routed block with the PDK's nominal rules (rules.openrcx.sky130A.nom.calibre) into build/block/omdcvs_adder4.spef, beside the routed netlist omdcvs_adder4.routed.v. The taps stand 62 sites (28.52 um) apart in a row, so that fa_1, 59 sites wide, fits between two of them, and every point of a row lies within 14.3 um of a tap in its own row, inside the PDK's latch-up distance of 15 um. At a tapcell distance of 14 um the taps stood 60 sites apart, and only the gaps at the ends of the rows could take an fa_1, too few for the 22 of this block. Magic then reads the DEF over the cells' layouts and writes the GDS (block/gds.tcl). No step of the flow takes a seed. Signals do not route on li1, because a route on li1 across a row boundary shorted to the li1 rails of the fillers that OpenROAD places after routing, which the routed check of ``signoff`` found as a short of two reset nets to the supplies.

.. list-table:: The block, from make block on 07118de
   :header-rows: 1

   * - item
     - value
   * - cells
     - 22 omdcvs_fa_1 (4 adders, 18 buffers), 4 omdcvs_hs_1, 29 omdcvs_inv_1, 66 omdcvs_tap, 2245 omdcvs_fill
   * - die
     - 98.4 um by 98.4 um
   * - area of the cells other than fill, and utilisation of the core
     - 3031 um², 42 %
   * - detailed routing violations
     - 0
   * - run time of make block
     - 84 s on one core

``signoff run`` judges the block's DRC, LVS and taps under its routed check, which passes.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - rule
   * - A0 to A3, B0 to B3 and their _N rails
     - in
     - at the spacer while RESET is high, valid no later than CIN, back at the spacer within the withdrawal time after AO falls, and valid again only once AO has risen
   * - CIN, CIN_N
     - in
     - the pair that arrives last, otherwise as the operands
   * - AO
     - out
     - the acknowledge to the producer, low once stage 0 has taken the operands and high again once it has precharged
   * - S0 to S3, COUT and their _N rails
     - out
     - the result, valid together from the last stage
   * - ACK
     - in
     - the consumer's acknowledge and the EN of the last stage, low while RESET is high, falling no sooner than the ACK delay after the last result rail is valid, and low for at least the ACK low time
   * - RESET
     - in
     - high for at least the reset time once the supply is up

block/ports.tcl derives the figures from the Liberty files, at the point of the tables from which the models take their specify delays (input slew 0.1 ns, load 6 fF), and rounds each to 10 ps on the safe side. ``make ports`` writes them to doc/results/ports.txt, from which this table is taken.

.. list-table:: Port figures (make ports on 3894868)
   :header-rows: 1

   * - figure
     - tt_027C
     - ss_125C
     - ff_125C
     - ff_n40C
     - ss_n40C
     - binding corner
   * - withdrawal time, at most
     - 1.23 ns
     - 1.73 ns
     - 0.90 ns
     - 0.92 ns
     - 1.97 ns
     - ff_125C
   * - ACK delay, at least
     - 0.20 ns
     - 0.39 ns
     - 0.15 ns
     - 0.13 ns
     - 0.34 ns
     - ss_125C
   * - ACK low time, at least
     - 0.66 ns
     - 0.91 ns
     - 0.47 ns
     - 0.49 ns
     - 1.07 ns
     - ss_n40C
   * - reset time, at least
     - 1.49 ns
     - 2.02 ns
     - 1.11 ns
     - 1.15 ns
     - 2.32 ns
     - ss_n40C
   * - capacitance of ACK
     - 53.3 fF
     - 52.7 fF
     - 55.2 fF
     - 54.0 fF
     - 51.1 fF
     - ff_125C

The withdrawal time runs from AO falling to the moment EN of stage 0 rises again. In between, sum 0 reaches the hs_1 of stage 2 through the adder of stage 0 and a buffer, AO of stage 2 falls, EN of stage 1 falls through two inverters, the hs_1 of stage 1 releases AO, and EN of stage 0 rises through two more. The figure takes the fastest sum of each fa_1 and the difference of hs_1's delays from I and from I_N. An operand still valid when EN of stage 0 rises is added a second time. The last hs_1 fires one hs_1 delay after sum 0 enters the last stage, and the result rail of sum 0 follows one buffer delay after it, so ACK must wait for the difference. Falling sooner clears the last hs_1 before it fires, stage 2 never precharges, and the last stage delivers its result again. The inputs of the last stage return to the spacer two inverters and a precharge after the last hs_1 fires, and ACK must stay low until then. The reset time covers the chain of inverters to the last stage, AO falling, two inverters and a precharge.

The window of the producer shrinks with the stage delay, so an ff corner binds it, ff_125C, where the hs_1 and the adder are fastest against the inverters. The consumer's figures grow with the delays, and the ss corners bind them. The table reads the committed Liberty files of all five corners, those of ff_125C, ff_n40C and ss_n40C from lib/corners. The figures use the delays at the tables' reference point, while in the block a buffer's rail drives three inputs of the next fa_1, about 14 fF and its wiring, where the delays are longer. The figures are checked only in the simulation of the models. At transistor level at ss_n40C, a consumer at the table's ACK delay and ACK low time gives wrong sums or stalls the block, because these figures leave stage 2 too little time to precharge, so the table does not hold there.

Simulation at the port limits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

block/tb_adder4.v simulates the block's netlist in Icarus with the cells' Verilog models. The release's models carry the tt_027C delays at the reference point, and ``tclsh block/models.tcl OUT MODELS LIBERTY`` writes the same models with the delays of another corner's Liberty file at the same point, every arc of the model from the table of its own arc and edge. The tests of tests/block.test pass the testbench the figures of doc/results/ports.txt, each at its binding corner, and run it with the models of that corner, because a window taken at a slower corner would let a late producer pass that the binding corner fails. From RESET, its producer draws 32 operand sets from seed 7. For each set it presents one operand pair together with CIN and the others at random times up to 0.5 ns before it, withdraws every operand exactly the withdrawal time after AO falls, and presents the next set as soon as AO is high. Its consumer takes a result once every result pair is valid, drops ACK exactly the ACK delay after the last result rail, and raises it exactly the ACK low time later. A wrong sum, a result delivered after the last set, both rails of a result high or 40 ns without a result fails the run.

.. list-table:: Runs of tests/block.test, each at the binding corner of the figure it moves
   :header-rows: 1

   * - case
     - producer and consumer
     - result
   * - block-2.1
     - at the table's figures, with the models of ff_125C, ss_125C and ss_n40C in turn
     - passes, 32 sets at each
   * - block-2.2
     - withdrawal 10 ps later than the table allows, ff_125C
     - passes, a listed miss
   * - block-2.3
     - ACK 10 ps sooner than the table allows, ss_125C
     - passes, a listed miss
   * - block-2.7
     - withdrawal 20 ps later than the table allows, ff_125C
     - fails, both rails of a result high
   * - block-2.8
     - ACK 20 ps sooner than the table allows, ss_125C
     - fails, set 2 reads a wrong sum
   * - block-2.4
     - no figures given
     - fails

Each figure is rounded to 10 ps on the safe side, so a case 10 ps past the table can still lie within the block's limit. At ff_125C the withdrawal is 0.9097 ns before rounding, and the testbench passes at 0.91 ns and fails at 0.92 ns. At ss_125C the ACK delay is 0.3849 ns before rounding, and the testbench passes at 0.38 ns and fails at 0.37 ns. Cases block-2.2 and block-2.3 therefore stand in signoff/pending as listed misses, and block-2.7 and block-2.8 move the figures by 20 ps. At tt_027C, with the models of the release, the withdrawal passes at 1.23 ns and fails at 1.24 ns.

In further runs of the testbench at other figures on 07118de, with the cells drawn at L = 0.17 um and a table of 1.50 ns, 0.17 ns and 0.71 ns, the withdrawal failed at 1.51 ns and passed at 1.50 ns, and the ACK delay failed at 0.16 ns and passed at 0.17 ns. The ACK low time passed down to 0.65 ns and failed at 0.64 ns, because a carry alone completes no cell of the last stage while the table also waits for the carry's precharge. The models start from unknown values and the run passed with RESET high for only 0.1 ns, so the simulation does not bind the reset time, which rests on the delays alone and on the start-up bench at transistor level.

Load check
~~~~~~~~~~

``make loads`` checks every net of the routed block against the limits of the Liberty files in lib/, max_capacitance on each output pin and max_transition on each input pin. block/loads.tcl reads the Liberty files, the routed netlist build/block/omdcvs_adder4.routed.v and its SPEF, and runs OpenSTA's ``sta`` once for each file. It drives each input port ideally, because the net behind a port is the producer's, whose load the port table gives, and it loads each output port with the largest data-input capacitance of the file, which stands for a consumer made of the same cells (fa_1's B_N, 6.8 fF at tt_027C). sta reports every max_transition violation. The check takes each driver's load from sta and compares it with the driver's max_capacitance itself, because sta takes a load less than 1 fF over its limit for equal. Every max_capacitance violation that sta lists must be among the check's own.

The check prints one line for each corner, limit and net that has a violation, with the worst pin and the number of the others, and then the worst load over the corners of each net over its max_capacitance.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``open CORNER LIMIT NET FIGURE against LIMIT at PIN``
     - a violation on a net that has its row in signoff/pending
   * - ``fail CORNER LIMIT NET FIGURE against LIMIT at PIN``
     - a violation on a net without a row
   * - ``worst NET LOAD at CORNER against LIMIT``
     - the largest load of a net over its max_capacitance, with the corner where it occurs
   * - ``stale KEY has no violation at any corner``
     - a row whose net has no violation
   * - ``LOADS PASS``, ``LOADS OPEN``, ``LOADS FAIL``
     - the verdict, the last line. The check exits non-zero on ``LOADS FAIL``

A net over its limit stands in signoff/pending under the key ``library:block:load:NET``, with a reason that gives its worst load and what it carries. One row covers every violation on that net at every corner, of either limit, and a row whose net has no violation fails the check. The check also fails when it cannot run: a missing netlist, SPEF, pending list or Liberty file, two Liberty files of one corner, an output pin without max_capacitance or an input pin without max_transition, a missing ``sta``, an error inside sta, a net of a cell output without parasitics in the SPEF, a line of sta's output that the check does not know, a section whose rows differ from sta's own count, or an output that stops before its last line.

``make test`` runs the check after the tcltest cases and before ``signoff run``. ``make block`` does not, because signoff, ``make results`` and ``make corners`` need the routed block and its GDS whether or not its nets are within their limits.

In the run of ``make loads`` on e0f6872, against the Liberty files of lib/ and lib/corners, 45 nets of the routed block stand over their max_capacitance at some corner, each with its row in signoff/pending, and every max_transition violation lies on one of them. The verdict is LOADS OPEN. The nets are these.

.. list-table:: Nets over their max_capacitance (make loads on e0f6872)
   :header-rows: 1

   * - nets
     - what they carry
     - worst load
     - limit
   * - 24 rails of fa_1 and fa_1 buffers
     - the three input pins of a buffer, and hs_1's pin on sum 0
     - 16.57 fF to 25.59 fF
     - 10 fF
   * - 6 rails of fa_1 and fa_1 buffers
     - one input pin of the next adder over long routed wire
     - 11.75 fF to 16.51 fF
     - 10 fF
   * - S0 to S3, COUT and their _N rails but S1
     - the output port and its routed wire
     - 10.36 fF to 17.83 fF
     - 10 fF
   * - en1, en2
     - EN of one fa_1 and one hs_1 over the routed wire
     - 18.65 fF and 19.68 fF
     - 18 fF
   * - ao_n1 to ao_n3
     - the EN inverters of a stage over the routed wire
     - 20.95 fF to 32.07 fF
     - 18 fF
   * - AO
     - the output port, driven by hs_1's AO
     - 8.82 fF at ss_n40C
     - 6.4 fF

The generator's wire estimate of 0.35 fF a pin is the shortest wire, and the routed nets carry far more. The rails that carry a buffer wait for dbuf_1, the other rails and the ports for cells of drive 2, and the inverters for inv_4. hs_1's AO is rated for only 6.4 fF at ss_n40C, because its NOR pulls up through two pfets in series, so the block's AO port needs a buffer or a stronger NOR. ``make block`` with the extraction took 3 min 37 s on one core in that run, and the check on the five Liberty files about a second.

Results
-------

doc/results/signoff.txt holds the output of the last ``signoff run signoff/omdcvs.toml -v``, written by ``make results`` on d363136. In that run lock, drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt and faults passed for the five cells. The logic, liberty and arcs checks passed for omdcvs_fa_1, omdcvs_hs_1 and omdcvs_inv_1 at both corners. Every spec row passed at both corners but retention_sharing, and all six faults were caught: fa_rails_swapped by the logic check, the two tap faults by the tap's row, keeper_gate_disconnected by the retention row, keeper_gated_by_other_rail by the row of the hold with the operands present, and hs_completion_tree_shortened by the margin row from the input edge. The routed check passed for the block of the first group. The open item, retention_sharing, is listed in signoff/pending.
