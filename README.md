# skilta

skilta takes a noise budget down to transistor widths on SKY130. It is written for designers of readout chains for capacitive MEMS sensors, and it is proven on the first stage of an off-resonance Lorentz-force magnetometer readout: a fully differential charge amplifier with tunable PMOS pseudo-resistor feedback and common-mode feedback, on the 3.3 V devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5).

The charge amplifier is built from four cells: the OTA `chargeamp_ota`, the feedback network `chargeamp_fb`, the tune path `chargeamp_tune` and the top cell `chargeamp`. All four are drawn and pass DRC, LVS and extraction. The OTA's noise (also under mismatch and with the input common mode moved) and its start-up, and the block's supply current, high-pass corner, charge gain, phase margin and offset at the best tune code, are judged on the extracted netlists at the five corners of the specification or over 40 mismatch samples. The charge gain is read in a 20 kHz transient, because an AC analysis at the pseudo-resistors' DC operating point, where each device has only microvolts across it, reads it several percent low (see the guide, The charge amplifier, section Feedback capacitance). Those corners set the process, the supply and the temperature, and every run uses the kit's typical resistors and capacitors. At the kit's capacitor corners the charge gain misses its limit of 5 %, and the crossing study is to mend or list this (see the guide, The charge amplifier, section Charge gain at the kit's resistor and capacitor corners). Some rows are stretch rows, which signoff prints and which gate nothing: the OTA's common-mode step (ota_cm_overshoot), the block's output common mode (output_cm and output_cm_mismatch), the block's own noise (total_noise, bmin and nef) and its common-mode step (cm_overshoot). The pseudo-resistors' noise, whose share the benches take from 4kT Re(Y) of each feedback half because the kit's model misreports it, misses its binding rows feedback_noise and feedback_noise_mismatch, and the full-scale rows charge_gain_fullscale and thd_fullscale have no bench yet. The block misses charge_gain_fullscale at ff for as long as no run has shown it met. Those rows stand in `signoff/pending`. Of the tool's four commands, `skilta lut` and `skilta derive` are built. `skilta lut` characterises the two devices into gm/ID, intrinsic gain, slope factor, thermal-noise factor and flicker tables for each corner, and `skilta derive` works the first stage's budget chain from the design inputs in `specs/chargeamp.toml` down to the tail current, the bandwidth floor and the feedback resistor, with the input pair's figures from those tables. `skilta size` and `skilta verify` follow, with the code register and its co-simulation, and after the charge amplifier come the PGA, the mixer, the gm-C low-pass and a three-channel tile.

## Set-up

You need a machine with the SKY130 kit under `$PDK_ROOT` (sky130A), Magic, Netgen, ngspice 45, KLayout, Python 3.11 with venv and pip, and the sign-off command `signoff`. The project does not ship `signoff`: it is a tool the project needs, and it alone judges DRC, LVS, extraction and the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

These commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Installs the `skilta` command and its test tools into `build/venv`, renders the netlists and draws the layout |
| `make lut` | Runs `skilta lut` for both devices at L = 1, 2 and 4 um and every corner of the specification, into `build/lut` (see the guide, Device tables) |
| `make bench-lut` | Times that build against the same grid swept by one serial ngspice process for each table |
| `make derive` | Runs `skilta derive specs/chargeamp.toml` on the tables in `build/lut` (or `TABLES=DIR`) and prints each step of the budget chain, after building the one table it reads when that is missing (see the guide, The budget chain) |
| `make chargeamp` | Renders the netlists from `designs/chargeamp/sizes.json`, draws the layout in Magic and runs `signoff run signoff/chargeamp.toml` |
| `make test` | Installs `build/venv`, builds the table slices that the tests read, prints the budget chain of the thesis case and of the block, checks the committed netlist against its sizes, builds the layout, runs the sign-off, prints its time per check, bench and fault (`scripts/signoff_times.py`), and runs the project's own tests |

Everything generated goes to `build/`, which is never committed.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/skilta/` | The `skilta` package: the command line, the table builder and its ngspice decks, the lookup, the design equations and the budget chain |
| `specs/` | Design inputs of each block, with units, which `skilta derive` reads |
| `designs/chargeamp/` | `sizes.json` and the four schematic netlists rendered from it by `scripts/render_netlist.py` |
| `benches/chargeamp/` | ngspice testbenches that `signoff` runs on the extracted netlists, and `best_code.inc`, the tune-code search that every bench of the block includes |
| `layout/` | Magic Tcl scripts that draw each cell from `sizes.json`, and `pins.py`, which hands the cells' pins to the top cell's script |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and `pending`, the list of what is not met yet |
| `doc/` | The block's guide (`doc/chargeamp.rst`), the OTA report (`doc/ota.rst`), the device tables (`doc/lut.rst`), the budget chain (`doc/derive.rst`) and the design review (`doc/design_review.rst`) |
| `tests/` | pytest suites, with inputs written here in `tests/cases/` and files taken from elsewhere in `tests/fixtures/` |

## Specification

The limits are locked in `signoff/chargeamp.limits.toml`, a copy of the project's locked specification, and `signoff run` checks that the copy is unchanged. A row that is not met yet stands in `signoff/pending` with its reason, and CI prints that list on every run.
