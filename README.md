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
<!-- results end -->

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
