Sequencer bench: the co-simulation loads nothing under a path with capitals
===========================================================================

Symptom
-------

A clean-clone CI of the signed-off macro ended ``SIGNOFF FAIL`` because ``seq_bench`` hung for its
whole 30-minute time-out, and the planted fault ``fault_logic`` could not be judged. Its ngspice
log began with ``<run folder in lower case>/camdcc_seq: Unable to open input file``, followed by
``mismatched XSPICE/co-simulator input counts: 3/0``. After that the Icarus shim either waited on a
lock with no CPU time or ran with no logic at all, and the bench then reported 11 failures. Of eight
runs with their outputs under mktemp folders, five gave 11 failures and three hung. Under lowercase
folders 200 runs passed.

Cause
-----

``benches/seq_bench.py`` writes its own deck, and it named the compiled sequencer, the compiled
model and the waveform file by absolute paths. ngspice lowercases d_cosim's ``sim_args``, paths
included, so under any folder with a capital letter the shim is pointed at a file that does not
exist. d_cosim only warns about it, and the run goes on with no sequencer. ``.include``,
``pre_osdi`` and ``wrdata`` keep their case (checked under a folder with capitals), so the wake and
mac benches, which signoff copies into their run folders as plain decks, were never
hit. The other benches that write their own decks (``loop.py``, ``headroom.py``, ``model.py``) use
only ``.include`` and ``pre_osdi`` and no co-simulation.

Fix
---

``seq_bench`` compiles the sequencer and the model into its run folder and its deck names them,
and its waveform file, by lowercase names relative to that folder (``sim_args=["./camdcc_seq"]``,
``pre_osdi camdcc.osdi``). It also watches ngspice's log while the run goes on. Any line that says
a co-simulated or compiled model was not loaded (``Unable to open input file``, ``mismatched
XSPICE/co-simulator``, ``d_cosim failed to load``, ``Icarus shim failed``, ``Error opening osdi
lib`` and the like) stops ngspice at once and fails the bench with that line. A run still going
after 300 s is stopped as well, well inside signoff's time-out, where a normal run takes about 2 s.
With the sequencer named again by its absolute path under a folder with capitals, the bench stopped
within 0.2 s with ``the co-simulation did not load``.

Record
------

``make cosim-repeat`` copies the project to a temporary folder whose path has capital letters (CosimRepeat.XXXX/Camdcc), builds it there and
runs ``seq_bench`` 60 times and the wake bench 3 times at tt (``signoff sim signoff/camdcc.toml
wake --corner tt --samples 0``), each into its own folder under ``build/Repeat`` (for example
``build/Repeat/SeqBench07``). A run counts as hung when ngspice still runs after five times the
bench's normal time (5 s for ``seq_bench``, 100 s for wake at tt).

.. list-table::
   :header-rows: 1

   * - Project
     - Command
     - seq_bench (finished, failed, hung)
     - wake at tt (finished, failed, hung)
   * - before the fix
     - ``python3 benches/cosim_repeat.py --project <checkout before the fix> --seq 8 --wake 0 --jobs 2
       --seq-seconds 5 --wake-seconds 100 --multiple 5``
     - 0, 8, 0 of 8 (every failure ``failures = 11``)
     -
   * - with the fix
     - ``make cosim-repeat COSIM_JOBS=2``
     - 60, 0, 0 of 60 (2 to 3 s a run)
     - 3, 0, 0 of 3 (84 s a run)

Both ran on this 8-core machine with two runs at once. The record with the fix took 4 minutes. The
eight runs before the fix did not hang this time, but none of them passed.
