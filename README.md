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

The datasheet, doc/datasheet.rst, gives the ports, the operating conditions, the figures at
every corner, the trim table, the typical curves and the behavioural model's agreement.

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
| f0 | 0.9 to 1.1 | 0.994 | 1.047 | 0.9893 |  |  | MHz |
| f0_mismatch | 0.9 to 1.1 |  |  |  | 1.055 | 0.967 | MHz |
| f0_stretch | 0.95 to 1.05 (stretch) | 0.994 | 1.047 | 0.9893 |  |  | MHz |
| gain | -7.5 to -4.5 | -6.308 | -6.602 | -6.039 |  |  | dB |
| reject_500k | at least 30 | 41.5 | 43.26 | 42.12 |  |  | dB |
| reject_2m | at least 30 | 38.01 | 35.37 | 38.57 |  |  | dB |
| noise | at most 150 | 104.5 | 84.43 | 128.7 |  |  | uV |
| im3 | at most -40 | -50.93 | -44.41 | -47.83 |  |  | dBc |
| im3_stretch | at most -46 (stretch) | -50.93 | -44.41 | -47.83 |  |  | dBc |
| function_tt | -7.5 to -4.5 | -6.311 |  |  |  |  | dB |
| function | -7.5 to -4.5 | -6.311 | -6.712 | -6.062 |  |  | dB |
| stability | at most -40 | -59.73 | -64.22 | -57.35 |  |  | dB |
| power | at most 1.2 | 0.9831 |  |  |  |  | mW |
| settle | at most 20 | 11.05 | 14.81 | 10.62 |  |  | us |
| startup | at most 1 | 0.00264 | 0.003737 | 5.14e-05 |  |  | % |
| model_f0 | at most 2 | 0.01194 | 0.00252 | 0.02451 |  |  | % |
| gain_mismatch | -7.5 to -4.5 |  |  |  | -7.152 | -6.586 | dB |
| reject_500k_mismatch | at least 30 |  |  |  | 40.32 | 40.17 | dB |
| reject_2m_mismatch | at least 30 |  |  |  | 34.92 | 37.75 | dB |
| ripple_mismatch | at most 2 |  |  |  | 1.444 | 1.757 | dB |
| ripple | at most 2 | 0.8155 | 0.5983 | 1.078 |  |  | dB |
| im3_neighbour | at most -40 | -53.87 | -52.55 | -40.61 |  |  | dBc |
| model_gain | -7.5 to -4.5 | -6.269 | -6.569 | -5.985 |  |  | dB |
| model_ripple | at most 2 | 0.817 | 0.6116 | 1.066 |  |  | dB |
<!-- results end -->

The rows model_f0, model_gain and model_ripple are the Verilog-A model's, built from block
measurements on the same netlists at the same corner and code; every other row is the
transistors'. The model agrees with the transistors on f0 within 0.025 % at every corner. The
f0_stretch row at slow (1.047 MHz) and the im3_stretch row at slow (-44.4 dBc) show how the
slow corner trims: code 13 was chosen there, 1.96 % above the 0.982 MHz target at 27 C, and at
-40 C and 1.62 V f0 is a further 4.6 % higher. At the neighbouring code 12 the IM3 at slow is
-52.5 dBc. The IM3 at fast at the neighbouring code 1 (-40.6 dBc) is the nearest to its limit.
The drawn floating inductor meets its loss row at every corner on its own configuration
(-0.008, +0.308 and -0.348 %) with DRC, LVS and extraction clean. Both configurations end
SIGNOFF PASS.

## 2. Set-up

The kit must be installed under `$PDK_ROOT` (sky130A), with ngspice, OpenVAF, xschem and the
project's sign-off tool `signoff` on the path. Then:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` writes the leaf netlists from xschem, draws the floating inductor with Magic,
compiles the Verilog-A model with OpenVAF, runs the Python tests, and runs `signoff run` on every configuration in `signoff/`: the filter
(`tonepass.toml`) and the drawn floating inductor (`ind_float.toml`, with DRC, LVS, extraction
and its loss row). The sign-off tool `signoff` is a tool the project needs, as are ngspice,
OpenVAF, xschem, Magic, netgen and KLayout. Only a last line of `SIGNOFF PASS` is signed off;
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
| model/ | the Verilog-A model of the filter |
| spice/ | hand-written levels above: vdta, ind_ground, ind_float, tonepass |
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
| `make model` | the Verilog-A model, compiled with OpenVAF into build/model/ |
| `make model-sweeps` | the model over the trim codes, over temperature and supply, and its IM3 over tone amplitude and spacing (outside CI) |
| `make datasheet` | the datasheet's plots in doc/images/ from the sign-off run, the trim span and the model sweeps |

## 6. Open items

The list `signoff/pending`, which CI prints, holds the project's own design goals that are
still missed, each with its best figure and its attempts (doc/goals.rst). Every row, part and
fault of the specification is built, and every binding row is met. The IM3 stretch row, which
gates nothing, is missed at slow and stands on that list.
