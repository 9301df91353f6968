Paper case
==========

Before Ophelin sizes a real block, it rebuilds the notch of the reference
paper on the log-domain notch filter with lossy integrators (sections 2 and 3)
in its ideal bipolar form and checks that the notch lands where the synthesis
puts it. ``ophelin paper`` takes ``designs/paper_bipolar.toml`` through the
reader, the realization conditions, the KHN synthesis and the mapping that
design lognotch from ``designs/notch50.toml``. Only the device choice differs.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Devices
     - ngspice's default NPN and PNP models with BF = 10000 (NF = 1, no Early effect, no charge storage)
   * - C1, C2
     - 738 pF, ideal
   * - I_f
     - 10 uA
   * - Q
     - 1, so k = 2 - 1/Q = 1 and a = 1/Q = 1
   * - Supply
     - 2.25 V, the paper's
   * - Input
     - I_f DC, with 0.1 I_f of sine in the transient runs and a unit small-signal source (ac 1) in the ac run
   * - Output
     - current into a 0 V source held at 1.0 V
   * - Temperature
     - 27 C

A design of bipolar devices gives the slope factor n = 1 in its
``[devices]`` table, so the reader takes f0 from the current through
I_f = w0 C n UT instead of the other way round, and the mapping skips the slope
run and uses ideal capacitors of exactly C_int. The mapping then returns
I_f = 10 uA for every term and every scaler bias, which closes the loop through
equations 9 to 12 of the ELIN synthesis paper.

Recomputed f0
-------------

.. code-block:: text

   f0 = I_f / (2 pi C Vt) = 10 uA / (2 pi 738 pF 25.865 mV) = 83378.2 Hz

The paper's 83.6 kHz follows from the same formula with Vt rounded to
25.8 mV, while Ophelin takes kT/q at 300.15 K, so its f0 is 0.27 % lower. The
simulated notch is held against the recomputed value, because that is the
value the simulator's own Vt gives.

Circuit
-------

The generator (``generators/paper_notch.py``) builds the circuit from the
mapped design (``build/design/paper_notch.json``) as the PNP counterpart of
the lognotch cells. Every integrator and scaler is a translinear loop of four
PNP devices on VCC, and the mirrors that set the signs are NPN. The bias
sources are ideal and stay inside this case.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Bias
   * - Integrators INT1, INT2
     - D1 on node a, M3 and D2 on node c, M4 on node e, C_int from c to VCC
     - 2 I_f into c, I_f out of e
   * - Scalers K1, K2, A1, A2
     - the same loop without a capacitor
     - I_DC1 + I_DC2 into c, I_DC1 out of e
   * - Mirrors QU, QX1, QX2, QK1, QA1 (NPN) and PU (PNP)
     - one diode and a copy a destination
     - none

Every loop input is drawn out of its diode's node, so a positive term comes
through an NPN mirror and a negative term is a PNP copy wired in. At IOUT the
signs are the other way round. The integrator 1 input then carries
u + k x1 - k x2 and the output u - a x1 + a x2, as the lognotch architecture
("Signal flow") gives for lognotch itself.

Measurement
-----------

The three runs go through the batch runner in parallel. The ac run sweeps
4001 points linearly from 0.9 f0 to 1.1 f0 (a step of 0.005 % of f0) and
takes the notch as the frequency of the least gain. A least gain at either end
of the sweep fails the measure, because the notch then lies outside it. The
case passes when the notch lies within 1 % of the recomputed f0.

The transient runs apply the sine at f0 for 20 cycles and at f0/10 for 3
cycles, with a step of 1/200 of the sine's period, and fit a sine at the
input frequency to the last 10 and 2 cycles. At Q = 1 the poles decay by
e^-pi in each cycle of f0, so the response has settled long before the fit.
The transient gains give a second simulation of the ac figures.

Results
-------

From ``ophelin paper`` (``make paper``) with the Hdl21 writer. The plain
writer gives the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ac
     - Transient
     - Reference
   * - Notch frequency
     - 83336.5 Hz (-0.050 %)
     -
     - 83378.2 Hz recomputed; 83.6 kHz computed and 83.2 kHz simulated in the paper
   * - Least gain of the sweep
     - -50.5 dB
     -
     -
   * - Gain at f0
     - -50.03 dB
     - -49.88 dB
     - notch
   * - Gain at f0/10
     - -0.054 dB
     - -0.055 dB
     - -0.044 dB for the ideal notch at Q = 1

The base currents of the mirrors and loops set the offset of the notch and
its depth. The same command on a copy of the design with bf = 1e9 put the
notch at 83378.2 Hz (0.000 %) with a least gain of -122.5 dB in the ac run,
and -75.8 dB at f0 in the transient, where the time step limits it.
