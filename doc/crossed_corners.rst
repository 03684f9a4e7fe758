===============================
escdrv benches, crossed corners
===============================

1 Corners and command
=====================

The crossed corners combine process, supply, temperature and passives in ways that the
four locked corners do not. They are defined in ``crossed/escdrv_crossed.toml``, which
includes the sign-off configuration, and are run outside CI by ``make crossed``, which
calls ``signoff sim crossed/escdrv_crossed.toml dac dacref_loop refbuf cmloop gmdrv_char
det_char wcmp_loop startup top --corner ff_low_hot,ff_cold,ss_rc_low,ff_rc_high --samples 0
--out build/crossed -j 3``. The figures below come from that run of 20 December 2026 at
commit d2759aa, on the schematic with the DAC array's merged extraction, without mismatch.
ss at 1.62 V and 125 C with high passives was a crossed corner until it became the locked
corner hot. The table below gives the corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ff_low_hot
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 125 C
     - high

2 Results
=========

The table below gives each bench's figures at the four corners. A row of the sign-off
configuration is named where the bench has one. Held codes come from the top bench's code
sequence.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ff_low_hot
     - ff_cold
     - ss_rc_low
     - ff_rc_high
   * - startup, EN to 200 mVpp at Q 5 (us, startup at most 10)
     - 2.48
     - 1.66
     - 2.32
     - 2.63
   * - startup, EN to 200 mVpp at Q 100 (us, startup at most 10)
     - 1.93
     - 1.45
     - 1.97
     - 2.02
   * - startup, tail settling at Q 5 and Q 100 (us, tail_settle at most 1.5)
     - 1.07, 1.10
     - 0.25, 0.24
     - 0.003, 0.003
     - 0.54, 0.54
   * - top, held error at Q 5 (%, function at most 8), start and held code
     - +4.01, 126 to 125
     - +4.40, 122 to 121
     - +3.70, 126 to 125
     - +7.28, 125 to 123
   * - top, held error at Q 100 (%, function at most 8), start and held code
     - -1.40, 51 to 53
     - +1.37, 51 to 52
     - -2.55, 51 to 52
     - +2.17, 52 to 53
   * - top, window less largest step at Q 5 and Q 100 (%, window_margin above 0)
     - 6.84, 2.53
     - 5.19, 3.34
     - 6.59, 3.17
     - 5.89, 3.08
   * - top, supply current at Q 100 (uA)
     - 170.9
     - 164.0
     - 156.0
     - 179.7
   * - top, trim code
     - 16
     - 16
     - 16
     - 15
   * - dacref_loop, worst phase margin (deg, dacref_pm at least 50)
     - 56.1
     - 62.8
     - 62.7
     - 58.3
   * - refbuf, refbuf_pm (deg, at least 50)
     - 54.4
     - 57.7
     - 58.6
     - 58.6
   * - cmloop, cmloop_pm (deg, at least 50)
     - 83.9
     - 84.2
     - 81.4
     - 85.2
   * - cmloop, 158 pF across the coil (deg, stretch)
     - 9.4
     - 19.6
     - -2.6
     - 13.2
   * - wcmp_loop, worst of the three loops (deg, at least 50)
     - 68.1
     - 68.5
     - 71.0
     - 76.4
   * - dac, smallest nominal step (%, dac_nominal_min at least 3.0)
     - 3.22
     - 3.22
     - 3.19
     - 3.22
   * - dac, largest nominal step (%, at most 6.5)
     - 6.25
     - 6.25
     - 6.25
     - 6.25
   * - dac, leakage per off unit (% of a unit, at most 1)
     - 0.085
     - 0.00001
     - 0.0000005
     - 0.112
   * - gmdrv_char, limit over 2 I_TAIL at 10 uA and 248 uA
     - 1.021, 1.002
     - 1.010, 1.013
     - 1.001, 0.971
     - 1.026, 1.025
   * - gmdrv_char, phase lag at 4 MHz, 10 uA (deg)
     - 14.3
     - 6.6
     - 10.3
     - 13.9
   * - det_char, window and centre at TRIM 16
     - 8.98 %, 1.199 Vpp
     - 8.97 %, 1.206 Vpp
     - 8.98 %, 1.199 Vpp
     - 8.96 %, 1.258 Vpp

3 What failed
=============

Every row of the sign-off configuration that these benches print is met at the four
crossed corners. The closest is the whole circuit at ff_rc_high and Q 5, which held code 123
at +7.28 % against the limit of 8 %: the trim at 27 C and 1.8 V picks TRIM 15 there, because
the high resistors move the window 4.8 % up before trim, and the Q 5 waveform reads on the
detector otherwise than the trim's sine (failure note 45). The driver still misses two of
its own budgets, which carry no row: its limit is 2.9 % low at 248 uA at ss_rc_low and
2.6 % high at ff_rc_high (budget 2 %), and its phase lag at 4 MHz reaches 14.3 deg at
ff_low_hot (budget 10 deg). Both belong to the output stage that is not built yet.
