.. ----------------------------------------------------------------------------
.. model.rst
.. Verilog-A model of the filter and its sweeps
.. ----------------------------------------------------------------------------

====================
1. Behavioural model
====================

The model, model/tonepass.va, is the ladder written as its nodal equations in Verilog-A and
compiled with OpenVAF by ``make model`` into build/model/tonepass.osdi. It holds only
continuous-time constructs. Every stage is a transconductor that senses its input against VCM
and drives its output from the supplies,

    i = g (v - tau dv/dt) + k3 v^3

where g is its transconductance, tau its excess delay and k3 its third-order term, with the
conductance and capacitance that it adds to each node. IN is AC-coupled: Cin joins IN to Gin's
gates (node g of the model), Cdiv and Gin's gate capacitance return g to the supplies, and Rin
holds g at VCM, so Gin sees the source through the divider

    v(g) = v(IN) Cin / (Cin + Cdiv + Cg)

above the corner that Rin sets with the divider. Each inductor is its VDTA and its capacitor:
gz charges the capacitor node z from the ladder and gx feeds z back, so L = cz/(gx gz), with
the series resistor rz of the capacitor and the conductance gzo of the z node as its loss. Gs
and Gl are transconductors wired as resistors. C1, C2 and C3 are the ladder's capacitors with
their parasitics. The buffer is a linear source follower, gb (v(n3) - v(OUT)) - gbo v(OUT),
with its output capacitance, and the 2 pF load is the bench's. VCM is the output of vcm_ref, an
admittance to the supplies, and the gate capacitance of each node to VCM couples the signal
into it.

1.1 Parameters
==============

The model bench (``model`` in signoff/parts/filter.toml, tonepass/modelbench.py) measures every
parameter on the transistors at the row's own corner and at the code that its trim search
chose. It reads the top level, spice/tonepass.spice, and writes a block bench that holds the
same bias core, trim tree and vcm_ref at that code, with every group of stages on nets of its
own. Each signal net and each inductor's capacitor node is clamped to an ideal VCM at vcm_ref's
level by a source that can be driven, and each group's own VCM is clamped by a source that is
never driven. The groups are formed from what the top level lists:

- Instances of one cell on exactly the same nets and parameters are parallel copies. They share
  their nets in the block bench, so they are measured together, on their own bias output, and
  take one place in the model with their admittances summed (the two Gin copies).
- Passives that share a signal net form one group: the input network (Cin, Cdiv, Rin), C1, and
  C2 with C3. A passive on VCM alone loads vcm_ref and is measured with it.

Three small-signal runs from 0.5 to 2 MHz drive the ports in turn and give each group's
admittance matrix. From it the bench fits each transconductance with its excess delay, each
node's conductance and capacitance, the share of that capacitance that goes to VCM, the
capacitor nodes' series loss, Cin, Cdiv and Rin, the ladder capacitors, the buffer's
transconductance and output admittance, and vcm_ref's output admittance. A slip in the top
level or in a block therefore reaches the model as well. The buffer's and vcm_ref's admittances
are taken with a test current of 0.1 mA, which moves OUT and VCM by about as much as the clamps
move their nets. A unit current disturbed the other stages' readings through the bias tree. The
block bench carries the filter benches' witness resistor, and every point fails unless it reads
the temperature and supply that were meant.

The third-order terms come from DC sweeps of each transconductor's input over +-60 mV, fitted
with a fifth-order polynomial. They are measured only by the IM3 sweep, since the agreement row
is small signal.

The parameters that the input network adds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 48 20

   * - Parameter
     - Element
     - tt, code 8
   * - cin
     - Cin, IN to g
     - 2.016 pF
   * - cdiv
     - Cdiv and the strays of the network, g to the supplies
     - 1.666 pF
   * - rin
     - Rin, g to VCM
     - 2.69 MOhm
   * - cgin
     - gate capacitance of both Gin copies, g to the supplies
     - 87 fF
   * - cvg
     - gate capacitance of both Gin copies, g to VCM
     - 103 fF
   * - gin
     - transconductance of both Gin copies
     - 260 uS

The values come from the model bench of ``signoff sim signoff/tonepass.toml model --corner tt
--samples 0 -j 1`` (its model_params.txt), with ind_float and ind_ground extracted and every
other block on its schematic.

2. Agreement with the transistors
=================================

The model row model_f0 of the sign-off holds the model's f0 within 2 % of the transistors' at
every corner, at the same corner and code. The model bench runs the trim search exactly as the
ac bench does, measures the blocks at the chosen code, and runs the model and the transistor
filter through the same sweep of 200 points a decade from 0.2 to 5 MHz, with the same measure.
The table below is from ``signoff sim signoff/tonepass.toml model --corner CORNER --samples 0
-j 1`` at each corner, with ind_float and ind_ground extracted and every other block on its
schematic. The transistors' figures are those of the same run's response.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 17 17

   * - Figure
     - tt
     - slow
     - fast
     - ss_cold_high_supply
     - ss_hot_low_supply
   * - Trim code
     - 8
     - 13
     - 2
     - 13
     - 13
   * - f0, transistors (MHz)
     - 0.98076
     - 1.01525
     - 0.99226
     - 1.02033
     - 0.96614
   * - f0, model (MHz)
     - 0.98032
     - 1.01556
     - 0.99206
     - 1.02034
     - 0.96518
   * - f0 error (%)
     - -0.045
     - +0.031
     - -0.020
     - +0.002
     - -0.099
   * - Gain, transistors / model (dB)
     - -6.57 / -6.53
     - -6.60 / -6.58
     - -6.54 / -6.50
     - -6.45 / -6.43
     - -7.60 / -7.55
   * - Ripple, transistors / model (dB)
     - 1.53 / 1.52
     - 1.40 / 1.42
     - 1.93 / 1.88
     - 1.46 / 1.45
     - 1.99 / 2.02
   * - Rejection 0.5 MHz, transistors / model (dB)
     - 35.7 / 35.8
     - 36.7 / 36.6
     - 35.5 / 35.7
     - 36.8 / 36.8
     - 35.6 / 35.6
   * - Rejection 2 MHz, transistors / model (dB)
     - 38.7 / 38.8
     - 37.0 / 37.0
     - 38.4 / 38.5
     - 36.9 / 36.9
     - 38.5 / 38.6
   * - L1 and L3, L2 in the model (mH)
     - 0.335, 4.24
     - 0.282, 3.53
     - 0.368, 4.67
     - 0.279, 3.49
     - 0.293, 4.13

The model's f0 lies within 0.1 % of the transistors', its gain within 0.05 dB (above theirs at
every corner), its ripple within 0.06 dB and its rejections within 0.22 dB. From 0.2 to 2 MHz
the two responses differ by at most 0.27 dB. The rows model_gain and model_ripple, the
project's own, hold the model's gain and ripple to the same limits as the transistors'. At
ss_hot_low_supply both miss: the gain is -7.55 dB, where the transistors' -7.60 dB misses the
gain row too, and the ripple 2.02 dB, where the transistors' 1.99 dB meets its row by 0.01 dB.
The model's ripple reads 0.03 dB high there, which is within its agreement but enough to cross
the limit.

A slip in the circuit reaches the model, since the model is measured from the circuit. With
both Gin copies biased from Gl's tree output, the blocks at tt, code 8 read 86 uS for Gin and
43 uS for Gl, against 254 and 96 uS. From 0.8 to 1.2 MHz the model's response then lies between
-12.7 and -15.7 dB, within 0.11 dB of the transistors' at every 0.1 MHz. The passband is then
too misshapen to measure (a lobe within 1.2 dB of the peak lies outside the -3 dB edges), so
the trim search of the bench stops at the first code, and model_gain and the other model rows
get no value. These figures come from the model bench's block deck and the ac bench's deck, run
outside signoff with the patched top level at tt, with ind_float extracted and ind_ground on
its schematic.

3. Fixed-code drift beside the transistors
==========================================

At each process the trim code is searched on the transistors at 27 C and 1.8 V, exactly as the
drift bench does, and held while the supply moves over 1.62, 1.8 and 1.98 V at 27 C and the
temperature over -40, 27 and 105 C at 1.8 V. The model is built from the blocks at every point.
The model's figures come from the model_pvt bench of the sweep configuration that ``python3 -m
tonepass.modelsweep config`` writes, run as ``signoff sim CONFIG model_pvt --corner
tt_27_180,ss_27_180,ff_27_180 --samples 0 -j 1``. The transistors' figures come from ``signoff
sim signoff/tonepass.toml drift --corner tt,slow,fast --samples 0 -j 1``, whose columns ss and
ff are the corners slow and fast. Both are on the schematic netlists with ind_float and
ind_ground extracted, with the trim target at 1.000 MHz. ``make model-drift`` runs
both and writes build/model/sweeps/drift.csv with ``python3 -m tonepass.modelsweep drift``. The
drift is the highest less the lowest f0 of a sweep, in % of f0 at 1.8 V and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt, model
     - tt, transistors
     - ss, model
     - ss, transistors
     - ff, model
     - ff, transistors
   * - Trim code
     - 8
     - 8
     - 13
     - 13
     - 3
     - 3
   * - f0 at 1.62 V, 27 C (MHz)
     - 0.9781
     - 0.9783
     - 0.9918
     - 0.9920
     - 1.0075
     - 1.0075
   * - f0 at 1.80 V, 27 C (MHz)
     - 0.9808
     - 0.9810
     - 0.9962
     - 0.9966
     - 1.0094
     - 1.0095
   * - f0 at 1.98 V, 27 C (MHz)
     - 0.9824
     - 0.9826
     - 0.9987
     - 0.9992
     - 1.0104
     - 1.0105
   * - f0 at -40 C, 1.8 V (MHz)
     - 0.9793
     - 0.9793
     - 1.0187
     - 1.0189
     - 0.9926
     - 0.9922
   * - f0 at 27 C, 1.8 V (MHz)
     - 0.9808
     - 0.9810
     - 0.9962
     - 0.9966
     - 1.0094
     - 1.0095
   * - f0 at 105 C, 1.8 V (MHz)
     - 0.9820
     - 0.9822
     - 0.9750
     - 0.9755
     - 1.0301
     - 1.0303
   * - Supply drift (%)
     - 0.44
     - 0.45
     - 0.70
     - 0.72
     - 0.28
     - 0.29
   * - Temperature drift (%)
     - 0.27
     - 0.29
     - 4.39
     - 4.36
     - 3.72
     - 3.77

The model lies within 0.05 % of the transistors at every point, and its drifts within 0.03 %
of theirs. Both hold the project's supply row (1 % from 1.62 to 1.98 V) and temperature row
(6 % from -40 to 105 C) at every process. Before the bias gained its supply sense, the same
two runs gave a supply drift of 2.11 % and a temperature drift of 3.19 % at ss.

4. Passband and rejection over temperature and supply
=====================================================

The model_pvt runs give the whole passband at every pair of temperature and supply, at the
code that each process chose. The figures below come from the model, in the run made before
the bias gained its supply sense and before ind_ground was simulated extracted in the filter
(the run behind the earlier table of section 3). They were not taken again for this release.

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
   * - ff
     - -40
     - 1.62
     - 3
     - 0.962
     - -6.18
     - 1.60
     - 36.2
     - 40.4
   * - ff
     - -40
     - 1.80
     - 3
     - 0.975
     - -6.12
     - 1.61
     - 36.6
     - 39.8
   * - ff
     - -40
     - 1.98
     - 3
     - 0.986
     - -6.09
     - 1.62
     - 36.9
     - 39.3
   * - ff
     - 27
     - 1.62
     - 3
     - 0.987
     - -6.34
     - 1.85
     - 37.2
     - 39.2
   * - ff
     - 27
     - 1.80
     - 3
     - 0.997
     - -6.29
     - 1.87
     - 37.4
     - 38.8
   * - ff
     - 27
     - 1.98
     - 3
     - 1.006
     - -6.25
     - 1.88
     - 37.6
     - 38.4
   * - ff
     - 105
     - 1.62
     - 3
     - 1.015
     - -6.64
     - 2.17
     - 37.9
     - 37.8
   * - ff
     - 105
     - 1.80
     - 3
     - 1.024
     - -6.58
     - 2.18
     - 38.1
     - 37.4
   * - ff
     - 105
     - 1.98
     - 3
     - 1.031
     - -6.54
     - 2.19
     - 38.2
     - 37.1
   * - ss
     - -40
     - 1.62
     - 13
     - 0.981
     - -6.45
     - 1.42
     - 37.4
     - 39.1
   * - ss
     - -40
     - 1.80
     - 13
     - 0.995
     - -6.38
     - 1.44
     - 37.9
     - 38.5
   * - ss
     - -40
     - 1.98
     - 13
     - 1.007
     - -6.32
     - 1.46
     - 38.2
     - 37.9
   * - ss
     - 27
     - 1.62
     - 13
     - 0.968
     - -6.92
     - 1.80
     - 37.0
     - 39.2
   * - ss
     - 27
     - 1.80
     - 13
     - 0.980
     - -6.82
     - 1.81
     - 37.4
     - 38.8
   * - ss
     - 27
     - 1.98
     - 13
     - 0.989
     - -6.77
     - 1.83
     - 37.7
     - 38.4
   * - ss
     - 105
     - 1.62
     - 13
     - 0.951
     - -7.74
     - 2.31
     - 36.3
     - 39.4
   * - ss
     - 105
     - 1.80
     - 13
     - 0.963
     - -7.46
     - 2.22
     - 36.8
     - 39.0
   * - ss
     - 105
     - 1.98
     - 13
     - 0.972
     - -7.38
     - 2.23
     - 37.0
     - 38.7
   * - tt
     - -40
     - 1.62
     - 8
     - 0.946
     - -6.23
     - 1.45
     - 36.1
     - 41.0
   * - tt
     - -40
     - 1.80
     - 8
     - 0.959
     - -6.17
     - 1.47
     - 36.6
     - 40.4
   * - tt
     - -40
     - 1.98
     - 8
     - 0.971
     - -6.13
     - 1.49
     - 37.0
     - 39.9
   * - tt
     - 27
     - 1.62
     - 8
     - 0.956
     - -6.51
     - 1.75
     - 36.6
     - 40.3
   * - tt
     - 27
     - 1.80
     - 8
     - 0.967
     - -6.45
     - 1.77
     - 37.0
     - 39.9
   * - tt
     - 27
     - 1.98
     - 8
     - 0.976
     - -6.41
     - 1.78
     - 37.3
     - 39.5
   * - tt
     - 105
     - 1.62
     - 8
     - 0.964
     - -6.96
     - 2.09
     - 36.9
     - 39.7
   * - tt
     - 105
     - 1.80
     - 8
     - 0.973
     - -6.87
     - 2.10
     - 37.2
     - 39.3
   * - tt
     - 105
     - 1.98
     - 8
     - 0.981
     - -6.82
     - 2.12
     - 37.4
     - 39.0

Over the 27 points f0 spans 0.946 to 1.031 MHz, the gain -7.74 to -6.09 dB, the ripple 1.42 to
2.31 dB, and the rejections at least 36.1 dB at 0.5 MHz and 37.1 dB at 2 MHz. At 105 C the
ripple exceeds 2 dB at every process and supply (2.09 to 2.31 dB), and at ss, 105 C and 1.62 V
the gain falls to -7.74 dB. The model bench of the same netlists gave the transistors 2.25 dB
of ripple at ff, 105 C and 1.98 V, and 2.27 dB of ripple with -7.76 dB of gain at ss, 105 C and
1.62 V, within 0.06 dB of the model at both points.

5. Passband and rejection over the trim codes
=============================================

Each code is run at 27 C and 1.8 V on each process with its passives, with no search. The f0 of
each code is in the datasheet's trim table beside the transistors'. The figures below come from
the model, from ``make model-sweeps`` (the model_codes bench). Like the IM3 figures of section
6, they were taken on the earlier top level, where one Gin took IN at its gates and vcm_ref was
a divider, and the sweep has not yet been run on the present one.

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

The ripple stays between 0.68 and 1.45 dB at every code. The rejections follow f0: a code that
puts f0 well below 1 MHz loses rejection at 0.5 MHz, and one well above loses it at 2 MHz,
which the trim only reaches when it is set wrong for its process. At the codes that the search
picks (8, 13 and 2) and their neighbours every figure meets its row.

6. IM3 against tone amplitude and spacing
=========================================

The IM3 sweep runs the trim search on the transistors at the sign-off's three corners, measures
every parameter with the third-order terms at the chosen code, and drives the model with two
equal tones centred on 1 MHz from the 10 kOhm source. Each record is 40 us long after 40 us of
settling, so every tone and product holds whole periods, and the figure is the worse product
against its nearer tone, as in the im3 bench. The figures below come from the model, from
``make model-sweeps`` (the model_im3 bench), with the third-order terms measured on the
schematic netlists with ind_float extracted. They were taken on the earlier top level, where
one Gin took IN at its gates and vcm_ref was a divider, and the sweep has not yet been run on
the present one, where Gin sees half the source at its gates. The first five rows hold the
spacing at 100 kHz, the last three the amplitude at 25 mVpp.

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
begin to compress, and 12.7 dB at fast. They are worst at a spacing of 100 to 200 kHz, where
the products fall inside the passband near its edges, and fall at 400 kHz, where the products
at 0.6 and 1.4 MHz lie outside it.

The model does not reproduce the transistors' IM3 at the specification's point (25 mVpp, 100
kHz). It gives -45.7, -40.3 and -51.9 dBc at tt, slow and fast where the im3 bench of the
sign-off run gives -50.9, -44.4 and -47.8 dBc: 4 to 5 dB pessimistic at tt and slow and 4 dB
optimistic at fast. Its third-order terms are static, fitted over +-60 mV at DC, while in the
filter the stages see swings of different size and phase at 1 MHz, the second-order terms that
mix with the tones are left out, and the buffer is linear. The IM3 sweep therefore shows how
IM3 moves with amplitude and spacing, not figures to hold against the row, which stays with the
transistors.

7. Limits of the model
======================

The model is linear in each node's capacitance and conductance, and its excess delays are
first-order, fitted from 0.5 to 2 MHz, so it departs from the transistors most far out of
band: at 5 MHz it lies 1.6 to 2.5 dB below them over the five corners, against at most
0.27 dB from 0.2 to 2 MHz. The buffer carries no third-order term. The third-order terms are
fitted over +-60 mV from DC sweeps, so they hold for the swings of the rows, not for
overload. The model holds no noise, and the noise row stays with the transistors.
