# mold

mold sizes 6T SRAM bitcells on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V) from stated constraints and draws the chosen cell under logic rules. The bitcell is extracted and signed off with `signoff`. The design is described in doc/design_review.rst together with the findings of its review, and the open items are listed in signoff/pending.

## Set-up

The machine provides Tcl 8.6 with tcltest, Magic, ngspice, KLayout, netgen and the IHP SG13G2 kit under PDK_ROOT. The project also needs `signoff`, the sign-off command of the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands run the project from a clean clone.

    make          # draws the bitcell on the default sizing
    make test     # runs every test, then signoff run signoff/sram6t.toml

`bash .ci/run` installs what the project needs, runs `make test` and prints signoff/pending.

## Commands

`bin/mold` runs the subcommands of the Tcl ensemble `mold`, which is loaded with `package require mold`.

| command | what it does | output |
| --- | --- | --- |
| `mold leaf [-beta B] [-pu P] [-wpg 0.15um] [-l 0.13um] [-kit ihp-sg13g2] [-build build]` | draws sram6t_bitcell in Magic and writes its schematic from the same sizing | build/mag, build/gds, build/cells |

Without `-beta` the beta of sizing/chosen.tcl is drawn. Widths and lengths need their unit. PG has the width `-wpg`, PD has beta times that width, and PU has pu times it. Every width is snapped to the 5 nm grid, and the snapped value is the one reported. An unknown option, a kit other than ihp-sg13g2, a value without its unit and a width under the kit's 0.15 um stop the command with a message that names the option.

After a change of sizing, `make views` copies the generated schematic over cells/sram6t_bitcell.spice, which is the LVS reference. The rebuilt check of `signoff run` fails while the two differ.

## Layout of the repository

| path | contents |
| --- | --- |
| mold/ | the Tcl package: units, ngspice runner, SNM measurement, schematic writer, leaf command |
| mold/magic/ | the Magic Tcl that draws the leaves |
| bin/mold | shell entry point |
| cells/ | generated schematics of the leaves |
| benches/ | ngspice decks for `signoff` and their post scripts |
| signoff/ | sram6t.toml, the copied limits and the pending list |
| sizing/ | chosen.tcl, the beta that `mold leaf` draws by default |
| tests/ | tcltest suites, with inputs in tests/cases/ |
| doc/ | the review table |

GDS, extraction output, waveforms and logs stay under build/ and are never committed.
