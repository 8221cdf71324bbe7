.. ----------------------------------------------------------------------------
.. ci-bench-priority.rst      Lower bench priorities starved the model bench
.. ----------------------------------------------------------------------------

CI: lower bench priorities starved the model bench
==================================================

What was seen
-------------

The clean-clone ``.ci/run`` of commit d98e80e took 5045 s, over the 75
minutes allowed, with the ``loop`` bench's probe and step run of the whole
transistor deck as its longest path. Commit 482ef70 ran every bench off that
path, and the loop bench's settling runs and block fits, at a niceness of
10. Its clean-clone run failed: the ``model`` bench at tt had not finished
after its 45-minute limit, and five rows gave no value. The settling runs
of the loop bench had also had only 6.6 CPU minutes in their first 33
minutes.

Cause
-----

Sign-off starts the benches in the order of the limits file's rows, eight
at a time, so a lower priority moves no bench forward in the queue. It only
gives the whole deck's runs, and the oscillator tables at full priority,
the cores that the other benches needed, and the first run still shared the
machine for the second's first 43 minutes.

Fix
---

The priorities were withdrawn. The run time has to come down by less CPU:
the settling runs cost 640 s each since ``vd_preset`` joined the loop half,
against 360 s before, and the step run 1850 to 2000 s.
