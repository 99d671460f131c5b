Corner crossings
================

The three sign-off corners tie each process corner to one temperature, one supply and one end of the passives' spread. The slow corner is hot at 0.665 V with r_scale 1.15 and c_scale 1.10, and the fast corner is cold at 0.735 V with r_scale 0.85 and c_scale 0.90. The specification's ranges allow every combination, so we also run each block's shortest bench once at the crossings that the sign-off corners leave out:

* slow devices cold (ss at -40 C, still at 0.665 V),
* fast devices hot at the low supply (ff at 125 C and 0.665 V),
* passives against transistors, with r_scale and c_scale at the other end of their spread from the corner's own (ss with 0.85 and 0.90, ff with 1.15 and 1.10, and tt with each mixed pair, 1.15 with 0.90 and 0.85 with 1.10).

These runs are not part of CI. ``make crossings`` runs all eighteen, two at a time, and then writes the tables below. Each run is an ordinary ``signoff sim`` of one bench at one corner, with the crossing set through ``--at``, which takes vdd, temp and any parameter of the corner (r_scale and c_scale included) and writes them into the run's header.

The benches are dco, tdc and mmd. The dtc bench is left out because the DTC is being redesigned, and the phase-spacing and duty-cycle bench is not built yet. Both still need their crossing runs.

.. begin of the table made by tools/crossings.py
.. end of the table made by tools/crossings.py
