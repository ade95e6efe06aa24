<!-- ----------------------------------------------------------------------------
README.md
Pilot-tone band-pass filter IP on SKY130
----------------------------------------------------------------------------- -->

# Tonepass

Tonepass is a 1 MHz band-pass filter for the pilot tone of an optical-link receive monitor, on
SKY130 at 1.8 V. It is a doubly terminated third-order Chebyshev ladder (1 dB ripple, 10 kOhm)
turned into a sixth-order band-pass with 400 kHz ripple bandwidth. Each of its three inductors is
one voltage differencing transconductance amplifier (VDTA) and one grounded MIM capacitor, with
L = CL/(gmx gmz). A constant-gm beta multiplier on res_high_po sets every transconductance, so the
centre frequency follows 1/(R C), and a 4-bit geometric trim chosen once at 27 C removes the
process spread of R and C. A source follower drives the output pin.

```
           +------+   n1                  nm                n3     +--------+
 IN  ----->| Gin  |---+----+--[ L2: VDTA + CL2 ]--+--||C2||--+------| buffer |----> OUT (2 pF)
 (10k src) +------+   |    |                      |          |     +--------+
                     Gs   C1   L1: VDTA+CL1       |    C3   L3: VDTA+CL3   Gl
                      |    |    |                           |    |          |
                     VCM  VSS  VCM                         VSS  VCM        VCM
 TRIM[3:0] --> bias_trim <-- bias_core (beta multiplier, res_high_po, start-up)
                  |-------> tail currents of Gin Gs Gl and the six VDTA stages, buffer
 vcm_ref (res_high_po divider, 50 pF MIM) --> VCM
```

## 1. Results

The table below is written by `make results` from the last whole sign-off run. Every figure is
taken after trim, with the code chosen at 27 C and 1.8 V on the same corner and mismatch sample.
All figures come from the transistor schematics; nothing is drawn or extracted yet.

<!-- results begin -->
Figures from `signoff run signoff/tonepass.toml`, on the schematic netlists; an empty cell was not run or not measured.

| Row | Limit | tt | slow | fast | slow mismatch | fast mismatch | Unit |
|---|---|---|---|---|---|---|---|
| f0 | 0.9 to 1.1 | 0.9921 | 1.028 | 0.9598 |  |  | MHz |
| f0_mismatch | 0.9 to 1.1 |  |  |  |  |  | MHz |
| f0_stretch | 0.95 to 1.05 (stretch) | 0.9921 | 1.028 | 0.9598 |  |  | MHz |
| gain | -7.5 to -4.5 | -6.201 | -6.336 | -5.951 |  |  | dB |
| reject_500k | at least 30 | 42.36 | 43.64 | 41.29 |  |  | dB |
| reject_2m | at least 30 | 38.82 | 37.18 | 40.39 |  |  | dB |
| noise | at most 150 | 108 | 87.26 | 130.1 |  |  | uV |
| im3 | at most -40 | -45.6 | -40.98 | -49.51 |  |  | dBc |
| im3_stretch | at most -46 (stretch) | -45.6 | -40.98 | -49.51 |  |  | dBc |
| function_tt | -7.5 to -4.5 | -6.189 |  |  |  |  | dB |
| function | -7.5 to -4.5 | -6.189 | -6.489 | -6.129 |  |  | dB |
| stability | at most -40 | -55.42 | -56.38 | -53.39 |  |  | dB |
| power | at most 1.2 | 0.9458 |  |  |  |  | mW |
| settle | at most 20 | 10.49 | 13.2 | 10.42 |  |  | us |
| startup | at most 1 | 0.001791 | 0.002279 | 4.774e-05 |  |  | % |
| model_f0 | at most 2 |  |  |  |  |  | % |
<!-- results end -->

The f0_mismatch row is empty because one of its 40 runs failed: at slow sample 12 the passband
is distorted and the trim search stops, as the open list says. The other 39 samples of that
run gave 0.931 to 1.084 MHz (read from each sample's bench log). The model_f0 row has no bench
yet. The CI time of that whole sign-off run was 15 minutes on 8 cores.

## 2. Set-up

The kit must be installed under `$PDK_ROOT` (sky130A), with ngspice, xschem and the project's
sign-off tool `signoff` on the path. Then:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` writes the leaf netlists from xschem, runs the Python tests, and runs
`signoff run` on every configuration in `signoff/`. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`,
which holds every unmet row and every part not built yet.

## 3. Ports

The top cell `tonepass` (spice/tonepass.spice) has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | tone, DC at VCM, from a 10 kOhm source |
| OUT | output | band-pass output, about VCM - 0.6 V DC, drives 2 pF |
| VCM | output | reference for the source's DC level, drives gates only |
| TRIM3 to TRIM0 | input | static trim code, CMOS levels |

## 4. Layout of the project

The project keeps one folder a view.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota_diso, ota_sido, bias_core, bias_trim, vcm_ref, buffer |
| spice/ | hand-written levels above: vdta, ind_ground, ind_float, tonepass |
| benches/ | plain ngspice decks of the block benches and the start-up bench |
| tonepass/ | measurement, trimmed filter benches, ngspice driver and the ladder sizing model |
| signoff/ | sign-off configuration, the locked limits and the open list |
| doc/ | design review, sizing table and design failure notes |
| tests/ | pytest tests, with their own inputs in tests/cases/ |

## 5. Make targets

The targets below run from the project root.

| Target | Runs |
|---|---|
| `make netlist` | leaf netlists from xschem into build/netlist/ |
| `make sim` | every trimmed bench and the start-up bench at tt, printing their figures |
| `make test` | pytest, then `signoff run` on every configuration |
| `make results` | the results table of this file from the last sign-off run |
| `make sizing` | the ladder sizing model's tables |
| `make im3-long` | the im3 bench with twice the settling (outside CI) |
| `make ota-benches`, `make bias-benches` | block benches at tt, slow and fast |

## 6. Open items

Every row of the specification has its bench, and the whole filter runs on transistors at
every corner. The list `signoff/pending`, which CI prints, holds what is not met or not built
yet: the Verilog-A model and its agreement row, the drawn and extracted floating inductor,
the planted faults, the datasheet, the crossing runs, and the block-level misses (the
inductors' net Q at the fast corner, the OTAs' excess noise, the trim span at the fast
corner).
