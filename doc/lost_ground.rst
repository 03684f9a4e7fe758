Lost ground
===========

What was run
------------

``make lost-ground`` runs the bench ``benches/lost_ground.sp`` once, at tt (1.8 V, 27 C), on
the schematic of ``escdrv_core``. The core's VSS reaches the board ground only through
10 Mohm and 1 nF, and VDD stays on a 1.8 V board supply. EN and the code inputs are held low
through 1 kohm to the board ground, TRIM is 16, VWREF is 0.3 V through 10 kohm, and IREF is
1 uA from a PMOS mirror on VDD. LC1 is swept at dc from -1.0 to +1.0 V with LC2 at the
opposite voltage and then at the same voltage, each pin through 10 ohm. The bench prints
the largest pin current within +-0.3 V and within +-1.0 V, the current out of EN and the
voltage that VSS floats to.

This bench is not part of the sign-off and has no limit. It was not run at the other corners.

Results
-------

From one run on 20 December 2026 with the circuits and bench of commit 6b8d583
(``signoff sim lost_ground/escdrv_lost_ground.toml lost_ground --corner tt``, which
``make lost-ground`` calls), on the schematic:

==============================  ==========
figure                          value
==============================  ==========
pin current, pins within 0.3 V  0.302 uA
pin current, pins within 1.0 V  1.008 uA
pins at the same voltage        0.004 uA
current out of EN               0
VSS floats to                   1.699 V
VDD current                     1.17 uA
==============================  ==========

The pin current with the pins opposite is linear in the pin voltage, 1 uA at +-1 V: it is
the rectifier's midpoint pair, 1 Mohm a side, which stays across the pins. With the pins at
the same voltage the pair carries nothing and the pins draw 4 nA. The core's VSS floats up
to 0.1 V below VDD, and the VDD current is IREF and the 0.17 uA of the 10 Mohm path. With the
ground open, the chip is therefore held off as with VDD open, and the pins see the same
load as on the unsupplied bench.

Failures on the way
-------------------

- The driver's buffered enable was a node named ``en`` beside the port ``EN``; ngspice does
  not tell the two apart, so the buffer and the first inverter formed a latch on the EN pin
  and the core's 59 uA left through EN with VSS open (failure note 68). The node is now
  ``ena``.
- The first bench fed IREF from an ideal 1 uA source on VDD. With the ground open, that source
  pushed the reference pin, and with it VSS, to 2.19 V, above VDD. The bench now feeds IREF
  from a PMOS mirror, which cannot rise above VDD; the pin currents did not change.
