Sequencer ports unread in a whole sign-off run
==============================================

Every bench passed under ``signoff sim``, but the first whole run of
``signoff run`` reported five rows as errors (function, wake,
powerdown_errors, header_states, header_rail_good) with "there is no file
cells/hoiram_sequencer.spice". Those are the rows judged at every corner, for
which the supplies of every cell are checked against the corner, and that
check reads each cell's ports from its schematic. The sequencer had only a
generated netlist, so the library's default schematic path was taken.

The sequencer's cell entry now names the generated netlist as its schematic
too. A scratch configuration with the header bench and one row at every corner
gave the same error without that key and passed with it.

Runs: the first clean-clone run of ``.ci/run`` (SIGNOFF FAIL, 11 of 22 rows
passed, 31 minutes), and the scratch configuration run twice with
``signoff run --only spec``.
