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
