Sequencer flow under a parallel make
====================================

Symptom
-------

The first clean-clone ``.ci/run`` with the configurations run side by side (``make test``, which
runs ``make -k -O -j 2`` over one target a configuration) ended ``SIGNOFF FAIL`` for camdcc. The
rows seq_setup, seq_hold and seq_route gave no value, because ``flow/seq_flow.py`` reported "the
flow stopped (exit 2)". The stock flow's log began with ``No rule to make target
.../2_1_floorplan.sdc, needed by .../2_floorplan.sdc`` and the same for ``5_1_grt.sdc``, and the
flow had otherwise run each step.

Cause
-----

A make passes its flags and its jobserver to every make below it through ``MAKEFLAGS``, and
signoff's runs inherit the environment. The flow script starts the stock flow's make, which then
ran with ``-j`` and ``-k`` from our make and raced on targets that its Makefile orders only when
run serially. When each configuration ran one after another from a plain loop, no flags reached
it.

Fix
---

The Makefile starts every ``signoff run`` without ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL``, so
nothing it runs (fault builds, the flow) sees our flags. ``flow/seq_flow.py`` also drops them for
the stock flow's make, so ``make -j seq-flow`` can't race either.
