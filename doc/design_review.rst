Design review of the plan: cases from a second reading
======================================================

Cases found by reading the plan and the specification, each checked here with the shortest
simulation that shows it, and the state of the circuit now. Figures are schematic; each names the
run that made it. The first round of the review (R1 to R13) and the test or run that shows each
finding is in ``doc/review.md``.

Case 1: a self-biased boost runs almost off
-------------------------------------------

*Held for the plan.* With M2's gate fed from its own drain through R2, M2's source-gate voltage is
R1's drop, which the plan keeps small; R1 then takes most of the branch current, and gain, match and
noise can all pass on M1 alone, so no row notices that the active boost is missing.

Shown by ``benches/blocks/boost_selfbias.sp`` (the pair with the plan's self-biased boost beside the
built one, stand-in reference currents at code 8; schematic, ``python3 -m birga.run`` on 2026-12-23,
second circuit): M2 carries 0.19 of M1's current at tt and 0.13 at ss_cold self-biased, against 0.41
for the built boost at both, with R1's drop at 0.51 to 0.59 V self-biased; gm2 falls to 2.3 mS at
ss_cold, where the drain gain drops 1.9 dB.

Fixed: M2 is mirror-biased from a trimmed, degenerated PMOS unit in the bias block (vbp), through
R2; R1 in parallel sets the drain level, so no second device sets the branch current and no
common-mode loop is needed. The ac bench prints ``m2_share`` and ``gm2_ms`` and exits non-zero
below 0.25 and 2.5 mS; the project's configuration ``signoff/birga-cases.toml`` keeps both as rows
(boost_share, boost_gm) at every corner, on the extracted core since the core is drawn.

Case 2: the trim accepts a code far from 16 dB, and the tester's load is undefined
-----------------------------------------------------------------------------------

*Held for the plan.* A tester that reads into 50 ohm reads every code low; the closest code is then
the top one on every die, and nothing refused it.

Shown by ``benches/blocks/tester_load.py`` at tt (schematic, second circuit, 2026-12-23): into 50 ohm
each code reads 2.79 to 2.82 dB below its reading on 0.5 pF (not the 9 dB the case estimated: the
followers' output resistance is lower than the case's 100 ohm), so without a correction no code
comes within the trim's tolerance and the die is refused; on 0.5 pF code 7 (15.99 dB) is right.
In the first circuit (3.92 to 3.97 dB below) the best code read into 50 ohm would have been 12,
16.6 dB back on 0.5 pF.

Fixed in ``src/birga/trim.py``: the output reading is defined on 0.5 pF per output; a tester on
another load passes its stated correction (``load_correction_db``; 2.80 dB for 50 ohm at tt, from
that study), and a die whose best code is more than 0.5 dB from 16 dB is refused. Without the
correction the 50 ohm readings are refused; with it they pick code 7, as on 0.5 pF. Tests in
``tests/test_trim.py`` cover the tolerance and the correction; the project's configuration keeps
the picked code's error at 27 C as the row trim_error.
