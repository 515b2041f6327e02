# omdcvs

omdcvs is a Tcl package for Magic that generates a SKY130 standard-cell library of dual-rail DCVSL domino logic and the handshake cell that times each stage of a self-timed pipeline. It draws every transistor as a `magic::gencell` instance of a sky130_fd_pr device, wires the cells on li1 and met1, and writes each cell's layout, CDL, LEF, and the site and tracks files that OpenROAD needs for its rows. The CDL comes from the sizing table and the topology, never from the layout.

This release holds the dual-rail full adder omdcvs_fa_1, the handshake cell omdcvs_hs_1, omdcvs_inv_1, omdcvs_tap and omdcvs_fill on the library's 4.08 um template, with their Liberty files at tt_027C and ss_125C, Verilog models and datasheets in lib/, and their Liberty files at ff_125C, ff_n40C and ss_n40C, written by `make corners`, in lib/corners. block/ holds a first routed block of these cells, a four-stage pipelined adder placed and routed by OpenROAD, with its port table, a simulation of the cells' models at its port limits, which fails at transistor level at ss_n40C, and a check of its nets against their load limits. The other cells and the block of the plan are still to come, and signoff/pending lists each of them. The reference manual is doc/omdcvs.rst.

## Set-up

| command | what it does |
|---|---|
| `make` | runs the user's calls of examples/library.tcl in the empty folder build/release, which draw every cell, characterise the cells with logic in ngspice and write the release into build/release/lib |
| `make test` | builds everything and the routed block, runs the project's checks, tcltest cases and the block's load check, and runs `signoff` on the library |
| `make loads` | checks every net of the routed block against the max_capacitance and max_transition of the Liberty files in lib/ |
| `make ports` | writes the block's port figures from the Liberty files in lib/ into doc/results/ports.txt |

`make release` copies the built LEF, site, tracks file, CDL, Verilog models, Liberty files and datasheets into lib/, which is committed without the GDS. `make install` links tcl/ into /usr/local/share/tcltk (set `INSTALL_DIR` for another folder on Magic's auto_path), so that `package require omdcvs` works without TCLLIBPATH.

The tools are Magic with the sky130A PDK under `PDK_ROOT` (default /opt/pdk), KLayout, Netgen, ngspice, OpenROAD, Icarus Verilog, tclsh with tcllib, and `signoff`. `.ci/run` installs the distribution packages and stops with a message naming any tool that is missing.

## Use in Magic

Magic finds the package through TCLLIBPATH, which must name the clone's tcl/ folder (`export TCLLIBPATH=/path/to/omdcvs/tcl`; the Makefile sets it for its own runs). `make install` links the clone's tcl/ into the system's Tcl package folder instead, so that every Magic session finds the package without TCLLIBPATH. The link points into the clone, which must therefore stay where it is.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    package require omdcvs
    omdcvs::cell fa -drive 1
    omdcvs::cell hs -drive 1
    omdcvs::cell inv -drive 1
    omdcvs::cell tap
    omdcvs::cell fill

Each call writes CELL.mag, the gencell subcells it uses, and CELL.cdl into the current folder, or into the folder given with `-out DIR`. `omdcvs::views omdcvs_fa_1` then writes the cell's LEF, Verilog model, one Liberty file per corner and datasheet beside it, and `omdcvs::library -out lib/` writes the whole release into lib/ from the cells and views in the current folder, or in the existing folder given with `-from DIR`, drawing and characterising first every cell whose layout or views are missing there. A model and datasheet written from fewer corners than the library's are made again before they enter a release.

The cells of this release are fa, hs and inv at drive 1 (omdcvs_fa_1, omdcvs_hs_1, omdcvs_inv_1) and tap and fill, which take no `-drive`. The other cells and drives of the plan are not drawn yet, so of the four calls that `make` runs from examples/library.tcl (`omdcvs::cell fa -drive 2`, `omdcvs::cell cmp42 -drive 1`, `omdcvs::views omdcvs_fa_2`, `omdcvs::library -out lib/`) the first three fail with an error that names the cell, and the release holds the five cells above.

`omdcvs::views` and `omdcvs::library` extract each cell with `signoff extract` and simulate it with ngspice, so both must be on PATH. They run one single-threaded ngspice process on every core that `nproc` reports. Each prints a line for every cell and step, and every 30 s the count of transients that each running deck has finished. `make views`, which draws the five cells and characterises three of them at both corners, took 4 min 18 s on eight cores.

An unknown cell, drive, corner or option, an option given twice, an empty `-corners`, an `-out` folder that cannot be written or a `-from` folder that does not exist stops the call with an error that names it and the command. A file already in place is never replaced by a partial one, also when the call fails late, and the `-from` folder is only read when it holds every cell and view. The call leaves the session's units, snap, loaded and edit cell, box and selection as they were, and the folders may have spaces in their names.

## Sign-off

The library is signed off by `signoff`, a command installed on the project's machines and not part of this repository. `make test` runs `signoff run signoff/omdcvs.toml` on what it has just built. The last line of that run is the verdict, and only a last line `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, which is the state of this release.
