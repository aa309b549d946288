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
 VIN ──┬──────────────┬─────────────────────────────┐
       │              │                         cowlrail_pass
  cowlrail_bias  cowlrail_ea                    S ┤ PMOS 8 mm / 1 um
   IBEA  IBAUX    INN ◄── REF      OUT ── GATE ─G ┤
   ISINK RANGEB   INP ◄── FBI                   D ┤
       │                  ╎ FBO = FBI in cowlrail └──┬── VOUT ── 1 uF + 100 mOhm
       │         cowlrail_aux  OUT ── FBO            │
       │          INP ◄── X    INN ◄── N             │
       │                                             │
       │  cowlrail_fbnet:  R1 ∥ C_B ∥ range switch  VOUT ─ X
       │                   R2                       X ─ VSS
       │                   R3 ∥ C3                  FBO ─ N
       │                   C4                       N ─ VSS
 RANGE ── ratioed inverter ── RANGEB (switch on for 1.2 V)
```

## Blocks

Each block is one xschem leaf schematic in `xschem/`, with the reason for each
size beside the device. The level above is `spice/cowlrail.spice`: `cowlrail`
and `cowlrail_open`, which splits the feedback point into FBO and FBI for loop
measurements and carries the estimated wire loads.

| Cell | Ports | Topology |
|---|---|---|
| cowlrail_pass | VIN GATE VOUT | common-source PMOS, pfet_g5v0d10v5 8000 um / 1 um in 400 fingers |
| cowlrail_ea | VIN VSS INP INN OUT IBIAS | current-mirror OTA with an NMOS input pair and asymmetric Miller compensation (R_x 3.2 MOhm, C_c 40 pF), with a droop pull-down on OUT that is off in regulation |
| cowlrail_aux | VIN VSS INP INN OUT IBIAS | five-transistor OTA with an NMOS input pair |
| cowlrail_fbnet | VOUT X FBO N RANGEB VSS | resistive divider (R1 100 kOhm, R2 200 kOhm) with speed-up capacitor C_B 150 pF and a native range switch across R1, and the boost network R3 4 MOhm with C3 40 pF and C4 160 pF |
| cowlrail_bias | VIN VSS RANGE IBEA IBAUX ISINK RANGEB | weak-inversion beta multiplier (constant gm) with self-cascode PMOS mirrors and a start-up branch, ratioed RANGE inverter, 0.2 uA RANGE pull-down |

| Pin | Direction | Meaning |
|---|---|---|
| VIN | supply | 2.5 V to 3.6 V |
| VSS | ground | |
| REF | input | 1.2 V reference; no DC current, loaded by the soft-start switch and the EA gates |
| RANGE | input | high (1.6 V to VIN) selects 1.8 V, low (at most 0.4 V) or open selects 1.2 V |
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
unchanged.

## Results

Every figure below is from the schematic (no layout is drawn yet), made by
`signoff run signoff/cowlrail.toml` at tt (3.3 V, 27 C), ss_cold (ss, 2.5 V,
-40 C, high R and C) and ff_hot (ff, 3.6 V, 125 C, low R and C). The worst
column is the worst over the corners that the row names. Rows marked open are
listed in `signoff/pending`.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Output noise, 10 Hz to 100 kHz, 1.8 V, 10 mA | at most 60 uVrms (stretch 30) | 18.5 uVrms | 21.4 uVrms (ff_hot) | met on the schematic |
| Reference noise ratio, 1.8 V, 10 mA | at most 0.4 | 0.233 | tt only | met on the schematic |
| Loop phase margin, 0.1 and 20 mA, both ranges | at least 45 deg | 57.0 deg | 51.9 deg (ss_cold, 20 mA, 1.2 V) | met on the schematic |
| Loop phase margin, no load, both ranges | at least 45 deg | 53.5 deg | 53.5 deg (tt) | met on the schematic |
| Dropout, 20 mA, 1.8 V | at most 300 mV | | 82.6 mV (ss_cold only) | met on the schematic |
| Supply rejection at 10 kHz, 2.5 V, 10 mA | at least 40 dB | 47.1 dB | 45.3 dB (ff_hot) | met on the schematic |
| Quiescent current, no load, 3.3 V | at most 120 uA | 99.3 uA | tt only | met on the schematic |
| Output error with 16 mismatch samples | within 1% | -0.69% | tt only | met on the schematic |
| Output error, every corner | within 2% | -0.30% | -0.52% (ff_hot) | met on the schematic |
| Auxiliary loop phase margin | at least 45 deg | 91.6 deg | 91.6 deg (tt) | met on the schematic |
| Power-up settling to 2%, 10 mA | at most 10 ms | 2.88 ms | 3.47 ms (ss_cold) | met on the schematic |
| Power-up overshoot | at most 5% | 0% | 0% | met on the schematic |
| Bias start-up after VIN crosses 2 V | at most 200 us | 1.4 us | 1.7 us (ff_hot) | met on the schematic |
| Model against transistors | within 20% | | | open: no model yet |
| Load-step droop, 0.1 to 20 mA in 1 us | at most 5% | 2.7% | 3.2% (ff_hot) | met on the schematic |
| Load-step overshoot, 20 to 0.1 mA in 1 us | at most 5% | 3.2% | 3.3% (ff_hot) | met on the schematic |

The range-step bench runs at tt in CI. `make rangestep-corners` ran it at
ss_cold and ff_hot on the schematic: the 1.2 V to 1.8 V step settles within
0.08 ms with at most 0.41% overshoot, and the 1.8 V to 1.2 V step settles within
59 ms with no load (ss_cold), 7.0 ms at 0.1 mA and 0.3 ms at 20 mA, with at most
2.3% undershoot. The block rows (error amplifier, bias, pass device, feedback
network) are in `signoff/cowlrail.toml`; three error amplifier rows are open
at one corner each.

On the 1.2 V range at tt the output noise is 13.141 uVrms with the range
switch and 13.144 uVrms with the switch replaced by 56 Ohm of res_high_po
(`make range12-noise-check`, schematic), so the switch's modelled noise does
not disturb that figure.

## Tools

The project needs the sign-off command `signoff` (installed with the machine,
see `signoff help`), xschem, ngspice, tclsh, make, rsync, patch and the sky130A kit
under `$PDK_ROOT`. `signoff` runs every bench at the typical, slow and fast
corners and judges each figure against the rows in `signoff/`. Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

## Use

On a fresh machine, two commands do all the set-up and work:

- `make typical` builds the cell netlists from the schematics and runs every
  bench once at the typical corner.
- `make check` builds the netlists, runs the project's tests (`tclsh
  tests/run.tcl`) and runs `signoff run` on each configuration in `signoff/`.
  This is what `.ci/run` calls.

`make rangestep-corners` runs the 100 ms range-step bench at ss_cold and
ff_hot, which CI leaves out. `make range12-noise-check` runs the noise bench on
the 1.2 V range twice at tt, once as built and once in a copy whose range
switch is replaced by a res_high_po of its on-resistance, because the kit
gives a fully-on 5 V NMOS false thermal noise.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/cowlrail.spice` | the level above the leaf cells |
| `tb/` | ngspice testbenches, one per figure group |
| `scripts/` | Tcl measurements: the noise integrator, the noise figures, the loop margin, bench times |
| `tests/` | tcltest tests of the measurements, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review table and design notes |
