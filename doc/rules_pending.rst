Calibration model, settle bench and residue levels
==================================================

The calibration model, the settle cases of the mdac_tran bench and the
residue-level checks of frontend_mdac are not built yet. Each must follow the
rules below when it is built. The rules came from a second reading of the
plan and the specification. Each is listed in ``signoff/pending`` under the
locked row of its part until the part is built, and then becomes a
specification row of its own, named below, written with the bench that
measures it. One LSB is 0.488 mV at
the converter input (2 V over 4096 codes).

Calibration model
-----------------

The bins must follow the thresholds that the stage actually has. The model
locates each threshold from the stage's own flash code in the record, as the
output code at which the code k changes, and centres the bin and its T[i]
entry there. Every bin spans at least the calibration code range of +-16 LSB
(32 codes) around that centre. The counting error of a step grows as the
square root of the bin width over the record length, so the record grows with
the bins. With 32-code bins 2\ :sup:`25` samples give the same error per step
as 16-code bins at 2\ :sup:`24` (0.053 LSB rms at the inner thresholds, 0.090
LSB at an outer threshold moved out by 40 mV). The acceptance cases of the
calibration row add flash threshold offsets of up to +-40 mV differential, in
both directions, to the injected displacements. Future row ``calibration_offset_bins``, listed meanwhile under
``frontend:spec:calibration*``.

Settle bench
------------

Every settle case of mdac_tran is preceded by one full cycle that samples the
opposite full-scale end with its own flash code. A case whose input is below
zero follows vin = +1 V with k = 7, and every other case follows vin = -1 V
with k = 0. The final value of a case comes from a run of the same two cycles
in which phase 1 and phase 2 of the measured cycle are both held for 200 ns,
with phi1e still opening 0.5 ns before phi1. Incomplete acquisition and
charge left on Cf by the output short then appear in the settle error instead
of cancelling. The residue-gain points keep sharing these runs, and each run
must still take at most 45 s of CPU. Future row ``settling_sample_memory``, listed meanwhile under
``frontend:spec:settling*``.

Residue gain and code range
---------------------------

A residue gain inside 3.80 to 3.98 does not by itself keep the stage within
reach of the calibration. A binding project row therefore holds at every
corner and on every one of the 40 mismatch samples. It computes the
displacement of each segment k from the simulated residues as::

    d[k] = ((vout + (k - 3.5) Vr) / 4 - g vin / 4) / LSB

where g is the measured residue slope, and subtracts the mean over the eight
segments. Every d[k] must lie within the code range of +-16 LSB (7-bit codes
of 1/4 LSB) less an allowance for the later stages. The allowance is the
largest displacement that the later stages give in the calibration model. A
pure gain error meets this row only for gains between about 3.87 and 3.93.
Future row ``residue_gain_code_range``, listed meanwhile under
``frontend:spec:residue_gain*``.

DAC levels
----------

frontend_mdac is simulated at all eight thermometer codes (k = 0 to 7) at
least at tt, with at least two inputs inside each segment. Each residue is
compared with 3.9 vin - (k - 3.5) Vr. Its slope must meet the residue_gain
limits, and its level, taken as the segment displacement d[k] above, must
meet the code-range row. A DAC group gated by the wrong thermometer bit moves
one level by a whole reference step (512 LSB) and must fail here, because
LVS cannot see it when the layout and the schematic come from the same
description. Future row ``residue_gain_dac_levels``, listed meanwhile under
``frontend:spec:residue_gain*``.
