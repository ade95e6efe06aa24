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

The datasheet ("Tonepass: 1 MHz pilot-tone band-pass filter on SKY130") gives the ports, the
operating conditions, the figures at
every corner, the trim table, the typical curves and the behavioural model's agreement.

```
     Cin   +------+   n1                  nm                n3     +--------+
 IN --||---| Gin  |---+----+--[ L2: VDTA + CL2 ]--+--||C2||--+------| buffer |----> OUT (2 pF)
 (10k src) +------+   |    |                      |          |     +--------+
                     Gs   C1   L1: VDTA+CL1       |    C3   L3: VDTA+CL3   Gl
                      |    |    |                           |    |          |
                     VCM  VSS  VCM                         VSS  VCM        VCM
 TRIM[3:0] --> bias_trim <-- bias_core (beta multiplier, res_high_po, start-up)
                  |-------> tail currents of Gin Gs Gl and the six VDTA stages, buffer
 vcm_ref (replica of the OTA input pair on the tree, 120k and 50 pF) --> VCM
 supply_reset --> empties vcm_ref's start-up timer whenever the supply falls
```

## 1. Results

The table below is written by `make results` from the last whole sign-off run. Every figure is
taken after trim, with the code chosen at 27 C and 1.8 V on the same corner and mismatch sample.
Every filter figure comes from the three inductors drawn and extracted (capacitance only, with
the parallel units of the extraction merged) in the filter, with every other block on its
transistor schematic.

<!-- results begin -->
Figures from `signoff run signoff/tonepass.toml`, with the inductors ind_float and ind_ground extracted (capacitance only, parallel units merged) in the filter and every other block on its schematic; an empty cell was not run or not measured.

| Row | Limit | tt | slow | fast | ss_cold_high_supply | ss_hot_low_supply | slow mismatch | fast mismatch | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| f0 | 0.9 to 1.1 | 0.9809 | 1.015 | 1.032 | 1.02 | 0.9661 |  |  | MHz | schematic, inductors extracted |
| f0_mismatch | 0.9 to 1.1 |  |  |  |  |  | 1.054 | 1.053 | MHz | schematic, inductors extracted |
| f0_stretch | 0.95 to 1.05 (stretch) | 0.9809 | 1.015 | 1.032 | 1.02 | 0.9661 |  |  | MHz | schematic, inductors extracted |
| gain | -7.5 to -4.5 | -6.557 | -6.603 | -6.581 | -6.453 | -7.603 |  |  | dB | schematic, inductors extracted |
| reject_500k | at least 30 | 35.71 | 36.74 | 36.02 | 36.76 | 35.65 |  |  | dB | schematic, inductors extracted |
| reject_2m | at least 30 | 38.71 | 37 | 36.55 | 36.86 | 38.51 |  |  | dB | schematic, inductors extracted |
| noise | at most 150 | 105.9 | 84.73 | 132 | 84.61 | 127.5 |  |  | uV | schematic, inductors extracted |
| im3 | at most -40 | -47.12 | -50.12 | -45.95 | -53.03 | -34.17 |  |  | dBc | schematic, inductors extracted |
| im3_stretch | at most -46 (stretch) | -47.12 | -50.12 | -45.95 | -53.03 | -34.17 |  |  | dBc | schematic, inductors extracted |
| function_tt | -7.5 to -4.5 | -7.123 |  |  |  |  |  |  | dB | schematic, inductors extracted |
| function | -7.5 to -4.5 | -7.123 | -7.057 | -7.146 | -6.885 | -8.017 |  |  | dB | schematic, inductors extracted |
| stability | at most -40 | -57.81 | -61.95 | -55.78 | -60.38 | -56.52 |  |  | dB | schematic, inductors extracted |
| power | at most 1.2 | 1.106 |  |  |  |  |  |  | mW | schematic, inductors extracted |
| settle | at most 20 | 12.25 | 16.09 | 12.03 | 14.76 | 13.35 |  |  | us | schematic, bias blocks and their loads |
| startup | at most 1 | 0.008563 | 0.01037 | 0.0009418 | 0.01012 | 0.0035 |  |  | % | schematic, bias blocks and their loads |
| model_f0 | at most 2 | 0.00309 | 0.03425 | 0.01643 | 0.001575 | 0.09912 |  |  | % | model |
| gain_mismatch | -7.5 to -4.5 |  |  |  |  |  | -7.089 | -6.987 | dB | schematic, inductors extracted |
| reject_500k_mismatch | at least 30 |  |  |  |  |  | 35.64 | 35.52 | dB | schematic, inductors extracted |
| reject_2m_mismatch | at least 30 |  |  |  |  |  | 34.94 | 35.32 | dB | schematic, inductors extracted |
| ripple_mismatch | at most 2 |  |  |  |  |  | 1.984 | 2.434 | dB | schematic, inductors extracted |
| ripple | at most 2 | 1.631 | 1.398 | 1.973 | 1.463 | 1.989 |  |  | dB | schematic, inductors extracted |
| im3_neighbour | at most -40 | -53.05 | -43.58 | -50.03 | -46.53 | -34.42 |  |  | dBc | schematic, inductors extracted |
| psrr | at least 30 | 28.65 | 26.29 | 29.4 | 29.11 | 22.4 |  |  | dB | schematic, inductors extracted |
| psrr_mismatch | at least 30 |  |  |  |  |  | 25.73 | 28.88 | dB | schematic, inductors extracted |
| psrr_goal | at least 40 (stretch) | 28.65 | 26.29 | 29.4 | 29.11 | 22.4 |  |  | dB | schematic, inductors extracted |
| input_low_gain | -7.5 to -4.5 | -6.557 | -6.603 | -6.581 | -6.453 | -7.603 |  |  | dB | schematic, inductors extracted |
| input_high_gain | -7.5 to -4.5 | -6.557 | -6.603 | -6.581 | -6.453 | -7.603 |  |  | dB | schematic, inductors extracted |
| blocker | -1 to 1 | -0.03858 | -0.1676 | -0.04095 | -0.1735 | 0.06344 |  |  | dB | schematic, inductors extracted |
| blocker_product | at most -40 (stretch) | -28.5 | -29.47 | -26.12 | -28.53 | -32.38 |  |  | dBc | schematic, inductors extracted |
| settle_input | at most 20 | 11.27 | 14.31 | 11.78 | 12.67 | 12.1 |  |  | us | schematic, inductors extracted |
| settle_restart | at most 20 | 12.17 | 12.99 | 11.76 | 11.97 | 12 |  |  | us | schematic, inductors extracted |
| drift_supply | at most 1 | 0.4473 | 0.7211 | 0.2916 |  |  |  |  | % | schematic, inductors extracted |
| drift_temp | at most 6 | 0.2927 | 4.357 | 3.771 |  |  |  |  | % | schematic, inductors extracted |
| model_gain | -7.5 to -4.5 | -6.526 | -6.586 | -6.541 | -6.43 | -7.553 |  |  | dB | model |
| model_ripple | at most 2 | 1.612 | 1.41 | 1.909 | 1.453 | 2.021 |  |  | dB | model |
<!-- results end -->

The rows model_f0, model_gain and model_ripple are the Verilog-A model's, built from block
measurements on the same netlists at the same corner and code; every other row is the
transistors'. Three rows of the specification are missed at ss_hot_low_supply, the slow part
at 105 C and 1.62 V, which the locked limits now hold as a corner: im3 (-34.2 dBc against
-40 dBc), gain (-7.60 dB against -7.5 dB) and function (-8.02 dB). The im3 miss belongs to
the slow part at 105 C over the whole supply range, not to the low supply alone: the im3 bench
gives -34.3 dBc at 1.8 V and -34.7 dBc at 1.98 V there (schematic with both inductors
extracted, "Crossings", section 1.4), and the sign-off measures it at 1.62 V. Of the project's own rows,
the supply rejection of 30 dB is missed at every corner (22.4 to 29.4 dB), and the ripple over
mismatch on 9 of 40 samples (worst 2.43 dB at fast). f0 holds its row at every corner, with
1.020 MHz at ss_cold_high_supply where the earlier reference gave 1.114 MHz, and at a fixed
code it moves at most 0.72 % over the supply and 4.36 % over temperature (drift rows). The
input range rows and the blocker row are met wherever the gain row is. The specification's
settle row is taken on the bias blocks with stand-ins for the OTAs' bias diodes, and the
project's row settle_input on the whole filter from the same supply ramp, with the source's
DC level at either end of the input range, and the project's row settle_restart on the
whole filter from its operating point through a supply cut of 2, 5, 10 and 20 us and the
same ramp. "Rows and goals still missed" gives each miss with its analysis and attempts, and
`signoff/pending` lists them.

The drawn inductors meet their loss rows on their own configurations at every corner but one:
ind_float gives -0.165, +0.095, -0.371, -0.069 and +0.386 %, and ind_ground -0.174, +0.224,
-0.044 and +0.529 % at tt, slow, ss_cold_high_supply and ss_hot_low_supply, while at fast
its block bench finds a second operating point of the cell ("Rows and goals still missed",
section 1.5).
ind_float ends SIGNOFF PASS, and tonepass and ind_ground end SIGNOFF OPEN, with every
failure on the open list.

## 2. Set-up

The kit must be installed under `$PDK_ROOT` (sky130A), with ngspice, OpenVAF, xschem and the
project's sign-off tool `signoff` on the path. Then:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` writes the leaf netlists from xschem, draws both inductors with Magic and merges
the parallel units of their extraction, compiles the Verilog-A model with OpenVAF, runs the
Python tests, and runs `signoff run` on every configuration in `signoff/`: the filter
(`tonepass.toml`) and the drawn floating and grounded inductors (`ind_float.toml` and
`ind_ground.toml`, each with DRC, LVS, extraction, its planted layout fault and its loss
row). The whole of it took 39 min 13 s on eight cores with nothing else running, over CI's aim
of 30 minutes ("Bench costs"). The sign-off tool `signoff` is a tool the project needs, as
are ngspice, OpenVAF, xschem, Magic, netgen and KLayout. Only a last line of `SIGNOFF PASS`
is signed off;
`SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which
holds every unmet row and every part not built yet.

## 3. Ports

The top cell `tonepass` (spice/tonepass.spice) has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | tone from a 10 kOhm source, AC-coupled; its DC level anywhere from VCM - 0.3 V to VCM + 0.3 V |
| OUT | output | band-pass output, about VCM - 0.6 V DC, drives 2 pF |
| VCM | output | the filter's reference, about 0.7 to 0.85 V from VSS, drives gates only |
| TRIM3 to TRIM0 | input | static trim code, CMOS levels |

## 4. Layout of the project

The project keeps one folder a view.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota_diso, ota_sido, bias_core, bias_trim, vcm_ref, supply_reset, buffer, and their generators |
| layout/ | the Magic drawing scripts of ind_float and ind_ground, the procedures that both use, and the script of their pictures |
| model/ | the Verilog-A model of the filter |
| spice/ | hand-written levels above: ind_ground, ind_float, tonepass |
| benches/ | plain ngspice decks of the block benches and the start-up bench |
| tonepass/ | measurement, trimmed filter benches, model bench and sweeps, ngspice driver, ladder sizing model, datasheet plots |
| signoff/ | sign-off configuration, the locked limits and the open list |
| doc/ | datasheet and its plots, behavioural model and its sweeps, design review, sizing table, mismatch and crossing runs, goals still missed, design failure notes |
| tests/ | pytest tests, their own inputs in tests/cases/, the planted faults and test slips in tests/faults/ |

## 5. Make targets

The targets below run from the project root.

| Target | Runs |
|---|---|
| `make netlist` | leaf netlists from xschem into build/netlist/ |
| `make sim` | the start-up bench and the trimmed benches startup_input, restart, ac, drift, im3, blocker and function, each once at tt with no mismatch, naming each as it starts (about 25 minutes) |
| `make test` | pytest, then `signoff run` on every configuration |
| `make results` | the results table of this file from the last sign-off run |
| `make sizing` | the ladder sizing model's tables |
| `make im3-long` | the im3 bench with twice the settling (outside CI) |
| `make ota-benches`, `make bias-benches` | block benches at tt, slow and fast (outside CI) |
| `make layout`, `make picture` | the GDS of ind_float and ind_ground, and their pictures in doc/images/ |
| `make ac-mismatch-100` | the ac bench on 100 mismatch samples at slow and fast, with its spread (outside CI) |
| `make ac-mismatch-extremes` | the same at ss_hot_low_supply and ss_cold_high_supply, where f0 is lowest and highest (outside CI) |
| `make drift`, `make noise-shares` | f0 at a fixed code over supply and temperature, and each stage's share of the noise, at tt, slow and fast (outside CI) |
| `make timetable` | the bench time table of "Bench costs" from the last sign-off run |
| `make trim-span` | every code's f0 at 27 C and 1.8 V on each process (outside CI) |
| `make crossings` | each block's shortest bench and the trimmed ac bench at the four crossed corners (outside CI) |
| `make model` | the Verilog-A model, compiled with OpenVAF into build/model/ |
| `make model-sweeps` | the model over the trim codes, over temperature and supply, and its IM3 over tone amplitude and spacing (outside CI) |
| `make datasheet` | the datasheet's plots in doc/images/ from the sign-off run, the trim span and the model sweeps |

## 6. Open items

The list `signoff/pending`, which CI prints, holds every row still missed and every part not
built yet, each with its best figure and its attempts ("Rows and goals still missed"). Three
rows of the specification are missed at ss_hot_low_supply (im3, gain and function), and im3 is
missed on the slow part at 105 C at every supply, so not every binding row is met. The
project's own rows that are missed are the supply rejection, the ripple over mismatch, the IM3
at the neighbour code and the two input rows at ss_hot_low_supply, the model's rows there, and
the grounded inductor's loss at fast. The whole CI run takes longer than its 30-minute aim. The
automatic tuning mode, power-down and the whole macro's layout are not built yet.
