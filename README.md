# cowlrail

cowlrail is a low-noise LDO regulator IP for SKY130 (sky130A). It supplies the
converters and front ends of a portable signal-processing chip with 1.2 V or
1.8 V, selected by the RANGE pin, from a 2.5 V to 3.6 V input over -40 C to
125 C, into an external 1 uF capacitor with 100 mOhm ESR.

Its noise comes from an active feedback network. An auxiliary amplifier
multiplies the feedback factor by 1 + C4/C3 = 5 between about 1 kHz and the
auxiliary loop's bandwidth, while the divider alone sets the DC ratio. The
reference and error amplifier noise then reach the output divided by about 5
instead of multiplied by 1.5.

## Block diagram

```
 VIN ──┬──────────────┬───────────────┬──────────────────────────┐
       │              │               │                    cowlrail_pass
  cowlrail_bias   cowlrail_start  cowlrail_ea                 S ┤ PMOS 8 mm / 1 um
   IBEA, IBAUX,    EN, lockout     INN ◄── REF   OUT ── GATE ──G ┤
   IBSK, IBST,     REFSS ramp      INP ◄── FBEA                D ┤
   IBRG            state, HOLD     HOLD                          └──┬── VOUT ── 1 uF + 100 mOhm
   RANGE ─► RANGEB start-up amp ──────────────────► GATE            │
       ▲ OFF       FB switch ──► FBEA                               │
       └────────── OFF                cowlrail_ilim: GATE ◄─ LIMIT  │
                   LIMIT ◄────────── replica of the pass            │
                                      cowlrail_sink: VOUT ─ VSS ────┤
       cowlrail_aux  OUT ── FBO = FB                                │
        INP ◄── X    INN ◄── N                                      │
       cowlrail_fbnet:  R1 ∥ C_B ∥ range switch  VOUT ─ X ──────────┘
                        R2                       X ─ VSS
                        R3 ∥ C3                  FBO ─ N
                        C4                       N ─ VSS
```

## Blocks

The bias, the error amplifier, the auxiliary amplifier, the feedback network
and the pass device are xschem leaf schematics in `xschem/`. The start-up,
current-limit and sink leaves are hand-written SPICE subcircuits in
`spice/cells/`. Each carries the reason for each size beside the device. The
level above is `spice/cowlrail.spice`: `cowlrail` and `cowlrail_open`, which
splits the feedback point into FBO and FBI for loop measurements and carries
the estimated wire loads of the nets between blocks.

| Cell | Ports | Topology |
|---|---|---|
| cowlrail_pass | VIN GATE VOUT | common-source PMOS, pfet_g5v0d10v5 8000 um / 1 um in 400 fingers |
| cowlrail_ea | VIN VSS INP INN OUT IBIAS HOLD | current-mirror OTA with an NMOS input pair, cascoded mirrors and asymmetric Miller compensation (R_x 3.2 MOhm, C_c 41 pF), about 46 uA; a droop pull-down on OUT that is off in regulation and held off while HOLD is high |
| cowlrail_aux | VIN VSS INP INN OUT IBIAS | telescopic cascode OTA with an NMOS input pair and a low-voltage cascode PMOS mirror, 41 uA tail |
| cowlrail_fbnet | VOUT X FBO N RANGEB VSS | resistive divider (R1 100 kOhm, R2 200 kOhm) with speed-up capacitor C_B 149 pF and a native range switch across R1, and the boost network R3 4.4 MOhm with C3 and C4 as 22 and 88 MIM units; 192 units of 30 um x 30 um in all |
| cowlrail_bias | VIN VSS RANGE OFF IBEA IBAUX IBSK RANGEB IBST IBRG | weak-inversion beta multiplier (constant gm) with self-cascode PMOS mirrors and a start-up branch, switched off by OFF; ratioed RANGE inverter with a 0.2 uA pull-down |
| cowlrail_start | VIN VSS REF EN RANGEB X N FBO FB IBAUX VOUT GATE LIMIT IBST IBRG REFSS HOLD FBEA OFF | EN input with a weak pull-down; input lockout (13 MOhm poly divider with switched hysteresis, REF-biased comparator, headroom detector); start-up state kept as REFSS below REF, read by a comparator with hysteresis once the state clears; soft-start ramp from a native follower on REF; PI start-up amplifier (PMOS pair, integrator with zero) driving GATE through a 1:250 diode mirror; feedback switch; range-edge blanking of the droop pull-down; 225 kOhm bleed on VOUT |
| cowlrail_ilim | VIN VSS GATE VOUT LIMIT | replica current limit: one finger of the pass device into a sense resistor, an NMOS threshold with a dead-zone mirror that pulls GATE up, and a LIMIT flag; VOUT is not connected |
| cowlrail_sink | VIN VSS VOUT X REF DIS IB | comparator-gated NMOS sink (X against REF, about 20 mV offset) and an enable discharge device on VOUT |

| Pin | Direction | Meaning |
|---|---|---|
| VIN | supply | 2.5 V to 3.6 V; the lockout releases at most 2.35 V rising and holds above 1.7 V falling |
| VSS | ground | |
| REF | input | 1.2 V reference; no DC current, loaded by the comparators and the EA gates |
| RANGE | input | high (1.6 V to VIN) selects 1.8 V, low (at most 0.4 V) or open selects 1.2 V |
| EN | input | high (at least 1.1 V) enables; low (at most 0.4 V) or open disables and discharges VOUT |
| VOUT | output | 1.2 V or 1.8 V, 0 to 20 mA, 1 uF with 100 mOhm ESR |

Every device on VIN is a 5 V device, every resistor is res_high_po and every
capacitor is kit MIM.

The asymmetric compensation makes M5 of the error amplifier look like a diode
through C_c above the zero, so the amplifier alone cannot pull the pass gate
down fast enough for a 20 mA load step. A droop pull-down inside cowlrail_ea
compares level-shifted copies of INP and INN in a native and PMOS stack against
a replica. Its current grows exponentially once FB falls more than a few tens
of mV below REF, and after a 1 uA subtraction a 1:100 mirror pulls milliamperes
out of GATE. At rest the stack carries less than half of the subtracted
current, so the path is off and leaves the loop's small-signal figures
unchanged. Either edge of RANGEB blanks it for about 1.5 ms, because the
divider step on a range change would otherwise turn it fully on.

### Start-up and protection

While VIN is below the lockout threshold or EN is low, OFF turns the bias off,
the pass device is held off, REFSS is discharged and the discharge device in
cowlrail_sink pulls VOUT to 0 V. Once both let go, a delay of about 0.2 ms lets
the error amplifier's bias settle while GATE is parked at the pass device's
threshold, and then REFSS ramps from 0 V at about 0.35 V/ms.

The start-up state is REFSS below REF. A comparator clears it once REFSS is
about 3 mV above REF, and sets it again only about 30 mV below REF. While it
is set, the start-up amplifier
integrates X against REFSS and drives GATE through a diode that mirrors 1:250
into the pass device, so VOUT follows the ramp from 0 V. The error amplifier
reads REF on both inputs, the droop pull-down is off (HOLD) and the auxiliary
amplifier is off with its output and N held at X. When REFSS passes REF the
state clears, the EA reads X for about 50 us while the auxiliary loop wakes,
and then FB. REFSS then charges on to VIN, so no input change inside 2.5 V to
3.6 V can set the state again.

The current limit senses a replica finger of the pass device. Above about
33 mA at tt it pulls GATE up and raises LIMIT. LIMIT drains REFSS towards REF
with about 3 uA, and once the state is set REFSS follows X down, so the
release after a short is a soft start from where VOUT sits. In the start-up
state REFSS may lead X by one NMOS threshold at most, which keeps a short
during the soft start from ending above the ramp.

In regulation the sink turns on only while X sits more than about 20 mV above
REF, beyond the loop's own error, and pulls the output back after a load
release.

## Layout

The error amplifier, the auxiliary amplifier and the feedback network are
drawn, each by one Magic Tcl script in `layout/` that uses Magic's device
generators. `make layout` writes the GDS into `build/layout/`, and `signoff run`
on `signoff/cowlrail_ea.toml`, `signoff/cowlrail_aux.toml` and
`signoff/cowlrail_fbnet.toml` checks each leaf in the kit's KLayout DRC deck,
in Magic's full rules and in Netgen LVS, and extracts its capacitance. In
`signoff/cowlrail.toml` those three leaves are replaced by their extracted
netlists, so every row of the regulator below is judged with the extracted
core. The pass device, the bias and the start-up, current-limit and sink
leaves stay schematic.

| Cell | Area | Matching |
|---|---|---|
| cowlrail_ea | 81,608 um2 | common-centroid input pair and mirrors with dummies |
| cowlrail_aux | 53,933 um2 | common-centroid input pair and mirror with dummies |
| cowlrail_fbnet | 295,832 um2 | interleaved R1 and R2 segments, common-centroid C3 and C4 array with C_B beside it |

`make plots` draws these from the GDS with KLayout.

![cowlrail_ea](doc/cowlrail_ea.png)
![cowlrail_aux](doc/cowlrail_aux.png)
![cowlrail_fbnet](doc/cowlrail_fbnet.png)

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit
COMMIT (`signoff run` on each configuration in `signoff/`), at tt (3.3 V,
27 C), ss_cold (ss, 2.5 V, -40 C, high R and C) and ff_hot (ff, 3.6 V, 125 C,
low R and C). `make tables` wrote the table from that run's figures. Where a
row runs several loads, ranges, ramps or mismatch samples, a cell gives the
least and greatest value at that corner. A blank cell is a corner that the
row does not run, with the reason in its configuration.

The view column is what `signoff` recorded as simulated. In the regulator's
rows (configuration `cowlrail`) the error amplifier, the auxiliary amplifier
and the feedback network are the netlists that Magic extracted from the drawn
leaves (capacitance only), and the pass device, the bias and the start-up,
current-limit and sink leaves are schematic; `signoff` reads such a row as
"met on the schematic" because five leaves have no layout. A status of
"missed, open" is a row listed in `signoff/pending`.

<!-- results table: generated by scripts/results_table.tcl; rerun it, do not edit -->
<!-- end of results table -->

Each planted fault is a patch in `tests/faults/` that `signoff run` applies
to a copy of the project; its first lines say that it is a deliberate test
bug. In the same run each failed the row that its `[[fault]]` entry names:
C4 returned to FBO in the feedback network fails `ref_ratio`; C3 and C4
exchanged (A_fb falls to 1.25) fails the model's `model_ref_ratio`; the
auxiliary pair with swapped gates fails LVS of `cowlrail_aux`; the lockout no
longer resetting the start-up state fails `brownout_rise`; the current
limit's sense disconnected fails `short_current_3v6`; and the discharge
disabled fails `discharge_time`. FAULTFIGURES

On the 1.2 V range at tt, `make range12-noise-check` gave 12.560 uVrms with
the range switch and 12.563 uVrms with the switch replaced by 56 Ohm of
res_high_po (both on the schematic), so the kit's false thermal noise of a
fully-on 5 V NMOS does not disturb that figure.

### Crossings

`make crossings` runs the block benches and the noise, loop, supply-rejection,
regulation and power-up benches once at five crossings outside the locked
corners, on the schematic, and writes every figure to `doc/crossings.rst`.
Every block works at every crossing. Three groups of rows miss there, and
each is listed in `signoff/pending`:

- `ea_noise_white` is 41.2 to 44.1 nV/rtHz at ss and ff, 125 C, 2.5 V and at
  ff, 125 C with high R and C (limit 40).
- `psrr_1k_low_supply` is 53.6 dB at ff, 125 C with high R and C, 2.5 V
  (limit 55).
- With a 10 ms input ramp the power-up dip reaches 71.3% at ss, -40 C with low
  R and C, where the REFSS ramp is also 0.79 ms (limit 1 ms), and 1.1% to
  28.5% at three more crossings.

### Noise model

`model/` holds a real-number SystemVerilog model of the integrated output
noise, one module a file, run in Icarus. The `model` bench
(`scripts/model_bench.tcl`) simulates the reference resistor, the EA, the
auxiliary amplifier, the feedback network and the pass device at the corner
it is given, fits each block's parameters (`scripts/model_extract.tcl`),
runs the model, and runs the transistor `.noise` of the whole regulator at
the same corner. It prints `noise_error_pct`, the model's reference ratio and
each source's share. `make model-sweeps` records the noise against load
current and temperature at tt in `doc/model_sweeps.rst`. The datasheet is
`doc/datasheet.rst`.

## Tools

The project needs the sign-off command `signoff` (installed with the machine,
see `signoff help`), xschem, ngspice, Magic, Netgen, KLayout, Icarus Verilog
(`iverilog`, `vvp`), tclsh, make, rsync, patch and the sky130A kit under
`$PDK_ROOT`. `make datasheet` also needs Debian's gnuplot-nox, which it
installs when missing. `make plots` also needs
`$PYTHON_EXE` with the klayout module. `signoff` runs every bench at the
typical, slow and fast corners, checks DRC, LVS and extraction of the drawn
leaves, and judges each figure against the rows in `signoff/`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is listed in `signoff/pending`.

## Use

On a fresh machine, two commands do all the set-up and work:

- `make typical` builds the cell netlists from the schematics and the leaf
  layouts, and runs every bench once at the typical corner.
- `make check` builds the netlists and layouts, runs the project's tests
  (`tclsh tests/run.tcl`) and runs `signoff run` on each configuration in
  `signoff/`. This is what `.ci/run` calls.
- `make tables RUN=NAME` writes the README's results table and the
  datasheet's table of characteristics (`doc/characteristics.rst`) from the
  figures that `make check` left in `build/signoff/`; NAME says which run
  made them.

Runs that CI leaves out:

- `make range12-noise-check` runs the noise bench on the 1.2 V range twice at
  tt, once as built and once in a copy whose range switch is replaced by a
  res_high_po of its on-resistance, because the kit gives a fully-on 5 V NMOS
  false thermal noise.
- `make -j 4 crossings` runs the crossings above, two simulations a bench,
  and rewrites `doc/crossings.rst`.
- `make plots` redraws the layout pictures in `doc/`.
- `make model-sweeps` runs the model bench at tt for five load currents and
  five temperatures and rewrites `doc/model_sweeps.rst`.
- `make datasheet` runs the noise, loop, supply-rejection, load-step and
  power-up benches on the extracted core and draws the `doc/plot_*.png`
  datasheet plots from them with gnuplot, which it installs when missing. Each
  plot names the commit and bench that made it. The noise plot carries the
  model bench's density at each corner, dashed, and more series can be laid over
  the noise density with `NOISE_EXTRA`, as a quoted label, a wrdata file and
  its value column (for example `NOISE_EXTRA='"model, tt" FILE 1'`).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/cowlrail.spice` | the level above the leaf cells |
| `layout/` | Magic Tcl scripts of the drawn leaves |
| `tb/` | ngspice testbenches, one per figure group, and in `tb/model/` the block decks of the model bench |
| `model/` | the SystemVerilog noise model |
| `scripts/` | Tcl measurements (the noise integrator, the noise figures, the loop margin, bench times, the crossings record, the datasheet data and plot drivers) and the layout picture script |
| `plots/` | gnuplot scripts of the datasheet plots |
| `tests/` | tcltest tests of the measurements, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossings, outside CI |
| `doc/` | datasheet and its plots, design review table, design notes, crossings record, model sweeps and layout pictures |
