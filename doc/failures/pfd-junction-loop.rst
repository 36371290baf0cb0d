PFD: reset loop twice as slow with junction areas
=================================================

The first schematic of the PFD took its reset from the ``q`` nodes through two NAND stages, a loop of
five stages. Tuned on a prototype netlist without junction areas it gave a 16 ps overlap. The first
``pfd_check`` run at tt on the schematic netlist, whose symbols add junction areas to every device,
measured 29 ps.

The drain junctions of the wide slvt devices in the loop nearly doubled each stage delay. The
prototype had been written by hand and left them out.

The reset is now taken from the ``b`` nodes by one OAI gate that also takes ``en``, a loop of three
stages, and every later tuning run used netlists with junction areas. The overlap at tt is 18.3 ps.
