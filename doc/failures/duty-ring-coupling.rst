Duty bench: seeded rings in one deck pulled each other
======================================================

The first cut ran several seeded rings in one deck, with one driver each for ``sel``, ``selb``,
``ref`` and the band bits shared between them. In a deck of four rings one seed ran at 4.37 GHz
with 50.8 % duty at ``clk_out``, and at 4.54 GHz with 50.6 % in a deck of its own (tt, 25 °C,
band 4, ``vctrl`` 0.390 V, schematic).

``x`` swings through the gate-drain capacitance of the select devices onto ``sel`` and ``selb``, and
the 2-fin drivers let those kicks reach every other ring on the same net, so the rings pulled one
another's frequency and edges.

Each seed now runs in a deck of its own, with its own drivers for ``sel`` and ``selb``.
