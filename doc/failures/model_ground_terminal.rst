.. ----------------------------------------------------------------------------
.. model_ground_terminal.rst
.. Ground terminal of the model
.. ----------------------------------------------------------------------------

=============================
Ground terminal of the model
=============================

**Case.** With a fourth terminal for the supplies, tied to node 0 in the deck, the compiled
model gave -7.5 dB at 2 MHz, where a nodal solution of the same equations in numpy gave
-45.3 dB. With every inductor removed the two still differed by 40 dB.

**Cause.** Not found. The same equations with each contribution to that terminal written as a
contribution to the implicit ground agree with the numpy solution, so the fault lies in how
the terminal reaches node 0 through OpenVAF and ngspice, not in the equations.

**Fix.** The model has three terminals (IN, OUT, VCM) and takes the supplies as its implicit
ground. tests/test_model.py runs the compiled model with the prototype's values against the
sizing ladder over 0.2 to 5 MHz.

**Source.** Model decks written by the model bench at tt, code 8, run with ngspice in batch.
