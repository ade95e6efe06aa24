.. ----------------------------------------------------------------------------
.. model.rst
.. Verilog-A model of the filter and its sweeps
.. ----------------------------------------------------------------------------

====================
1. Behavioural model
====================

The model, model/tonepass.va, is the ladder written as its nodal equations in Verilog-A and
compiled with OpenVAF by ``make model`` into build/model/tonepass.osdi. It holds only
continuous-time constructs. Every stage is a transconductor that senses its input against
VCM and drives its output from the supplies,

    i = g (v - tau dv/dt) + k3 v^3

where g is its transconductance, tau its excess delay and k3 its third-order term, with the
conductance and capacitance that it adds to each node. Each inductor is its VDTA and its
capacitor: gz charges the capacitor node z from the ladder and gx feeds z back, so
L = cz/(gx gz), with the series resistor rz of the capacitor and the conductance gzo of the
z node as its loss. Gs and Gl are transconductors wired as resistors. C1, C2 and C3 are the
ladder's capacitors with their parasitics. The buffer is a linear source follower,
gb (v(n3) - v(OUT)) - gbo v(OUT), with its output capacitance, and the 2 pF load is the
bench's. VCM is the output of vcm_ref, an admittance to the supplies, and each node's gate
capacitance to VCM couples the signal into it.

1.1 Parameters
==============

The model bench (``model`` in signoff/parts/filter.toml, tonepass/modelbench.py) measures
every parameter on the transistors at the row's own corner and at the code that its trim
search chose. It reads the top level, spice/tonepass.spice, and writes a block bench that
holds the same bias core, trim tree and vcm_ref at that code, with every stage of the top
level on nets of its own: each ladder net and each inductor's capacitor node is clamped to
an ideal VCM at vcm_ref's level by a source that can be driven, and each stage's own VCM is
clamped by a source that is never driven. Three small-signal runs from 0.5 to 2 MHz drive
the ports in turn and give each stage's admittance matrix. From it the bench fits each
transconductance with its excess delay, each node's conductance and capacitance, the share
of that capacitance that goes to VCM, the capacitor nodes' series loss, the ladder
capacitors, the buffer's transconductance and output admittance (from a test current into
OUT), and vcm_ref's output admittance. A slip in the top level or in a block therefore
reaches the model as well.

The third-order terms come from DC sweeps of each transconductor's input over +-60 mV, fitted
with a fifth-order polynomial. They are measured only by the IM3 sweep, since the agreement
row is small signal.

2. Agreement with the transistors
=================================

The model row model_f0 of the sign-off holds the model's f0 within 2 % of the transistors' at
every corner, at the same corner and code. The model bench runs the trim search exactly as the
ac bench does, measures the blocks at the chosen code, and runs the model and the transistor
filter through the same sweep of 200 points a decade from 0.2 to 5 MHz, with the same measure.
The table below is from the model bench of ``signoff run signoff/tonepass.toml``, on the
schematic netlists with ind_float extracted. The transistors' rejections are the ac bench's of
the same run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14

   * - Figure
     - tt
     - slow
     - fast
   * - Trim code
     - 8
     - 13
     - 2
   * - f0, transistors (MHz)
     - 0.99396
     - 1.04687
     - 0.98930
   * - f0, model (MHz)
     - 0.99384
     - 1.04690
     - 0.98906
   * - f0 error (%)
     - -0.012
     - +0.003
     - -0.025
   * - Gain, transistors / model (dB)
     - -6.31 / -6.27
     - -6.60 / -6.57
     - -6.04 / -5.99
   * - Ripple, transistors / model (dB)
     - 0.82 / 0.82
     - 0.60 / 0.61
     - 1.08 / 1.07
   * - Rejection 0.5 MHz, transistors / model (dB)
     - 41.5 / 41.7
     - 43.3 / 43.4
     - 42.1 / 42.3
   * - Rejection 2 MHz, transistors / model (dB)
     - 38.0 / 38.1
     - 35.4 / 35.5
     - 38.6 / 38.7
   * - L1 and L3, L2 in the model (mH)
     - 0.328, 4.08
     - 0.266, 3.28
     - 0.372, 4.63

The model's gain lies 0.03 to 0.05 dB above the transistors' and its rejections within 0.2 dB,
so the sweeps below carry the passband and the rejections as well as f0. The rows model_gain
and model_ripple, the project's own, hold the model's gain and ripple to the same limits as
the transistors'. A slip in the circuit reaches them, since the model is measured from the
circuit: the planted fault that biases Gin from Gl's tree output takes the model's gain to
-11.2 to -11.8 dB at the three corners in the fault run of the sign-off, and the model_gain
row catches it.

3. Passband and rejection over temperature and supply
=====================================================

At each process the trim code is searched on the transistors at 27 C and 1.8 V, exactly as the
ac bench does, and the model is then built and run at every pair of -40, 27 and 105 C and
1.62, 1.8 and 1.98 V, with the process's passives. The figures below come from the model,
from ``make model-sweeps`` (the model_pvt bench of the sweep configuration that
``python3 -m tonepass.modelsweep config`` writes), on the schematic netlists with ind_float
extracted.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 8 12 12 12 13 13

   * - Process
     - Temp (C)
     - VDD (V)
     - Code
     - f0 (MHz)
     - Gain (dB)
     - Ripple (dB)
     - Rejection 0.5 MHz (dB)
     - Rejection 2 MHz (dB)
   * - tt
     - -40
     - 1.62
     - 8
     - 1.018
     - -6.30
     - 1.06
     - 42.6
     - 37.0
   * - tt
     - -40
     - 1.80
     - 8
     - 1.053
     - -6.22
     - 1.05
     - 44.3
     - 35.5
   * - tt
     - -40
     - 1.98
     - 8
     - 1.085
     - -6.15
     - 1.04
     - 45.7
     - 34.0
   * - tt
     - 27
     - 1.62
     - 8
     - 0.969
     - -6.36
     - 0.78
     - 40.2
     - 39.2
   * - tt
     - 27
     - 1.80
     - 8
     - 0.994
     - -6.27
     - 0.82
     - 41.7
     - 38.1
   * - tt
     - 27
     - 1.98
     - 8
     - 1.017
     - -6.20
     - 0.84
     - 42.9
     - 37.1
   * - tt
     - 105
     - 1.62
     - 8
     - 0.937
     - -6.59
     - 0.99
     - 38.5
     - 40.5
   * - tt
     - 105
     - 1.80
     - 8
     - 0.958
     - -6.46
     - 1.01
     - 39.8
     - 39.7
   * - tt
     - 105
     - 1.98
     - 8
     - 0.976
     - -6.39
     - 1.02
     - 40.9
     - 38.9
   * - ss
     - -40
     - 1.62
     - 13
     - 1.047
     - -6.57
     - 0.61
     - 43.4
     - 35.4
   * - ss
     - -40
     - 1.80
     - 13
     - 1.082
     - -6.48
     - 0.62
     - 44.9
     - 33.9
   * - ss
     - -40
     - 1.98
     - 13
     - 1.114
     - -6.41
     - 0.63
     - 46.0
     - 32.5
   * - ss
     - 27
     - 1.62
     - 13
     - 0.975
     - -6.77
     - 0.87
     - 40.1
     - 38.5
   * - ss
     - 27
     - 1.80
     - 13
     - 1.001
     - -6.66
     - 0.84
     - 41.5
     - 37.4
   * - ss
     - 27
     - 1.98
     - 13
     - 1.023
     - -6.59
     - 0.86
     - 42.6
     - 36.5
   * - ss
     - 105
     - 1.62
     - 13
     - 0.923
     - -7.28
     - 1.22
     - 37.1
     - 40.4
   * - ss
     - 105
     - 1.80
     - 13
     - 0.946
     - -7.04
     - 1.15
     - 38.6
     - 39.6
   * - ss
     - 105
     - 1.98
     - 13
     - 0.963
     - -6.93
     - 1.13
     - 39.7
     - 38.9
   * - ff
     - -40
     - 1.62
     - 2
     - 0.991
     - -6.13
     - 1.54
     - 41.6
     - 38.3
   * - ff
     - -40
     - 1.80
     - 2
     - 1.026
     - -6.04
     - 1.53
     - 43.7
     - 36.8
   * - ff
     - -40
     - 1.98
     - 2
     - 1.059
     - -5.97
     - 1.55
     - 45.4
     - 35.4
   * - ff
     - 27
     - 1.62
     - 2
     - 0.960
     - -6.08
     - 1.18
     - 40.2
     - 39.8
   * - ff
     - 27
     - 1.80
     - 2
     - 0.986
     - -6.00
     - 1.19
     - 41.8
     - 38.7
   * - ff
     - 27
     - 1.98
     - 2
     - 1.010
     - -5.93
     - 1.18
     - 43.2
     - 37.7
   * - ff
     - 105
     - 1.62
     - 2
     - 0.948
     - -6.16
     - 1.01
     - 39.6
     - 40.4
   * - ff
     - 105
     - 1.80
     - 2
     - 0.970
     - -6.06
     - 1.04
     - 41.0
     - 39.5
   * - ff
     - 105
     - 1.98
     - 2
     - 0.989
     - -5.98
     - 1.07
     - 42.3
     - 38.7

Over the 27 points f0 spans 0.923 to 1.114 MHz, the gain -7.28 to -5.93 dB, the ripple 0.61
to 1.55 dB, and the rejections at least 37.1 dB at 0.5 MHz and 32.5 dB at 2 MHz. One point
misses a row: at ss, -40 C and 1.98 V f0 is 1.114 MHz against 1.1 MHz. The transistors gave
the same 1.114 MHz at that crossing (``make crossings``), so the model confirms the supply
sensitivity that the open list holds: at ss and -40 C f0 rises 6.4 % from 1.62 to 1.98 V,
against 6.6 % at tt and 6.9 % at ff at the same temperature. Every other row holds at every
point, and the 2 MHz rejection is lowest where f0 is highest.

4. Passband and rejection over the trim codes
=============================================

Each code is run at 27 C and 1.8 V on each process with its passives, with no search. The f0
of each code is in the datasheet's trim table beside the transistors'. The figures below come
from the model, from ``make model-sweeps`` (the model_codes bench).

.. list-table::
   :header-rows: 1
   :widths: 7 10 10 10 10 10 10 11 11 11

   * - Code
     - tt ripple (dB)
     - tt rej. 0.5 MHz (dB)
     - tt rej. 2 MHz (dB)
     - ss ripple (dB)
     - ss rej. 0.5 MHz (dB)
     - ss rej. 2 MHz (dB)
     - ff ripple (dB)
     - ff rej. 0.5 MHz (dB)
     - ff rej. 2 MHz (dB)
   * - 0
     - 1.43
     - 16.2
     - 51.3
     - 1.45
     - -0.1
     - 58.4
     - 1.36
     - 36.8
     - 42.0
   * - 1
     - 1.32
     - 20.1
     - 50.0
     - 1.37
     - -0.2
     - 57.2
     - 1.27
     - 39.3
     - 40.5
   * - 2
     - 1.25
     - 23.8
     - 48.5
     - 1.29
     - 0.1
     - 55.9
     - 1.19
     - 41.8
     - 38.7
   * - 3
     - 1.17
     - 27.1
     - 47.0
     - 1.19
     - 3.6
     - 54.6
     - 1.11
     - 44.2
     - 36.9
   * - 4
     - 1.06
     - 30.4
     - 45.4
     - 1.09
     - 9.4
     - 53.1
     - 1.02
     - 46.4
     - 34.9
   * - 5
     - 0.99
     - 33.4
     - 43.8
     - 1.00
     - 14.7
     - 51.7
     - 0.93
     - 48.3
     - 32.7
   * - 6
     - 0.90
     - 36.3
     - 42.0
     - 0.91
     - 19.4
     - 50.1
     - 0.97
     - 49.6
     - 30.4
   * - 7
     - 0.82
     - 39.0
     - 40.1
     - 0.83
     - 23.4
     - 48.5
     - 0.99
     - 50.3
     - 27.9
   * - 8
     - 0.82
     - 41.7
     - 38.1
     - 0.74
     - 27.1
     - 46.9
     - 1.03
     - 50.4
     - 25.0
   * - 9
     - 0.84
     - 44.0
     - 36.0
     - 0.68
     - 30.4
     - 45.1
     - 1.07
     - 50.2
     - 22.0
   * - 10
     - 0.88
     - 46.1
     - 33.8
     - 0.71
     - 33.5
     - 43.3
     - 1.10
     - 49.8
     - 18.5
   * - 11
     - 0.93
     - 47.6
     - 31.5
     - 0.75
     - 36.4
     - 41.4
     - 1.17
     - 49.4
     - 14.6
   * - 12
     - 0.98
     - 48.6
     - 28.9
     - 0.80
     - 39.1
     - 39.4
     - 1.21
     - 49.0
     - 10.1
   * - 13
     - 1.03
     - 49.0
     - 26.2
     - 0.84
     - 41.5
     - 37.4
     - 1.28
     - 48.6
     - 5.3
   * - 14
     - 1.10
     - 49.0
     - 23.2
     - 0.91
     - 43.7
     - 35.3
     - 1.36
     - 48.2
     - 1.2
   * - 15
     - 1.18
     - 48.8
     - 20.1
     - 0.97
     - 45.4
     - 33.1
     - 1.44
     - 47.8
     - -0.4

The ripple stays between 0.68 and 1.45 dB at every code. The rejections follow f0: a code
that puts f0 well below 1 MHz loses rejection at 0.5 MHz, and one well above loses it at 2 MHz,
which the trim only reaches when it is set wrong for its process. At the codes that the
search picks (8, 13 and 2) and their neighbours every figure meets its row.

5. IM3 against tone amplitude and spacing
=========================================

The IM3 sweep runs the trim search on the transistors at the sign-off's three corners, measures
every parameter with the third-order terms at the chosen code, and drives the model with two
equal tones centred on 1 MHz from the 10 kOhm source. Each record is 40 us long after 40 us of
settling, so every tone and product holds whole periods, and the figure is the worse product
against its nearer tone, as in the im3 bench. The figures below come from the model, from
``make model-sweeps`` (the model_im3 bench), with the third-order terms measured on the
schematic netlists with ind_float extracted. The first three rows hold the spacing at 100 kHz,
the last three the amplitude at 25 mVpp.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Tones
     - tt, code 8 (dBc)
     - slow, code 13 (dBc)
     - fast, code 2 (dBc)
   * - 6.25 mVpp, 100 kHz
     - -69.5
     - -64.1
     - -76.0
   * - 12.5 mVpp, 100 kHz
     - -57.5
     - -52.1
     - -64.0
   * - 25 mVpp, 100 kHz
     - -45.7
     - -40.3
     - -51.9
   * - 50 mVpp, 100 kHz
     - -34.4
     - -29.2
     - -39.7
   * - 100 mVpp, 100 kHz
     - -24.9
     - -20.2
     - -27.0
   * - 25 mVpp, 50 kHz
     - -49.1
     - -42.0
     - -54.0
   * - 25 mVpp, 200 kHz
     - -46.1
     - -37.3
     - -53.5
   * - 25 mVpp, 400 kHz
     - -51.0
     - -52.0
     - -58.9

The products rise 11 to 12 dB for each doubling of the tones up to 50 mVpp, as third-order
products should. From 50 to 100 mVpp they rise 9.5 and 9.0 dB at tt and slow, where the stages
begin to compress, and 12.7 dB at fast. They are worst at a spacing of 100 to 200 kHz, where the
products fall inside the passband near its edges, and fall at 400 kHz, where the products at
0.6 and 1.4 MHz lie outside it.

The model does not reproduce the transistors' IM3 at the specification's point (25 mVpp,
100 kHz). It gives -45.7, -40.3 and -51.9 dBc at tt, slow and fast where the im3 bench of the
sign-off run gives -50.9, -44.4 and -47.8 dBc: 4 to 5 dB pessimistic at tt and slow and 4 dB
optimistic at fast. Its third-order terms are static, fitted over +-60 mV at DC, while in the
filter the stages see swings of different size and phase at 1 MHz, the second-order terms that
mix with the tones are left out, and the buffer is linear. The IM3 sweep therefore shows how
IM3 moves with amplitude and spacing, not figures to hold against the row, which stays with the
transistors.

6. Limits of the model
======================

The model is linear in each node's capacitance and conductance, and its excess delays are
first-order, fitted from 0.5 to 2 MHz, so it departs from the transistors most far out of
band (0.9 dB at 5 MHz at tt). The buffer carries no third-order term. The third-order terms are
fitted over +-60 mV from DC sweeps, so they hold for the swings of the rows, not for
overload. The model holds no noise, and the noise row stays with the transistors.
