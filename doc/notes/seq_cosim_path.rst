Lower-case path to the compiled sequencer
=========================================

ngspice turns the strings of an XSPICE ``.model`` line into lower case, and
this includes the ``sim_args`` of ``d_cosim``. Quoting the path, passing it as
a string parameter of the subcircuit or as a ``.param`` does not help. A vvp
file under a path with capitals is not found. The run then carries on with
every sequencer output held low, and ngspice still exits with 0 after the
message ``Unable to open input file``.

``spice/lacspin_seq_cosim.spice`` therefore takes the path as its ``vvp``
parameter, defaulting to ``$ROOT/build/rtl/lacspin_seq_cosim.vvp``. That
default only works when the project root's path is all lower case. A bench
that uses the sequencer should check that the outputs toggle, so a missing vvp
fails the run instead of passing silently.
