Lower-case path to the compiled sequencer
=========================================

ngspice turns the strings of an XSPICE ``.model`` line into lower case, and
this includes the ``sim_args`` of ``d_cosim``. Quoting the path, passing it as
a string parameter of the subcircuit or as a ``.param`` does not help. A vvp
file under a path with capitals is not found. The run then carries on with
every sequencer output held low, and ngspice still exits with 0 after the
message ``Unable to open input file``.

Fix: ``spice/lacspin_seq_cosim.spice`` takes the path as its ``vvp``
parameter. The channel runner (``scripts/channel.py``) copies the compiled
sequencer beside each deck and passes the bare file name, so the project's
own path never reaches the model line. The runner fails when the vvp is
missing, and ``scripts/measure.py`` fails when the carrier never toggles, so a
sequencer that did not load cannot pass silently.
