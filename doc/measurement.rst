Measurement scripts
===================

Every figure that a bench prints is computed in Python (``bench/``) from the tables and lines
that its deck writes. A measurement refuses what it can't read: a missing file or column, a value
that is not a number, a missing edge or pulse, or a run too short for its window raises an error,
and the bench then exits non-zero without printing the figure, rather than print a stand-in zero
or an infinity. Before each run a bench deletes the files that its deck writes, so a run that
stops early is never measured on an older run's data. The pytest cases in ``tests/`` hold each
measurement to a signal with a known answer, pick every worst from unequal values in both orders,
and feed it missing and garbled inputs.

Lock time
---------

The lock time is read from the output's edges against an ideal clock at exactly FCW x 100 MHz.
Edge 0 of the ideal clock is placed by the bench's calibration where the output's first edge would
be if the loop were exactly in lock with the reference (``anchored_error()`` in
``bench/timing.py``). The time error is positive when the output is late, so a reference that
leads by 0.5 ns starts the run at +0.5 ns. An edge interval more than half a period away from the
ideal one means a missed or doubled edge, and the run is refused.

``settled()`` returns the first edge after the last one outside the window, and at least the tail
must follow it. ``lock_ns`` is that edge less the first reference edge of the run.

================================ =========================================================
Setting                          Value
================================ =========================================================
window                           +-20 ps around zero error
tail                             200 ns of the run after the lock edge
initial error                    larger than the window, and within 25% of the first edge's
================================ =========================================================

The last rule refuses an ideal clock anchored to the output's own first edge, on which a loop
that never moves would read as locked. A run that does not settle raises ``NotSettled`` with one
of three cases, decided on the mean error over the last 200 ns:

============================ ===================================================================
Case                         Mean error over the tail
============================ ===================================================================
does not move                within 25% of the initial error
moves the wrong way          same sign as the initial error, and more than 1.25 times its size
never settles                anything else, such as ringing or an offset outside the window
============================ ===================================================================

The older ``lock_time()`` takes the output's own first edge and its final mean as the reference,
so it reads a dead loop as locked (the strict expected failure in ``tests/test_timing.py``). The
transistor loop's 346 ns (The closed loop on transistors, Results) and the model's 694 ns
(Behavioural loop model, Results) were measured with it, against the phase each run settled at,
and have not been measured again against the anchored clock.

Other figures
-------------

==================================== ==========================================================
Measurement                          Fails on
==================================== ==========================================================
oscillator report                    a table other than 8 bands by 3 points, a frequency that
                                     is not a positive number, a band that does not rise with
                                     vtune, bands out of order
PFD widths (``pfd_cycles()``)        a running reference cycle without an up or a dn pulse
bias start-up (``start_case()``)     ``bias_ok`` that never rises from below, or falls again
                                     before the end, and output currents that end at zero
divider ``fmax`` (``divides()``)     any error other than a miscount, which ends the search
selector and buffer worst            a missing frequency (1.8 or 3.0 GHz), a value that is not
                                     a number
==================================== ==========================================================

The band overlap is the part of the two adjacent spans that they share, over the narrower span.
In the ``fmax`` search only a miscount makes a frequency fail: a count other than the ratio
asked, a ``div16`` error or too few modulus edges.

Two bias figures still come out as inf where the bench should fail: ``en_restart_us`` when
``bias_ok`` never comes back after ``en`` returns (the strict expected failure in
``tests/test_bias_start.py``), and the ``vref_mid`` settling time of a step that does not settle
within its window.
