# reed-match

reed-match sizes the output stage of a CMOS laser-diode driver whose 25 ohm source match comes from an active back-termination rather than a resistor. The stage is sized, laid out and signed off on SKY130, then retargeted to SG13G2. The sizing tool sizes every cell of the stage at the corners from its kit tables (the termination with its replica, Rg and the AC coupling of Ma1's gate, the constant-gm bias with the replica's feed from VDDH, the switch pair with its IMSET ramp, the bias driver, the servo amplifier and its dividers) and writes their schematics and the top cell, output_stage. The termination is laid out, extracted and run through the sign-off in CI on a bench with ideal stand-ins for the rest of the stage, where it meets its impedance and return-loss rows. The whole stage runs on the dc and termination benches at schematic level.

## Set-up and use

On a fresh machine of the project's kind (Debian 13 with the open EDA tools and the SKY130 PDK under `$PDK_ROOT`), two commands do everything:

```sh
make signoff    # builds the netlists and layouts from source, then runs the sign-off
make test       # installs the Python packages and runs the tests
```

Both install the Python packages (numpy, scipy, scikit-rf, jinja2, pytest) on first use. CI runs `.ci/run`, which installs the Debian packages it needs, runs `make test` and then the whole sign-off.

The design file and the schematics are generated and committed. To size again, and to characterise the kit again, which is seldom needed:

```sh
reed-match size --kit sky130 --record-unmet          # writes designs/sky130/design.toml, about 3 min
make schematics                                       # xschem/sky130/*.sch and *.sym from it
make views                                            # views/sky130/output_stage.s2p from the termination bench
python -m reed_match.kits.characterise sky130 --jobs 6  # the kit tables in reed_match/kits/sky130, about 40 s
```

A test checks that the committed design file is what `reed-match size` writes. Without `--record-unmet` the tool stops where a figure of the whole stage misses what the termination was sized with. With it, the tool writes the design anyway and lists each miss in the file's `[unmet]` table, and the committed design is written that way until those misses are mended (`doc/sizing.rst`).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, the benches at every corner and the mismatch samples. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending`. |
| xschem | Schematics and their netlists |
| Magic | Layout (`layout/sky130/*.tcl`) and GDS |
| ngspice | Benches |

## Layout of the repository

| Path | Contents |
|---|---|
| `designs/sky130/design.toml` | Sizes of the stage and the tool's predictions, written by `reed-match size` |
| `reed_match/` | The Python package: kit tables, thesis equations, one module for each cell's sizing, the stage's checks, the top that writes the design, design checks, emitted views and the measurements that run after a bench |
| `xschem/sky130/` | Schematics and symbols, written by `reed-match emit` |
| `layout/sky130/` | Magic scripts of the layout |
| `benches/` | Bench decks, and in `benches/lib/` the load subcircuits they share |
| `views/sky130/` | The output port's Touchstone file, written by `make views` and checked as rebuilt |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, the sizing tool and its proof, and the design review |
| `tests/` | pytest tests, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |

The open items, including every part of the stage not built yet, are in `signoff/pending`, which CI prints.
