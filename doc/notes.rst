Design notes
============

Each failure met while building Hiltor, with its cause and its fix.

Benches
-------

- The check deck lost its S-parameters. A ``.save`` line in the netlist
  limits every analysis, and ``sp`` then kept no ``S_i_j`` vectors. The
  save list is now given by the ``save`` command in ``.control`` just before
  the transient.
- The lumped line and coil models stopped with ``Formula() error``. ngspice
  does not know ``pi`` inside a subcircuit's default parameters, so the
  models carry 2 pi times 73.5 GHz as a number.
- The settle decks wrote no files in their second mode. In ngspice's control
  language ``$mode.txt`` reads as a variable named ``mode.txt``, and ``if``
  compares vectors, not strings. Names are built with
  ``set name = op_{$mode}.txt``, and the loop switches MODE after each pass
  instead of testing the name.
