=====================================
escdrv block benches, crossed corners
=====================================

1 Corners and command
=====================

The crossed corners combine process, supply, temperature and passives in ways that the
three locked corners do not. They are defined in ``crossed/escdrv_crossed.toml``, which
includes the sign-off configuration, and are run outside CI by ``make crossed``, which
calls ``signoff sim crossed/escdrv_crossed.toml dac refbuf cmloop gmdrv_char det_char
wcmp_loop --corner ss_hot,ff_low_hot,ff_cold,ss_rc_low,ff_rc_high --samples 0``. The
figures below come from that run of 20 December 2026 with the stacked prescaler and the
2 um x 16 um array units, on the schematic with the DAC array's merged extraction,
without mismatch; the dac rows come from the same command for the dac bench alone, run
after the bench gained its ``.nodeset`` guesses. The table below gives the corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_hot
     - ss
     - 1.62 V
     - 125 C
     - high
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

The table below gives each block's figures at the five corners. A row of the sign-off
configuration is named where the bench has one.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ss_hot
     - ff_low_hot
     - ff_cold
     - ss_rc_low
     - ff_rc_high
   * - refbuf, refbuf_pm (deg, at least 50)
     - 58.8
     - 54.4
     - 57.8
     - 58.6
     - 58.6
   * - cmloop, cmloop_pm (deg, at least 50)
     - 84.8
     - 83.9
     - 84.2
     - 81.4
     - 85.2
   * - cmloop, 158 pF across the coil (deg, stretch)
     - 2.1
     - 9.4
     - 19.4
     - -2.5
     - 12.9
   * - wcmp_loop, worst of the three loops (deg, at least 50)
     - 73.0
     - 68.1
     - 68.5
     - 71.0
     - 76.4
   * - dac, smallest nominal step (%, dac_nominal_min at least 3.0)
     - 2.84
     - 2.72
     - 2.97
     - 2.91
     - 2.88
   * - dac, largest nominal step (%, at most 6.5)
     - 6.25
     - 6.25
     - 6.25
     - 6.25
     - 6.25
   * - dac, leakage per off unit (% of a unit, at most 1)
     - 0.019
     - 0.084
     - 0.00001
     - 0.0000005
     - 0.110
   * - gmdrv_char, limit over 2 I_TAIL at 10 uA and 248 uA
     - 1.006, 0.977
     - 1.021, 1.002
     - 1.010, 1.013
     - 1.001, 0.971
     - 1.026, 1.025
   * - gmdrv_char, phase lag at 4 MHz, 10 uA (deg)
     - 11.5
     - 14.3
     - 6.6
     - 10.3
     - 13.9
   * - det_char, window and centre at TRIM 16
     - 8.99 %, 1.205 Vpp
     - 8.98 %, 1.199 Vpp
     - 8.97 %, 1.206 Vpp
     - 8.98 %, 1.199 Vpp
     - 8.96 %, 1.258 Vpp

3 What failed
=============

The nominal DAC steps miss dac_nominal_min at every crossed corner, as at the locked
corners; the resistors and capacitors do not touch the DAC, so ss_rc_low and ff_rc_high
repeat slow and fast. The driver misses two of its own budgets: its limit is 2.9 % low
at 248 uA at ss_rc_low and 2.6 % high at ff_rc_high (budget 2 %), and its phase lag at
4 MHz reaches 14.3 deg at ff_low_hot (budget 10 deg). These budgets carry no row. A
transient code sweep tried in the dac bench in this revision could not step from code 79
to 80 at ff_cold; the bench keeps its dc sweep (failure note 33).

At ff_rc_high the detector bench first failed: the upper comparator output did not rise
on the bench's amplitude ramp, which ended at 1.38 Vpp, so its trip time was not found. A
copy of the deck with measures added at eight instants showed the window at TRIM 16
shifted up (the lower threshold at 1.20 Vpp at the hold) and the upper comparator's input
still 4.8 mV short at 48 us. The bench's ramp now runs on at 10 mVpp/us to 1.5 Vpp at
61 us. With it, ``signoff sim crossed/escdrv_crossed.toml det_char --corner ff_rc_high
--samples 0`` (20 December 2026) gives a window of 8.96 % centred at 1.258 Vpp at TRIM 16
and 1.02 % a TRIM step: the block works there, and its untrimmed centre lies 4.8 % high,
which the trim at 27 C takes out. The table above comes from the run with the longer
ramp.
