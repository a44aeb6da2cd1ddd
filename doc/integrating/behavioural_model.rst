Behavioural model of the column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model/column.sv`` is a behavioural SystemVerilog model of the readout column
(``spice/column.spice``) for chip-level simulation. It runs with the sequencer
(``rtl/sequencer.sv``) on the same logic lines as the transistor column, takes
the detector's charge and the supplies as reals, and drives the output level of
each read as a real in volts. It is event-driven: it has no time step, and a
whole frame costs a few dozen events.

Its parameters come from the Python model (``model/column.py``) at each of the
three corners, written by ``python3 -m model.export_sv RUN OUTPUT`` into
``model/column_parameters.svh``, which the model includes. ``make
behavioural-parameters`` writes the file again from the last whole run in
``build/signoff/readout``, with a trimmed copy of the records it read in
``tests/cases/behavioural_run``, from which a test writes the file once more and
compares. The committed file comes from the model and noise benches of the whole
run ``signoff run signoff/readout.toml`` made on revision 9ac145f, with the
extracted tile and the schematics of the other blocks. The behavioural bench compares the committed
file with the column as it stands, so after a change of the design a whole run and
``make behavioural-parameters`` bring the file up to date.

What the model holds
^^^^^^^^^^^^^^^^^^^^

**Conversion gain, nonlinearity and full well.** Each range has a table of CDS at
the output against collected charge: the Python model's 1 nA ramp
(``model.column.ramp``) from the model bench's block figures at the corner, on 401
points, every 500 e- in high gain and every 1500 e- in low gain. The ramp integrates
the node's C(V) with the detector's junction, so the table carries the debiasing
nonlinearity, and the detector's forward current, so it flattens at the full-well
clamp. The model interpolates linearly between points and holds the last point past
the table's end. The range of a sample is the ``lg`` line at the instant of the
sample.

**Charge.** ``charge_e`` is the detector's count of photo-electrons from any fixed
instant, and may only grow. The node collects what arrives between the release of
the pixel reset (``rst_n_pix`` rising) and each hold sample.

**Offset.** The signal side of every read carries the model bench's dark frame CDS
in high gain (``frame_cds_v[0]``), in both ranges.

**Reads and Fowler-N.** Each fall of ``shr`` or ``shs`` (the hold opening) samples
the node onto its hold, and each ``colr`` or ``cols`` read drives ``out`` with the
level of that hold's last sample. A read of the reset hold gives
``buffer_gain * (share * column_v + (1 - share) * vpre) - cds(charge)``, a read of the
signal hold the same less the offset and the noise. ``pre`` drives
``buffer_gain * vpre``, and the hold clear at the start of a row (``pre``, ``colr``
and ``cols`` together) leaves both holds at that level. A Fowler-N row of the
sequencer samples each hold N times and reads each sample once, so the model needs
no knowledge of N for its levels: the mean of a row's N reset reads less the mean of
its N signal reads is the plain CDS of the frame.

**Read noise.** With ``NOISE`` set, each signal-side sample gets a normal draw of
``sigma(N) * sqrt(N)`` volts, where N is the number of reset samples since the row's
pixel reset and ``sigma(N)`` is the Python model's read noise of a Fowler-N CDS at
the sequencer's own sampling instants (``model.sweeps.read_noise_sweep``, from the
noise bench's shares), times the noise bench's chain gain. The mean of the N signal
reads then has ``sigma(N)`` about the plain CDS. The reset side carries none: the
noise of both sides is lumped on one. The draws come from ``$dist_normal`` with its
state seeded by ``SEED``, so a run repeats exactly. The noise bench runs at
ss_3v0_m40c and 85 C only, the worst case that the specification names, so its
figure in volts serves every corner as a bound: at tt and ff it is the worst case's
figure, not one computed at those corners.

**Supplies and references.** ``valid`` is high while vdd lies within 3.0 to 3.6 V
and vddd within 1.08 to 1.32 V (the corners' span), vrst and vpre within 50 mV of
2.6 V and 0.5 V, and iref within 1.0 to 1.2 uA, the tolerances of the operating
conditions above. The model's levels were made at the typical references alone. While ``valid`` is low the model still drives ``out`` as if the
supplies were right, and warns (``$warning``) at each fall of ``valid`` and at a
``valid`` still low 1 ps after time 0. It also warns when a hold is sampled with
``rs`` low, and then samples the column at vss.

What the model leaves out
^^^^^^^^^^^^^^^^^^^^^^^^^

- Settling: every level changes on the edge of a logic line, so a read's level is
  right at once, where the transistor buffer settles over microseconds. Sample the
  output where the converter would, late in each select pulse.
- Supply and reference sensitivity: the levels follow ``vpre`` through the bus
  precharge, and nothing else follows vdd, vddd, vrst or iref beyond ``valid``.
- Noise other than white read noise per sample: no 1/f correlation between rows,
  no shot noise of the photo-charge or the dark current (give them in
  ``charge_e``), no fixed-pattern or gain spread from mismatch.
- The low-gain dark offset: the model bench has no low-gain dark frame, so both
  ranges take the high-gain one (see the figures below).
- The photocurrent's own effect on the clamp: the table is the 1 nA ramp's, while
  the node voltage at which the detector's forward current matches the photocurrent
  moves by about 60 mV per decade of photocurrent at 27 C (ideality 1).
- Timing of its own: the model follows the sequencer's lines, so an illegal sequence
  (a read before any sample, a sample with the row off) gives a level but no error
  beyond the warnings above.

Ports and parameters
^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 50

   * - Name
     - Kind
     - Type
     - Use
   * - out
     - output
     - real
     - output level in volts: the hold being read, or the precharge level
   * - valid
     - output
     - logic
     - high while the supplies and references lie within their span
   * - charge_e
     - input
     - real
     - the detector's photo-electrons, counted from any fixed instant; may only grow
   * - vdd, vddd
     - input
     - real
     - supplies in volts, checked against the corners' span
   * - vrst, vpre
     - input
     - real
     - reset rail and bus precharge level in volts; vpre sets the precharge and read levels
   * - iref
     - input
     - real
     - reference current in amperes, checked only
   * - rs, rst_n_pix, shr, shs, colr, cols, pre, lg
     - input
     - logic
     - the sequencer's lines, as ``rtl/sequencer.sv`` drives them
   * - CORNER
     - parameter
     - string
     - tt_3v3_27c (default), ss_3v0_m40c or ff_3v6_85c; another name stops the run
   * - SEED
     - parameter
     - int
     - seed of the read noise (default 1)
   * - NOISE
     - parameter
     - bit
     - read noise on (1, default) or off

Figures
^^^^^^^

Each corner's parameters, from ``model/column_parameters.svh``: the model bench of
the run above at each corner (extracted tile), through the Python model. CDS values
are read from the tables, without the offset.

.. list-table::
   :header-rows: 1
   :widths: 36 10 12 12 12

   * - Figure
     - Unit
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_85c
   * - CDS of 2 ke-, high gain
     - mV
     - 16.77
     - 16.70
     - 16.81
   * - CDS of 6 ke-, high gain
     - mV
     - 50.13
     - 49.95
     - 50.26
   * - CDS of 60 ke-, low gain
     - mV
     - 127.26
     - 118.90
     - 136.68
   * - CDS of 200 ke-, low gain
     - mV
     - 419.41
     - 392.67
     - 449.65
   * - Full well of the 1 nA ramp, high gain
     - ke-
     - 58.0
     - 58.0
     - 58.4
   * - Full well of the 1 nA ramp, low gain
     - ke-
     - 461
     - 492
     - 414
   * - CDS at the clamp, high and low gain
     - V
     - 1.112, 1.112
     - 1.179, 1.112
     - 1.032, 1.032
   * - Dark offset (model bench, high gain)
     - uV
     - 2647.0
     - 2040.7
     - 3449.1
   * - Hold to bus share
     - 
     - 0.9370
     - 0.9382
     - 0.9353

Read noise, in volts at the output for every corner: the Python model's figures
from the noise bench of the same run at ss_3v0_m40c and 85 C (extracted tile),
10.19, 7.91, 6.53 and 5.76 e- rms for N = 1, 2, 4 and 8, times that bench's chain
gain of 8.172 uV/e-: 83.3, 64.7, 53.3 and 47.0 uV rms. Over 400 dark frames of N = 1
at tt with ``SEED`` 1 the model's CDS spread is 84.1 uV rms, and over 150 frames of
N = 4 it is 52.9 uV rms (model alone, Icarus, the helpers of
``tests/test_behavioural.py``).

Against the transistor column, the behavioural bench (``signoff sim
signoff/readout.toml behavioural --corner tt_3v3_27c`` on revision 578a74b,
extracted tile) runs the column bench's own deck and the model on the same pattern.
CDS in mV, the model without noise:

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - Frame
     - Model
     - Transistors
     - Difference
   * - high gain, 0 ke-
     - 2.647
     - 2.621
     - +0.026
   * - high gain, 6 ke-
     - 52.782
     - 52.755
     - +0.027
   * - high gain, 2 ke-
     - 19.414
     - 19.376
     - +0.038
   * - low gain, 0 ke-
     - 2.647
     - 2.668
     - -0.021
   * - low gain, 200 ke-
     - 422.059
     - 421.620
     - +0.439
   * - low gain, 60 ke-
     - 129.903
     - 129.837
     - +0.066

The largest difference is 0.10% of the low-gain range's largest reading (0.07% in
high gain), against at most 1% (``behavioural_agreement``). The dark offset, most
of it the read path's own, is the same in both ranges within 0.05 mV, so the model's
high-gain offset serves the low gain as well.
