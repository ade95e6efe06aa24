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
Every filter figure comes from the floating inductor ind_float drawn and extracted (capacitance
only) in the filter, with every other block on its transistor schematic.

<!-- results begin -->
Figures from `signoff run signoff/tonepass.toml`, with ind_float extracted (capacitance only) and every other block on its schematic; an empty cell was not run or not measured.

| Row | Limit | tt | slow | fast | slow mismatch | fast mismatch | Unit |
|---|---|---|---|---|---|---|---|
| f0 | 0.9 to 1.1 | 1.004 | 1.013 | 0.9916 |  |  | MHz |
| f0_mismatch | 0.9 to 1.1 |  |  |  | 1.062 | 0.9571 | MHz |
| f0_stretch | 0.95 to 1.05 (stretch) | 1.004 | 1.013 | 0.9916 |  |  | MHz |
| gain | -7.5 to -4.5 | -6.341 | -6.592 | -6.048 |  |  | dB |
| reject_500k | at least 30 | 42.82 | 42.48 | 43.05 |  |  | dB |
| reject_2m | at least 30 | 38.35 | 37.68 | 39.27 |  |  | dB |
| noise | at most 150 | 107.3 | 86.28 | 132.2 |  |  | uV |
| im3 | at most -40 |  |  |  |  |  | dBc |
| im3_stretch | at most -46 (stretch) |  |  |  |  |  | dBc |
| function_tt | -7.5 to -4.5 | -6.336 |  |  |  |  | dB |
| function | -7.5 to -4.5 | -6.336 | -6.569 | -6.079 |  |  | dB |
| stability | at most -40 | -55.48 | -60 | -53.39 |  |  | dB |
| power | at most 1.2 | 0.9722 |  |  |  |  | mW |
| settle | at most 20 | 10.61 | 14.25 | 10.56 |  |  | us |
| startup | at most 1 | 0.002595 | 0.003618 | 5.12e-05 |  |  | % |
| model_f0 | at most 2 |  |  |  |  |  | % |
| gain_mismatch | -7.5 to -4.5 |  |  |  | -7.295 | -6.564 | dB |
| reject_500k_mismatch | at least 30 |  |  |  | 40.72 | 40.84 | dB |
| reject_2m_mismatch | at least 30 |  |  |  | 34.89 | 38.35 | dB |
| ripple_mismatch | at most 2 |  |  |  | 1.668 | 2.168 | dB |
| ripple | at most 2 | 1.124 | 0.9315 | 1.439 |  |  | dB |
| im3_neighbour | at most -40 |  |  |  |  |  | dBc |
<!-- results end -->

The im3 rows are empty because every im3 run of that sign-off run stopped on a testbench bug
that has since been fixed (the save list of the transient was left in force, so the next
witness printed nothing). Rerun alone after the fix, the im3 bench gave -50.5, -49.9 and
-49.1 dBc at tt, slow and fast at the chosen code, and -57.8, -42.7 and -41.0 dBc at the
neighbouring code. The ripple_mismatch row is missed at three fast samples (2.06 to 2.17 dB),
as the open list says. The drawn floating inductor meets its loss row at every corner on its
own configuration: +0.016, +0.328 and -0.317 % at tt, slow and fast, with DRC, LVS and
extraction clean. The model_f0 row has no bench yet. The sign-off run took 30 minutes on 4
cores with other simulations sharing the machine. The whole of .ci/run took 25 minutes in a fresh clone with an empty HOME, on 8 cores shared with three other simulations.

## 2. Set-up

The kit must be installed under `$PDK_ROOT` (sky130A), with ngspice, xschem and the project's
sign-off tool `signoff` on the path. Then:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` writes the leaf netlists from xschem, draws the floating inductor with Magic, runs
the Python tests, and runs `signoff run` on every configuration in `signoff/`: the filter
(`tonepass.toml`) and the drawn floating inductor (`ind_float.toml`, with DRC, LVS, extraction
and its loss row). The sign-off tool `signoff` is a tool the project needs, as are ngspice,
xschem, Magic, netgen and KLayout. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which
holds every unmet row and every part not built yet.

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
| xschem/ | leaf cells: ota_diso, ota_sido, bias_core, bias_trim, vcm_ref, buffer, and their generators |
| layout/ | the Magic drawing script of ind_float and the script of its picture |
| spice/ | hand-written levels above: vdta, ind_ground, ind_float, tonepass |
| benches/ | plain ngspice decks of the block benches and the start-up bench |
| tonepass/ | measurement, trimmed filter benches, ngspice driver and the ladder sizing model |
| signoff/ | sign-off configuration, the locked limits and the open list |
| doc/ | design review, sizing table, mismatch and crossing runs, design failure notes, layout picture |
| tests/ | pytest tests, their own inputs in tests/cases/, the planted layout fault in tests/faults/ |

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
| `make ota-benches`, `make bias-benches` | block benches at tt, slow and fast (outside CI) |
| `make layout`, `make picture` | the GDS of ind_float, and its picture in doc/images/ |
| `make ac-mismatch-100` | the ac bench on 100 mismatch samples at slow and fast, with its spread (outside CI) |
| `make trim-span` | every code's f0 at 27 C and 1.8 V on each process (outside CI) |
| `make crossings` | each block's shortest bench and the trimmed ac bench at the four crossed corners (outside CI) |

## 6. Open items

The list `signoff/pending`, which CI prints, holds what is not met or not built yet: the
Verilog-A model and its agreement row, the circuit faults, the tests of the trimmed benches'
figure code, the datasheet, and the design goals still missed, each with its best figure.
