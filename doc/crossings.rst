Crossings
=========

The lock's four corners move process, supply, temperature and the passives together. Each block's own bench was also run where they pull apart, once and outside CI, with

.. code-block:: sh

   make crossings

which runs ``goplex/crossings.py`` on ``benches/crossings.toml`` and writes the table below. The crossings are:

============================ ======= ====== ====== ===============
corner                       process vdd    temp   res and cap
============================ ======= ====== ====== ===============
``ss_cold_nominal``          ss      1.80 V −20 °C typical
``ff_hot_low``               ff      1.71 V 85 °C  typical
``ff_passives_high``         ff      1.80 V 27 °C  high
``ss_passives_low``          ss      1.80 V 27 °C  low
============================ ======= ====== ====== ===============

A block "works" where its bench printed no error, that is where its own operating-window checks held. A bench that fails at a crossing is listed under Findings with what was done about it.

.. include:: crossings_table.rst

Findings
--------

The table was made from the blocks of commit 81cee8f. ``benches/crossings.toml`` gives no layout, so ``block_csa_pair`` runs the CSA pair's schematic.

Every block's bench ran at every crossing without an operating-window error. Two results miss what the channel needs and are listed in ``signoff/pending``, not mended:

Peak detector at ff, 85 °C and 1.71 V
   A 20 mV input is held 70.8 mV high and droops 12.7 mV, and a 100 mV input is held 47.7 mV high. With the passives high at ff and 27 °C the 20 mV input is held 10.8 mV high. The detector goes on charging after the peak where its devices are fast and its bias is high, the same balance between the dead band and the drivers' creep that the function row misses at the slow corners.

Trim range with the passives low at ss
   The shaper alone peaks at 24.2 ns at its fastest code and 35.5 ns at its slowest. With the few nanoseconds that the CSA adds, the channel would peak near 40 ns, below the 42.5 ns limit, because the four codes cover process and passives moving together but not against each other.

The CSA pair, the discriminator and the bias block show no such miss in these figures, and the bias starts at every crossing.
