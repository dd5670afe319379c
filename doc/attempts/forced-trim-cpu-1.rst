Forced-trim benches CPU time, attempt 1
=======================================

The levels bench (35 clock cycles) and the margin bench (24 clock cycles) drive the trim codes
from static sources instead of cal_ctrl. No run of either had finished: each was stopped after
more than 31 CPU minutes, against 20 for the longest run of a CI run, while the convert bench
covers 69 cycles in about 31.

We profiled short stretches of each deck, copied from the ``run.sp`` that ``signoff sim`` writes,
with a shorter stop time and the same ``.spiceinit`` (compatibility mode hsa, no model check, one
thread). That file matters: a copy run without it takes another path through the kit's models,
stops at ff on a model parameter check, and at tt the margin deck then stopped at 351 ns with
"timestep too small", which the same deck under ``signoff sim`` did not do.

Levels bench
------------

The deck solved with SPARSE 1.3 unless told otherwise (``klu=0``). Over its first 150 ns at ff_hot
with comparator 1 at coarse -1, the two solvers took the same steps:

.. list-table::
   :header-rows: 1

   * - Solver
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Transient analysis time
   * - SPARSE 1.3
     - 3,472
     - 1,016
     - 17,560
     - 377 s
   * - KLU
     - 3,465
     - 1,004
     - 17,707
     - 189 s

So the circuit did not ring or stall, and the solver alone doubled the run. KLU is now the default
of the deck, as in the convert bench. A whole run at ff_hot then takes 18.6 CPU minutes with
comparator 1 at coarse -1 and 19.7 at coarse 0 (``signoff sim signoff/caitrimsar.toml levels
--corner ff_hot --at fclk=40e6 --at klu=1 --at coarse1=-1``, and ``coarse1=0``), with every code
exact. The bench stays outside CI.

Margin bench
------------

The margin deck already used KLU. Through ``signoff sim`` it now runs to the end at every corner,
in 12.4 CPU minutes at tt, 12.8 at ss_cold and 11.0 at ff_hot (``signoff sim
signoff/caitrimsar.toml margin``, two runs at a time on the shared machine). The runs that were
stopped after 31 to 35 CPU minutes used the deck before its trim bits were driven straight and
its outputs loaded with capacitors (a kit inverter on each of the 60 trim bits and on each of the
seven outputs), and they were not repeated.

Over its first 200 ns at tt the margin deck took 4,738 accepted and 1,577 rejected time points and
25,728 Newton iterations (296 s of transient analysis), against 3,689, 952 and 18,117 (208 s) for
the convert bench, whose first 200 ns are calibration. Over a whole run that comes to about 1.2
CPU seconds a simulated ns for the margin bench and 1.1 for the convert bench, so its cost follows
its length. Neither the time points nor the iterations showed a node that rings or never
settles.

Result
------

One margin run takes at most 12.8 CPU minutes, within the 20 allowed, and its rows
(margin_quarter_lsb and wakeup_trimmed) join the sign-off configuration. A levels run takes 19 to
20 CPU minutes at ff_hot and is run by hand.
