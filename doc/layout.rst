Drawn core
==========

The drawn core is ``csa_pair``: both CSAs, their shared input row, the bias terminations and the trimmed dummy detector. ``layout/csa_pair.py`` (gdstk) draws it as three cells, ``csa_pair`` on top with ``csa`` placed twice and ``csa_bias`` once, and ``make layout`` writes ``build/layout/csa_pair.gds``. The block measures about 460 x 306 µm (140,910 µm² as signoff counts it). The rail stays a schematic block.

.. figure:: csa_pair_layout.png
   :width: 100%

   ``csa_pair`` as built from ``build/layout/csa_pair.gds``, rendered by ``layout/render.py`` with the kit's KLayout layer properties. The main CSA is at the upper left and the mirrored replica at the upper right. The input row is centred below them under the routing channel, with the dummy array below it and ``csa_bias`` to the left of the array.

The figure is made with KLayout's Python module:

.. code-block:: sh

   $PYTHON_EXE layout/render.py build/layout/csa_pair.gds doc/csa_pair_layout.png

Floorplan
---------

Input row
   Both input devices (pfet_01v8, 50 fingers of 20 x 0.3 µm each) share one diffusion at the centre of the block, in an n-well tied to ``vq``. Sources go up to three met3 bands of ``vq``, and each drain net has two met2 bands of its own that leave at the sides as ``fold_main`` and ``fold_replica``. The main gates join a bar above the row and the replica gates a bar below it.

CSAs
   ``csa`` holds everything of one amplifier except its input device. It is placed above the channel twice, the replica cell mirrored about the centre line of the input row, so both amplifiers have the same devices at the same distance from the row. The channel between the row and the CSAs carries one met3 track per net, reached by met2 drops.

Dummy array
   The dummy is a grid of 7 x 13 cap_mim_m3_1 units of 11.02 µm (0.25 pF) below the input row. The inner 5 x 11 units are the active ones, with their top plates on ``replica_in``: 24 fixed units on ``det_ref`` and the groups of 1, 2, 4, 8 and 16 units behind the switches ``dtrim0`` to ``dtrim4``. The centre unit is the 1-unit group, and every other group is made of pairs mirrored through the centre, handed out from the centre outwards, so that each group's centroid is the array's (``dummy_groups``). Each core unit has its own bottom plate, taken by a met2 track under its column to the ``det_ref`` frame or to the switches' channel below the array. The ring's units have both plates on ``det_ref``, so every active unit sees the same neighbours. The five nfet switches (2 to 32 µm wide, R_on × C_group about 0.1 ns at tt) sit in a row under that channel at the ``det_ref`` edge. A met4 riser takes ``replica_in`` from the top of the array over the input row to its track in the channel.

Bias
   ``csa_bias`` holds the shared bias terminations of ``ib``, ``ifb`` and ``ifb_fast`` and the bias feed of each CSA. It is placed to the left of the array and below the channel, mirrored about its horizontal axis so that its risers meet the channel.

Ports are labelled on met3 in the top cell, on their channel tracks, except ``det_ref``, which is labelled on the array's bottom plate.

Matching
--------

The row has 51 drain units, single fingers at the two ends and pairs of fingers in between, taken by main and replica in turn. Both end units belong to the main device, so each device is symmetric about the centre line and the two share one centroid. Two shorted dummy fingers on an island of their own at each end, with every terminal on ``vq``, give the outer fingers the same surroundings as the inner ones. N-well taps run along both ends and both sides of the row.

The active MIM units are reached by 0.6 µm met4 strips down each core column instead of a full met4 plate, because Magic counts met4 over a plate as wiring.

Checks
------

``signoff/core.toml`` (kind analog) checks the block. It is run with:

.. code-block:: sh

   make extract
   signoff run signoff/core.toml

``make extract`` draws the block, has signoff extract it with Magic (``layout/extract.toml``), and merges the parallel fingers of that netlist into multi-finger devices with ``layout/merge_fingers.py``. Magic writes every finger as a device of its own, 283 in all against the schematic's 118, and the merged netlist of 115 devices with every parasitic capacitor kept runs several times faster. Both configurations name it with ``extracted``, so signoff's LVS matches it against the schematic before any bench runs it, and every channel bench that holds the CSA pair simulates it.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - check
     - what is compared
     - result
   * - drc
     - Magic's full rules and the kit's KLayout deck
     - no violation
   * - lvs
     - Magic's flattened extraction against ``blocks/csa_pair.spice``, ``blocks/csa.spice``, ``blocks/csa_bias.spice`` and ``blocks/csa_dummy.spice`` in netgen
     - devices and ports match
   * - pex
     - capacitance-only extraction, the netlist that the row simulates
     - 4599 fF of wiring
   * - ``core_disturbance``
     - ``benches/core_step.sp`` on the extracted netlist, at most 0.5 fC at tt, ss_hot, ff_cold and ss_cold
     - 0.122 fC at ff_cold (worst)

The results are from ``signoff run signoff/core.toml`` on the tree of commit 7521d2c, which ended in SIGNOFF PASS with the planted fault caught. The feedback capacitors are drawn 225 fF, because the drawn input-to-output coupling adds about 25 fF to each. The figure of each corner, for the rising (1.71 to 1.81 V) and falling (1.89 to 1.79 V) steps, was:

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - corner
     - ``core_disturbance``, rising / falling (fC)
   * - tt
     - 0.100 / 0.085
   * - ss_hot
     - 0.074 / 0.066
   * - ff_cold
     - 0.122 / 0.091
   * - ss_cold
     - 0.080 / 0.072

Mismatch is not simulated in this configuration, and the extraction has no wire resistance.

Planted fault
-------------

``tests/faults/layout_dummy_row_missing.patch`` draws the dummy array six units high instead of seven, so its core holds eight active units. LVS then reports the merged dummy as 3946.3 µm² of MIM against 4932.8 µm² in the schematic. On a patched copy, before the feedback capacitors were resized, ``core_disturbance`` also rose, to 1.21 fC at ff_cold.
