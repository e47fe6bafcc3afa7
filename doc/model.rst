Behavioural model
=================

The model in ``righolt/model.py`` is a time-domain simulation of the
differential tracking loop, sampled where each track phase ends and then
carried through the hold phase. It runs records that are too long for the
transistor benches (full linearity against level and frequency, long spectra,
both ranges) in about a second each. Every parameter comes from block
simulations of the circuit at the same corner, and none is fitted to an SFDR.

Equations
---------

While CLK tracks, the two input pairs of the differential difference
amplifier deliver the differential current

.. math::

   i_1 = F(k_{in}\,v_{in}) - F(k_{fb}\,y)

into A and B, where F is the measured transfer curve of one degenerated pair,
k_in and k_fb are the divider couplings of the input and feedback gates, and y
is the differential output. The Miller-compensated output stage integrates
that current on the effective compensation capacitance C_c, less the current
g(x) that the output stage needs at DC to hold its output, and a second pole
p2 follows:

.. math::

   C_c \frac{dx}{dt} = i_1 - g(x), \qquad \frac{dy}{dt} = p_2 (x - y)

dx/dt is clamped to the rising and falling slew rates of the closed loop.
With a linear pair and output stage, these equations give the loop gain
T(s) = T0 / ((1 + s/p1)(1 + s/p2)). C_c, p1 and p2 follow from the measured
T0, unity-gain frequency and phase margin, and g(x) takes its shape from the
output stage's measured drive curve, scaled so that its slope at zero gives
T0.

When the track switches open, the Miller current stops and the output stage
settles to its own balance while the next stage's capacitor, charged to the
previous sample, is connected. The held sample is therefore

.. math::

   v_{held} = y + h_0 + h_1 y + s\,(h_2 + h_3 y^2)

where s is dy/dt at the end of the track phase in V/us. The h terms are a
least-squares fit to a transistor transient (see below). The 64 held samples
then go through the same spectrum code as the sign-off's sfdr bench
(``righolt/measure.py``).

Parameters
----------

``python3 -m righolt.characterise`` writes its own decks around the
sign-off's model header and the cells' netlists (righolt_stage1 extracted,
the other blocks as schematics) and runs them with ngspice. The decks wire
the analog blocks as in righolt_analog, with the sequencer's settled outputs
and each floating gate's DC point set by noiseless resistors in the ratio of
its capacitors.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Measurement
   * - pair_volts, pair_amps
     - pair
     - DC sweep of one pair's gates with A and B held on Y, the differential current into A and B
   * - k_in, k_fb
     - loop
     - gate over pin voltage of the input and feedback dividers in the closed loop at 1 MHz
   * - t0_db, fu_hz, pm_deg
     - gain
     - loop gain at 10 kHz, its 0 dB crossing and margin, loop broken at the feedback plates, next stage's switch open
   * - drive_out_volts, drive_volts
     - loop
     - DC sweep of the closed loop, V(B) - V(A) against the differential output
   * - noise_uv
     - loop
     - ``.noise`` of the closed loop in track, differential output density integrated from 10 kHz to 10 GHz
   * - slew_rise_v_per_us, slew_fall_v_per_us
     - slew
     - steepest differential output slope after 1.6 V steps while tracking
   * - track_ns
     - hold
     - length of the track phase (PHI high) from the clock generator
   * - tracked_volts, tracked_v_per_us, held_volts
     - hold
     - 32 clocks of a triangle between the full-scale levels at the sine's largest slope and at half of it: output and its slope where PHI falls, and the sample on the next stage's capacitor 1 ns before HOLD falls

``make model`` runs the characterisation at the five locked corners in both
ranges through a scratch configuration (``build/model.toml``) and collects
the results into ``righolt/model_table.toml``, which is committed and says in
its first line that it is generated. The model refuses a missing or garbled
table and a table that lacks a parameter.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in
transient, so noise_uv is an estimate. It is the integrated differential
noise at the output of the closed tracking loop from ``.noise``, which the
hold phase freezes into each sample. The band starts at 10 kHz, because
slower noise of the floating gates acts as an offset over a record. The
estimate leaves out the switches' own kT/C injection at the opening of the
track switches and the next stage's sampling noise.

Use
---

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``python3 -m righolt.model --mode fast --corner tt --fin 1.09375e6``
     - sfdr_db, hd2_dbc, hd3_dbc, gain_error_pct, pedestal_mv and noise_uv for the 64-sample record at bin 7, 1.6 Vpp
   * - ``--mode slow``
     - the same at the 2 MHz clock, bin 7 at 218.75 kHz
   * - ``--amplitude 0.8 --points 1024 --fin ...``
     - any level and a longer record; the input frequency must be coherent with the record
   * - ``make model``
     - new parameter table from block simulations, about 3 minutes per corner and range

The sign-off bench ``model`` characterises the fast range at its own corner
from fresh simulations, builds the model from those figures, and prints
noise_uv. At tt it also runs the sfdr bench's circuit and stimulus on the same
netlists, measures it with the sfdr bench's code, and prints
transistor_sfdr_dbc and sfdr_error_db, the absolute difference from the
model's sfdr_db.

Results
-------

The model's figures below come from the parameter table of ``make model``
run on commit 3158f9c (extracted righolt_stage1, the other blocks as
schematics), read with ``python3 -m righolt.model --mode MODE --corner
CORNER``. The transistor SFDR is the extracted core's in the CI run of
3158f9c, whose model bench at tt gave 64.1 dBc from the model and 64.6 dBc
from its own transistor record, an sfdr_error_db of 0.44 dB against the
specification's limit of 3 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - T0 (dB)
     - fu (MHz)
     - PM (deg)
     - Model SFDR (dBc)
     - Transistor SFDR (dBc)
     - Gain error (%)
     - Noise estimate (uVrms)
   * - tt
     - fast
     - 40.6
     - 39.2
     - 82.7
     - 64.1
     - 64.6
     - -0.58
     - 1134
   * - ss_cold
     - fast
     - 40.7
     - 36.1
     - 86.4
     - 66.6
     - 58.8
     - -0.49
     - 1020
   * - ss_hot
     - fast
     - 40.6
     - 30.2
     - 81.7
     - 63.9
     - 63.4
     - -0.50
     - 1150
   * - ff_cold
     - fast
     - 40.4
     - 50.4
     - 82.9
     - 64.1
     - 64.4
     - -0.70
     - 1078
   * - ff_hot
     - fast
     - 39.7
     - 41.3
     - 77.9
     - 65.2
     - 65.8
     - -0.81
     - 1232
   * - tt
     - slow
     - 37.4
     - 13.6
     - 77.3
     - 60.3
     -
     - -0.98
     - 874
   * - ss_cold
     - slow
     - 38.2
     - 12.8
     - 80.7
     - 57.7
     -
     - -0.69
     - 787
   * - ss_hot
     - slow
     - 37.6
     - 9.9
     - 76.2
     - 59.9
     -
     - -0.86
     - 870
   * - ff_cold
     - slow
     - 37.1
     - 17.5
     - 77.3
     - 58.7
     -
     - -1.16
     - 839
   * - ff_hot
     - slow
     - 36.4
     - 13.6
     - 73.5
     - 60.5
     -
     - -1.29
     - 942

HD3 sets the model's SFDR at every corner, as it does on the transistors,
and the held step of the hold phase is its largest part. The model meets the
agreement row at tt, and lies within 1.4 dB of the transistors at ss_hot,
ff_cold and ff_hot. At ss_cold it is 7.8 dB optimistic, because the
transistors' SFDR there comes also from the output common mode, which
turns into differential error, and the model is differential only. Every
noise estimate is above the stretch row's 150 uV, as the plan's estimate
near 500 uV already showed, and no noise figure comes from a transient.

Planted fault
-------------

The fault ``fast_reference_fingers`` draws the fast-range tail reference with
six fingers instead of three. With its patch applied in a scratch copy of
902b759, the tt fast characterisation gave a unity-gain frequency of 41.1 MHz
(35.4 MHz without it), a noise estimate of 1291 uV (1126 uV) and a model
SFDR of 79.8 dBc (62.7 dBc), and the supply bench gave 2.408 mA in the fast
range against the specification's limit of 2 mA. The sign-off's fault entry
aims at the stack row, whose DC runs take seconds: with the patch applied in
a scratch copy of fc75bab, the fast range's stack margin fell to 1.4 mV at
ff_hot against the row's 50 mV, and four of its ten values missed
(``signoff sim signoff/righolt.toml stack``, schematic of every block but
the extracted first stage). The transistor SFDR was not run with the fault.

Limits of the model
-------------------

The model has no mismatch, so it gives no offset and only the nominal,
symmetric part of the pedestal and of the even harmonics. It leaves out the
slow tail that the sink gates' return through Rb leaves after a large step
(about 0.1% of the step at the end of the first track phase, decaying over
the next clocks), and the switches' and pseudo-resistors' charge
injection beyond what the hold fit sees.
